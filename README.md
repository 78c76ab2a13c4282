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
at each corner. The figures come from the CI run of commit 84d52c1 (`.ci/run`
on a clean clone with an empty HOME, whose `make test` runs `signoff run` on
every configuration in `signoff/`). Four configurations ended SIGNOFF PASS,
and gurna ended SIGNOFF OPEN (not signed off): all that failed there is the
row psrr_mismatch, which stands in `signoff/pending` after three recorded
attempts.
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
| gain_high | ≥ 16 and ≤ 20 dB | 18.14 | 18.29 | 18.17 | 17.5 | 17.43 to 18.34 | extracted, bias schematic | met |
| gain_low | ≥ 8 and ≤ 12 dB | 10.03 | 10.26 | 10.4 | 9.382 | 9.362 to 10.39 | extracted, bias schematic | met |
| bandwidth_high | ≥ 10 MHz | 22.45 | 17.66 | 16.2 | 28.97 | 16.39 to 29.34 | extracted, bias schematic | met |
| bandwidth_low | ≥ 10 MHz | 56.42 | 44.2 | 39.02 | 71.24 | 39.52 to 72.84 | extracted, bias schematic | met |
| hd2_high | ≤ -40 dBc | -60.07 | -61.5 | -52.22 | -49.82 | -58.04 | extracted, bias schematic | met |
| hd2_low | ≤ -40 dBc | -51.83 | -48.37 | -58.62 | -49.2 | -51.5 | extracted, bias schematic | met |
| hd2_high_mismatch | ≤ -40 dBc | -45.97 | -46.61 | -43.52 | -41.87 |  | extracted, bias schematic | met |
| hd2_low_mismatch | ≤ -40 dBc | -48.06 | -45.2 | -52.75 | -46.52 |  | extracted, bias schematic | met |
| hd2_high_stretch | ≤ -50 dBc | -60.07 |  |  |  |  | extracted, bias schematic | stretch, met |
| hd2_low_stretch | ≤ -50 dBc | -51.83 |  |  |  |  | extracted, bias schematic | stretch, met |
| offset_sigma | ≤ 4 mV | 0.7627 |  |  |  |  | extracted, bias schematic | met |
| noise | ≤ 14 nV/rtHz | 11.05 | 10.82 | 12.62 | 11.9 | 10.3 to 12.32 | extracted, bias schematic | met |
| noise_stretch | ≤ 9 nV/rtHz | 11.05 |  |  |  |  | extracted, bias schematic | stretch, missed |
| cm_phase_margin_high | ≥ 55 deg | 72.44 | 73.75 | 72.76 | 70.52 |  | extracted, bias schematic | met |
| cm_phase_margin_low | ≥ 55 deg | 72.28 | 73.6 | 72.6 | 70.33 |  | extracted, bias schematic | met |
| startup | ≤ 100 us | 65.27 | 60.16 | 71.71 | 61.24 |  | extracted, bias schematic | met |
| power | ≤ 0.65 mW | 0.5513 |  |  |  |  | extracted, bias schematic | met |
| echo_high_typical | ≥ 16 and ≤ 20 dB | 17.72 |  |  |  |  | extracted, bias schematic | met |
| echo_low_typical | ≥ 8 and ≤ 12 dB | 10.05 |  |  |  |  | extracted, bias schematic | met |
| echo_high | ≥ 16 and ≤ 20 dB | 17.72 | 17.61 | 17.18 | 17.17 |  | extracted, bias schematic | met |
| echo_low | ≥ 8 and ≤ 12 dB | 10.05 | 10.19 | 10.3 | 9.46 |  | extracted, bias schematic | met |
| model_gain_high | ≤ 0.5 dB | 0.0112 | 0.0459 | 0.0938 | 0.0626 | 17.43 to 18.34 | model against extracted, bias schematic | met |
| model_gain_low | ≤ 0.5 dB | 0.019 | 0.0384 | 0.0122 | 0.02017 | 9.362 to 10.39 | model against extracted, bias schematic | met |
| hd2_low_settled | ≤ -40 dBc | -51.78 |  |  |  |  | extracted, bias schematic | met |
| gate_drift | ≤ 1 mV | 0.02502 |  |  |  |  | extracted, bias schematic | met |
| recovery_blank | ≤ 2 us | 0 | 0 | 0.001006 | 0.0005457 |  | extracted, bias schematic | met |
| recovery_blank_mismatch | ≤ 2 us | 0 |  |  |  |  | extracted, bias schematic | met |
| psrr_mismatch | ≥ 60 dB | 59.23 |  |  |  |  | extracted, bias schematic | pending |
| startup_level | ≤ 50 mV | 1.209 | 3.489 | 2.419 | 1.429 |  | extracted, bias schematic | met |
| model_noise | ≤ 1 dB | 0.3404 | 0.4284 | 0.2109 | 0.2266 | 10.3 to 12.32 | model against extracted, bias schematic | met |
| model_hd2_high | ≤ 3 dB | 2.028 |  |  |  | -58.04 | model against extracted, bias schematic | met |
| model_hd2_low | ≤ 3 dB | 0.3367 |  |  |  | -51.5 | model against extracted, bias schematic | met |

The noise stretch of 9 nV/rtHz is missed after three recorded attempts, the
best of which reached 9.96 nV/rtHz (design notes, note 12); it is printed and
gates nothing. psrr_mismatch misses its 60 dB on one sample of 30 after three
recorded attempts (design notes, note 31) and stands in `signoff/pending`
with its best figure, as the specification allows for a row shown out of
reach. The same run passes the three drawn cells' own configurations (DRC,
LVS and a row each), catches the planted layout fault of the range shunt by
LVS, and catches the three planted circuit faults: the range shunt's select
tied to vss in the top level moves model_gain_low to 7.43 to 7.77 dB; the
CMFB's sense inverted in both of its views reads a phase margin of 0 degrees
at every corner; and the blanking's sink hold on the wrong phase of blank,
in the core's schematic and layout script, keeps the output off its baseline
to the end of the record, which recovery_blank reads as 1000 us at every
corner. The two crossings kept in CI meet their rows
(hd2_low_mismatch_crossing -42.85 dBc, echo_high_crossing 16.57 dB). Every row is met at all five crossings (doc/crossings.rst,
`make crossings` at commit 47f259b). `signoff/pending` also lists the parts of
release 1.1 not yet built (the bias cell's layout and the whole-channel tile)
and the model's HD2 checkpoints that miss 3 dB (datasheet, section 7.4).

The datasheet (doc/datasheet.rst) adds the curves, supply rejection, overload
recovery, the layout, the model's parameters and the known limits.

## 3. Layout

The core, the CMFB and the range shunt are drawn by one Magic Tcl script each
(`layout/CELL.tcl`, built by `make layout` into `build/layout`). Their sizes
from the sign-off run are given in the following table.

| Cell | Width x height | Area | Matching |
|---|---|---|---|
| gurna_core | 131.3 x 106.2 um | 13,943 um2 | pair and loads ABBA over BAAB with dummies, follower in deep n-well with its supply filter, Cc over MC1, blanking switches side by side with half-size dummies |
| gurna_cmfb | 83.9 x 40.6 um | 3,403 um2 | input pair ABBA with dummies, averaging resistors ABBA, MIMs over the devices and the 2 MOhm resistor |
| gurna_range | 12.4 x 20.3 um | 251 um2 | shunt halves ABBA with dummies |

The whole channel is drawn as one tile, gurna_lna_open
(`layout/gurna_lna_open.tcl`), which places the cells from a table of origins
and draws the rails, the in pad and the routes between their pins. It is
provisional at 248 x 248 um, because today's core does not fit 150 um, and its
bias corner stays empty until the bias cell is drawn. `make layout` also
extracts the tile by cell and writes the capacitance of its routes into
`build/layout/gurna_lna_routes.spice`, which the top level includes.

Each drawn cell also has a configuration of its own (`signoff/CELL.toml`)
with a row from its block bench, judged on its extraction at the four
corners: core_gm of gurna_core, ota_gm of gurna_cmfb, and shunt_on and
shunt_off of gurna_range (in kOhm). The figures of the CI run named above,
written by `python3 -m gurna.results --configuration signoff/CELL.toml
--values build/signoff/CELL/spec/values.csv`, are given below.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | From | Status |
|---|---|---|---|---|---|---|---|
| core_gm | ≥ 0.575 and ≤ 0.84 mS | 0.7417 | 0.6804 | 0.6679 | 0.7925 | layout | met |
| ota_gm | ≥ 75 and ≤ 150 uS | 104.7 | 97.79 | 98.2 | 112.8 | layout | met |
| shunt_on | ≥ 6 and ≤ 9 kOhm | 7.198 | 8.197 | 8.479 | 6.378 | layout | met |
| shunt_off | ≥ 1.2 MOhm | 2.137e+05 | 2.22e+05 | 1.203e+04 | 1.203e+04 | layout | met |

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
commit 84d52c1 took 18 min 11 s of wall time and 5,988 s of user plus system
CPU time (5,910.9 s user and 76.7 s system, 1.66 CPU-hours, /usr/bin/time -v,
`nproc` 8). By the times of their run folders the 124 hd2 runs take about
3,700 s of it, and the recovery bench (34 runs, 400 s), the 60 us hd2long
record (320 s), the modelhd2 bench (270 s), the echo runs (220 s) and the
model bench (160 s) most of the rest. The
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
| `spice/gurna_lna.spice` | top level, with the routes between cells extracted from the tile |
| `model/gurna_lna.va` | Verilog-A model of the channel |
| `layout/*.tcl`, `plot.py` | Magic scripts of the drawn cells and the tile, the tile's route extraction (`routes.tcl`), and their pictures |
| `benches/*.sp` | ngspice testbenches, block benches (core, cmfb, range) and `parts.spice` with the transducer, samplers, clock driver and reference; `recovery.sp` is the burst under blank, `overload.sp` the same without blank |
| `benches/model/` | block and model decks of the model benches |
| `benches/review/` | benches of `make review` |
| `gurna/` | HD2, echo-gain, recovery, levels, crossing, review and mismatch measures, the model's fit and sweeps, the route capacitances, the plots and the results and datasheet tables |
| `tests/` | unit tests of the measures, with cases in `tests/cases` and the planted faults in `tests/faults` |
| `signoff/` | sign-off configurations (channel, three drawn cells, the tile, crossings), the locked limits, shared cell views in `parts/` and `pending` |
| `characterization/` | the datasheet's configuration, outside CI |
| `crossings/` | the crossing corners, run by `make crossings` |
| `doc/` | datasheet, levels, crossings, sweeps, mismatch split, design review and design notes; the datasheet's tables `datasheet_*.rst`, each written by its generator (`make tables`, `make psrr`, `make recovery`) and naming its run; `doc/attempts/` holds the records of the three supply rejection attempts |
