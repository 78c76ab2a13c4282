# GURNA

GURNA is the per-channel receive LNA of a 2D-array ultrasound beamformer on
SKY130 at 1.8 V. One bias current runs through an inductorless current-reuse
stack: a source follower in deep n-well buffers the transducer element, its
drain is the tail of an NMOS differential pair, and pfet_01v8 current sources
load the pair. A five-transistor OTA holds the output common mode, sensing
through res_high_po averaging resistors that also set the high-range gain.
A res_high_po shunt split by a transmission gate selects the low range from
one pin. The channel gives 18 dB for weak deep echoes and 10 dB for near-field
returns within 0.65 mW, and it is judged above all on second harmonic and
offset.

## 1. Block diagram

The channel and its cells are shown below (the follower's source drives g1
through Cc, and g2 is held at the same DC level).

```
 vdd ──────────┬──────────────────────────────────┬──────────
           M5 load ◄────────── vload ─────────── M6 load
               │                                  │
  outn ────────┼──Ravg──┬── vsense ──┬──Ravg─────┼──────── outp
               │        └─► OTA ◄── vcm + junction (Cp)
               │        Cm from vsense to the load gates
               ├──Rsh/2──── TG (low_range) ──Rsh/2┤
               │                                  │
      g1 ──────┤ M1                           M2 ├────── g2 ──Rb── vgate, Cg2
      │        └─────────────── junction ─────────┘
 vgate─Rb                          │
      Cc                    MF follower, deep n-well
      └──────────── source ────────┤  gate = in ◄── transducer
                               MK sink ◄── vsink (filtered)
 vss ──────────────────────────────┴──────────────────────────

 gurna_core    MK, MF, M1, M2, M5, M6, Cc, gate networks, vsink filter
 gurna_cmfb    Ravg, OTA, Cm, reference from vcm and the junction
 gurna_range   shunt halves, transmission gate, range buffer
 gurna_bias    mirror from ibias, replicas for in, vgate, vsink and vcm
```

## 2. Results

Every row of the specification is listed below with its limit and its figure
at each corner. The figures come from the CI run of commit 9d8a8d9 (`.ci/run`
on a clean clone, whose `make test` runs `signoff run signoff/gurna.toml`),
all from the schematics with estimated wire loads, since no cell is drawn
yet. Later commits of this revision change only documents. Rows with
mismatch samples give the worst of the 30 samples at each corner, and the
offset row gives the sigma. The table is written by
`python3 -m gurna.results` from that run's `build/signoff/gurna/spec/values.csv`.
The last two rows are the project's own.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | From | Status |
|---|---|---|---|---|---|---|---|
| gain_high | ≥ 16 and ≤ 20 dB | 18.19 | 18.42 | 18.3 | 17.43 | schematic | met |
| gain_low | ≥ 8 and ≤ 12 dB | 10.22 | 10.52 | 10.75 | 9.585 | schematic | met |
| bandwidth_high | ≥ 10 MHz | 23.42 | 18.32 | 16.85 | 30.56 | schematic | met |
| bandwidth_low | ≥ 10 MHz | 58.39 | 44.72 | 37.93 | 74.6 | schematic | met |
| hd2_high | ≤ -40 dBc | -54.38 | -63.26 | -57.77 | -48.26 | schematic | met |
| hd2_low | ≤ -40 dBc | -48.69 | -45.55 | -50 | -53.01 | schematic | met |
| hd2_high_mismatch | ≤ -40 dBc | -44.08 | -44.69 | -44.46 | -41.26 | schematic | met |
| hd2_low_mismatch | ≤ -40 dBc | -44.36 | -41.83 | -46.2 | -47.98 | schematic | met |
| hd2_high_stretch | ≤ -50 dBc | -54.38 |  |  |  | schematic | stretch, met |
| hd2_low_stretch | ≤ -50 dBc | -48.69 |  |  |  | schematic | stretch, missed |
| offset_sigma | ≤ 4 mV | 0.9445 |  |  |  | schematic | met |
| noise | ≤ 14 nV/rtHz | 10.94 | 10.67 | 12.43 | 11.83 | schematic | met |
| noise_stretch | ≤ 9 nV/rtHz | 10.94 |  |  |  | schematic | stretch, missed |
| cm_phase_margin_high | ≥ 55 deg | 72.47 | 73.87 | 72.87 | 70.43 | schematic | met |
| cm_phase_margin_low | ≥ 55 deg | 72.38 | 73.8 | 72.79 | 70.31 | schematic | met |
| startup | ≤ 100 us | 67.18 | 76.96 | 83.08 | 58.11 | schematic | met |
| power | ≤ 0.65 mW | 0.5507 |  |  |  | schematic | met |
| echo_high_typical | ≥ 16 and ≤ 20 dB | 17.76 |  |  |  | schematic | met |
| echo_low_typical | ≥ 8 and ≤ 12 dB | 10.13 |  |  |  | schematic | met |
| echo_high | ≥ 16 and ≤ 20 dB | 17.76 | 17.73 | 17.33 | 17.09 | schematic | met |
| echo_low | ≥ 8 and ≤ 12 dB | 10.13 | 10.33 | 10.44 | 9.51 | schematic | met |
| model_gain_high | ≤ 0.5 dB |  |  |  |  | none | pending |
| model_gain_low | ≤ 0.5 dB |  |  |  |  | none | pending |
| hd2_low_settled | ≤ -40 dBc | -48.76 |  |  |  | schematic | met |
| gate_drift | ≤ 1 mV | 0.007378 |  |  |  | schematic | met |

The model rows are pending because the Verilog-A model is not built. Every
other item not built yet (layouts, their analog configurations, the extracted
rows, planted faults, the datasheet) is listed in `signoff/pending`, which CI
prints.

The held samples of the typical echo run (`make echo`, schematic) are shown
below: a Hann-windowed 5 MHz burst of 60 mVpp at the pin in the high range,
then 100 mVpp in the low range after low_range rises at 5 us.

![held samples over the input pin](doc/echo_tt.png)

## 3. Use

The main job runs the whole channel at the typical corner, prints the sampled
gains and the power, and writes `build/echo_tt.png`:

    make echo

The tests run the Python measures' unit tests and then the whole sign-off:

    make test

CI runs `.ci/run`, which installs what it uses, builds the netlists from the
schematics, runs `make test` and prints `signoff/pending`.

`make levels` prints thresholds, node levels and the stack's margins at every
corner (doc/levels.rst), and `make crossings` adds the crossings of the
specification's ranges. `make symbols` rewrites the xschem symbols from the
schematics; the committed `.sym` files are its output and say so.

## 4. Tools

`signoff` is a tool that the project needs: it runs the benches at every
corner and on mismatch samples and holds each figure to the specification.
Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`.

The flow also needs ngspice, xschem, make and the SKY130 kit under
`$PDK_ROOT` (sky130A). The Python measures need numpy, pytest and matplotlib
(`requirements.txt`). The specification names scipy as well; no measure uses
it yet, so it is not installed.

## 5. Files

The source files are listed in the following table.

| Path | Contents |
|---|---|
| `xschem/*.sch`, `*.sym` | leaf cells: gurna_core, gurna_cmfb, gurna_range, gurna_bias |
| `spice/gurna_lna.spice` | top level with the estimated wire loads |
| `benches/*.sp` | ngspice testbenches, and `parts.spice` with the transducer, samplers, clock driver and reference |
| `gurna/` | HD2, echo-gain and levels measures, the echo plot and the results table |
| `tests/` | unit tests of the measures, with cases in `tests/cases` |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `doc/` | levels, design review and design notes |
