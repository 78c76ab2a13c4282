# GURNA

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

GURNA is the per-channel receive LNA of a 2D-array ultrasound beamformer on
SKY130 at 1.8 V. One bias current runs through an inductorless current-reuse
stack: a source follower in deep n-well buffers the transducer element, its
drain is the tail of an NMOS differential pair, and pfet_01v8 current sources
load the pair. A five-transistor OTA holds the output common mode, sensing
through res_high_po averaging resistors that also set the high-range gain.
A res_high_po shunt split by a transmission gate selects the low range from
one pin, and a second pin (blank) holds the input and the pair's gates while
a transmit pulse and its ring-down reach the element, so the channel receives
again within 2 us after blank falls. The channel gives 18 dB for weak deep echoes and 10 dB for near-field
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

 gurna_core    MK, MF, M1, M2, M5, M6, Cc, gate networks, vsink filter,
               blanking switches and buffer, deep n-well supply filter
 gurna_cmfb    Ravg, OTA, Cm, reference from vcm and the junction
 gurna_range   shunt halves, transmission gate, range buffer
 gurna_bias    mirror from ibias, replicas for in, vgate, vsink and vcm
```

## 2. Results

Every row of the specification is listed below with its limit and its figure
at each corner. The figures come from the CI run of commit c116dbf (`.ci/run`
on a clean clone with an empty HOME, whose `make test` runs `signoff run` on
every configuration in `signoff/`); every configuration ended SIGNOFF PASS.
The core, the CMFB and the range shunt are simulated from their extracted
layouts (capacitance only) and the bias mirror from its schematic, as the
specification asks. signoff marks such rows "on the schematic" because one
cell is a schematic; the table says "extracted, bias schematic". Rows with
mismatch samples give the worst of the 30 samples at each corner, and the
offset row gives the sigma. The model column gives the model's own figure
over the corners where the model gives one (the model and modelhd2 benches),
and the model rows are the model's difference from the transistors. The table
is written by `python3 -m gurna.results --model build/signoff/gurna/spec` from
that run. The rows after echo_low other than the two locked model rows are
the project's own.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | model | From | Status |
|---|---|---|---|---|---|---|---|---|
| gain_high | ≥ 16 and ≤ 20 dB | 18.15 | 18.3 | 18.18 | 17.51 | 17.47 to 18.38 | extracted, bias schematic | met |
| gain_low | ≥ 8 and ≤ 12 dB | 10.04 | 10.27 | 10.41 | 9.392 | 9.4 to 10.43 | extracted, bias schematic | met |
| bandwidth_high | ≥ 10 MHz | 22.56 | 17.73 | 16.27 | 29.17 | 16.39 to 29.34 | extracted, bias schematic | met |
| bandwidth_low | ≥ 10 MHz | 57.6 | 45.04 | 39.76 | 73.06 | 39.52 to 72.88 | extracted, bias schematic | met |
| hd2_high | ≤ -40 dBc | -58.53 | -64.28 | -53.1 | -49.43 | -57.08 | extracted, bias schematic | met |
| hd2_low | ≤ -40 dBc | -51.51 | -48.59 | -56.39 | -48.61 | -51.91 | extracted, bias schematic | met |
| hd2_high_mismatch | ≤ -40 dBc | -45.11 | -46.68 | -44.81 | -41.22 |  | extracted, bias schematic | met |
| hd2_low_mismatch | ≤ -40 dBc | -46.99 | -44.33 | -50.64 | -45.49 |  | extracted, bias schematic | met |
| hd2_high_stretch | ≤ -50 dBc | -58.53 |  |  |  |  | extracted, bias schematic | stretch, met |
| hd2_low_stretch | ≤ -50 dBc | -51.51 |  |  |  |  | extracted, bias schematic | stretch, met |
| offset_sigma | ≤ 4 mV | 0.8264 |  |  |  |  | extracted, bias schematic | met |
| noise | ≤ 14 nV/rtHz | 10.98 | 10.75 | 12.52 | 11.82 | 10.24 to 12.24 | extracted, bias schematic | met |
| noise_stretch | ≤ 9 nV/rtHz | 10.98 |  |  |  |  | extracted, bias schematic | stretch, missed |
| cm_phase_margin_high | ≥ 55 deg | 72.45 | 73.76 | 72.77 | 70.53 |  | extracted, bias schematic | met |
| cm_phase_margin_low | ≥ 55 deg | 72.29 | 73.61 | 72.6 | 70.34 |  | extracted, bias schematic | met |
| startup | ≤ 100 us | 64.1 | 55.39 | 69.96 | 60.54 |  | extracted, bias schematic | met |
| power | ≤ 0.65 mW | 0.5513 |  |  |  |  | extracted, bias schematic | met |
| echo_high_typical | ≥ 16 and ≤ 20 dB | 17.73 |  |  |  |  | extracted, bias schematic | met |
| echo_low_typical | ≥ 8 and ≤ 12 dB | 10.06 |  |  |  |  | extracted, bias schematic | met |
| echo_high | ≥ 16 and ≤ 20 dB | 17.73 | 17.62 | 17.19 | 17.18 |  | extracted, bias schematic | met |
| echo_low | ≥ 8 and ≤ 12 dB | 10.06 | 10.2 | 10.31 | 9.47 |  | extracted, bias schematic | met |
| model_gain_high | ≤ 0.5 dB | 0.0401 | 0.0771 | 0.0628 | 0.0345 | 17.47 to 18.38 | model against extracted, bias schematic | met |
| model_gain_low | ≤ 0.5 dB | 0.0477 | 0.0696 | 0.0187 | 0.00775 | 9.4 to 10.43 | model against extracted, bias schematic | met |
| hd2_low_settled | ≤ -40 dBc | -51.42 |  |  |  |  | extracted, bias schematic | met |
| gate_drift | ≤ 1 mV | 0.02532 |  |  |  |  | extracted, bias schematic | met |
| model_noise | ≤ 1 dB | 0.33 | 0.4177 | 0.1964 | 0.2148 | 10.24 to 12.24 | model against extracted, bias schematic | met |
| model_hd2_high | ≤ 3 dB | 1.454 |  |  |  | -57.08 | model against extracted, bias schematic | met |
| model_hd2_low | ≤ 3 dB | 0.399 |  |  |  | -51.91 | model against extracted, bias schematic | met |

The noise stretch of 9 nV/rtHz is missed after three recorded attempts, the
best of which reached 9.96 nV/rtHz (design notes, note 12); it is printed and
gates nothing. The same run passes the three drawn cells' own configurations
(DRC, LVS and a row each), catches the planted layout fault of the range
shunt by LVS, and catches both planted circuit faults: the range shunt's
select tied to vss in the top level moves model_gain_low to 7.40 to 7.74 dB,
and the CMFB's sense inverted in both of its views reads a phase margin of
0 degrees at every corner. The two crossings kept in CI meet their rows
(hd2_low_mismatch_crossing -42.25 dBc, echo_high_crossing 16.58 dB). Every
row is met at all five crossings (doc/crossings.rst), and signoff/pending
lists nothing.

The datasheet (doc/datasheet.rst) adds the curves, supply rejection, overload
recovery, the layout, the model's parameters and the known limits.

## 3. Layout

The core, the CMFB and the range shunt are drawn by one Magic Tcl script each
(`layout/CELL.tcl`, built by `make layout` into `build/layout`). Their sizes
from the sign-off run are given in the following table.

| Cell | Width x height | Area | Matching |
|---|---|---|---|
| gurna_core | 131.3 x 106.2 um | 13,943 um2 | pair and loads ABBA over BAAB with dummies, follower in deep n-well, Cc over MC1 |
| gurna_cmfb | 83.9 x 40.6 um | 3,403 um2 | input pair ABBA with dummies, averaging resistors ABBA, MIMs over the devices and the 2 MOhm resistor |
| gurna_range | 12.4 x 20.3 um | 251 um2 | shunt halves ABBA with dummies |

Each drawn cell also has a configuration of its own (`signoff/CELL.toml`)
with a row from its block bench, judged on its extraction at the four
corners. The figures of the CI run named above are given below.

| Cell | Row | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| gurna_core | core_gm | 0.575 to 0.84 mS | 0.742 | 0.681 | 0.669 | 0.793 |
| gurna_cmfb | ota_gm | 75 to 150 uS | 104.7 | 97.8 | 98.2 | 112.8 |
| gurna_range | shunt_on | 6.0 to 9.0 kOhm | 7.20 | 8.20 | 8.48 | 6.38 |
| gurna_range | shunt_off | at least 1.2 MOhm | 2.1e5 | 2.2e5 | 1.2e4 | 1.2e4 |

The three take 17,597 um2 (0.0176 mm2), against 0.010 mm2 aimed at. The core
is set by the 27 pF vsink capacitor, the gate-network resistors and MC2
(design notes, note 14). The pictures (`make plots`, which writes them from
the GDS; the MIM layers are hidden) show the core, the CMFB and the range
shunt.

![gurna_core](doc/layout_gurna_core.png)

![gurna_cmfb](doc/layout_gurna_cmfb.png)

![gurna_range](doc/layout_gurna_range.png)

## 4. Use

The main job runs the whole channel at the typical corner, prints the sampled
gains and the power, and writes `build/echo_tt.png`:

    make echo

The tests run the Python measures' unit tests and then the whole sign-off:

    make test

Both install the Python packages that they use (`requirements.txt`) and build
the netlists, layouts and the compiled model first. `make test` runs signoff
on every configuration in `signoff/`, with as many runs at once as the
machine has cores (`SIGNOFF_JOBS`, from `nproc`). CI runs `.ci/run`, which
installs make, checks for the tools, runs `make test` and prints
`signoff/pending`. On this machine, with 8 cores, the clean-clone `.ci/run` of
commit TODO_CI took TODO_WALL of wall time and TODO_CPU s of user plus system
CPU time (TODO_HOURS CPU-hours, /usr/bin/time -v). The hd2 runs take about
TODO_HD2 of it, and the recovery bench, the modelhd2 bench, the crossings'
hd2 samples, the 60 us hd2long record and the echo runs most of the rest. The
earlier run at two jobs (commit f91c463, before the blank pin) took 65
minutes for 7,189 s of CPU.

The following targets run outside CI.

| Target | Runs |
|---|---|
| `make model` | compiles the Verilog-A model into `build/model` |
| `make sweeps` | the model's HD2 over amplitude and frequency at every corner, with transistor checkpoints (doc/sweeps.rst, doc/hd2_sweeps.png) |
| `make psrr` | supply rejection at every corner and on 30 samples at typical |
| `make recovery` | recovery with blank held low, after a 1 Vpp burst and after an echo at three times the full input, at every corner |
| `make datasheet` | psrr, recovery, echo, the recovery under blank and the curves, offset and cmloop runs, then the datasheet's plots (doc/datasheet_*.png) |
| `make levels` | thresholds, node levels and the stack's margins at every corner (doc/levels.rst) |
| `make crossings` | levels and each block's shortest bench at the five crossings, writing doc/crossings_table.rst |
| `make tables RUN=NAME` | the datasheet's tables from a finished sign-off run (`build/signoff/gurna/spec`) and make crossings, naming the run NAME |
| `make review` | noise split by device group, single-device noise, the gain with a fixed reference, and the common-mode loop over the vcm window |
| `make plots` | the layout pictures in doc/ |
| `make symbols` | the xschem symbols from the schematics; the committed `.sym` files are its output and say so |

`python3 -m gurna.mismatch RUN --range high --out DIR` splits the HD2 of one
mismatch sample by device group, from a run folder of the hd2 bench.
`python3 -m gurna.datasheet --run NAME` writes the datasheet's tables from a
sign-off run, and `python3 -m gurna.results --model build/signoff/gurna/spec`
the results table above.

## 5. Tools

`signoff` is a tool that the project needs: it runs the benches at every
corner and on mismatch samples, checks DRC and LVS of the drawn cells,
extracts them, plants the faults in copies of the project, and holds each
figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

The flow also needs ngspice, xschem, Magic, OpenVAF (for the model), make and
the SKY130 kit under `$PDK_ROOT` (sky130A); signoff itself uses Magic, Netgen
and KLayout. The Python measures need numpy, scipy, pytest and matplotlib
(`requirements.txt`), and `make plots` a Python with the klayout module
(`$PYTHON_EXE`).

## 6. Files

The source files are listed in the following table.

| Path | Contents |
|---|---|
| `xschem/*.sch`, `*.sym` | leaf cells: gurna_core, gurna_cmfb, gurna_range, gurna_bias |
| `spice/gurna_lna.spice` | top level with the estimated routes between cells |
| `model/gurna_lna.va` | Verilog-A model of the channel |
| `layout/*.tcl`, `plot.py` | Magic scripts of the drawn cells, and their pictures |
| `benches/*.sp` | ngspice testbenches, block benches (core, cmfb, range) and `parts.spice` with the transducer, samplers, clock driver and reference; `recovery.sp` is the burst under blank, `overload.sp` the same without blank |
| `benches/model/` | block and model decks of the model benches |
| `benches/review/` | benches of `make review` |
| `gurna/` | HD2, echo-gain, recovery, levels, crossing, review and mismatch measures, the model's fit and sweeps, the plots and the results and datasheet tables |
| `tests/` | unit tests of the measures, with cases in `tests/cases` and the planted faults in `tests/faults` |
| `signoff/` | sign-off configurations (channel, three drawn cells, crossings), the locked limits, shared cell views in `parts/` and `pending` |
| `characterization/` | the datasheet's configuration, outside CI |
| `crossings/` | the crossing corners, run by `make crossings` |
| `doc/` | datasheet, levels, crossings, sweeps, mismatch split, design review and design notes; `doc/attempts/` holds the records of the three supply rejection attempts |
