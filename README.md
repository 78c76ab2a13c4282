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
again within 2 us after blank falls. The channel gives 18 dB for weak deep
echoes and 10 dB for near-field returns within 0.65 mW, and it is judged above
all on second harmonic and offset. The whole channel is drawn as one tile of
150 x 150 um, half a wavelength at 5 MHz, with its input pad at the centre
for the element above it, and laid out so that four tiles mirrored about
their shared edges form the four-channel subarray of the next release.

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

 gurna_core    MK and its replica MKR, MF, M1, M2, M5, M6, Cc, gate networks,
               vsink filter, blanking switches, buffer and receive latch,
               deep n-well supply filter
 gurna_cmfb    Ravg, OTA, Cm, reference from vcm and the junction
 gurna_range   shunt halves, transmission gate, range buffer
 gurna_bias    mirror from ibias, replicas for in, vgate and vcm, the
               current into MKR
```

## 2. Results

Every row of the specification is listed below with its limit and its figure
at each corner. The figures come from the CI run of commit 321f05c (`.ci/run`
on a clean clone with an empty HOME, whose `make test` runs `signoff run` on
every configuration in `signoff/`). The closing clean-clone run of commit
fec342e, whose later changes are documents, benches and targets outside CI,
the datasheet targets' commit label and the model's reading of the route
file, gave the same figures. Six configurations ended SIGNOFF PASS,
and gurna ended SIGNOFF OPEN (not signed off): all that failed there is the
row psrr_mismatch, which stands in `signoff/pending` after three recorded
attempts. The locked rows are judged on the four cells (core, CMFB, range
shunt and bias) extracted alone, with the routes between them taken from the
drawn tile (the flat tile's capacitance less that of its cells, written by
`make layout`), so that the model bench still fits from the cells' own runs.
The tile's own rows, further below, judge the flat extracted tile. Rows with
mismatch samples give the worst of the 30 samples at each corner, and the
offset row gives the sigma. The model column gives the model's own figure
over the corners where the model gives one (the model and modelhd2 benches),
and the model rows are the model's difference from the transistors. The table
is written by `python3 -m gurna.results --model build/signoff/gurna/spec` from
that run. The rows after echo_low other than the two locked model rows are
the project's own.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | model | From | Status |
|---|---|---|---|---|---|---|---|---|
| gain_high | ≥ 16 and ≤ 20 dB | 18.04 | 18.1 | 18.13 | 17.52 | 17.45 to 18.15 | extracted | met |
| gain_low | ≥ 8 and ≤ 12 dB | 9.922 | 10.06 | 10.35 | 9.405 | 9.385 to 10.34 | extracted | met |
| bandwidth_high | ≥ 10 MHz | 21.96 | 17.38 | 16.13 | 28.33 | 16.33 to 28.66 | extracted | met |
| bandwidth_low | ≥ 10 MHz | 55.26 | 43.6 | 38.93 | 69.74 | 39.43 to 71.26 | extracted | met |
| hd2_high | ≤ -40 dBc | -59.62 | -64.8 | -54.75 | -49.66 | -57.84 | extracted | met |
| hd2_low | ≤ -40 dBc | -51.15 | -48.25 | -56.38 | -48.52 | -50.9 | extracted | met |
| hd2_high_mismatch | ≤ -40 dBc | -47.49 | -48.51 | -45.64 | -43.29 |  | extracted | met |
| hd2_low_mismatch | ≤ -40 dBc | -47.25 | -44.68 | -51.43 | -46.51 |  | extracted | met |
| hd2_high_stretch | ≤ -50 dBc | -59.62 |  |  |  |  | extracted | stretch, met |
| hd2_low_stretch | ≤ -50 dBc | -51.15 |  |  |  |  | extracted | stretch, met |
| offset_sigma | ≤ 4 mV | 0.5923 |  |  |  |  | extracted | met |
| noise | ≤ 14 nV/rtHz | 11.08 | 10.9 | 12.63 | 11.86 | 10.39 to 12.34 | extracted | met |
| noise_stretch | ≤ 9 nV/rtHz | 11.08 |  |  |  |  | extracted | stretch, missed |
| cm_phase_margin_high | ≥ 55 deg | 72.25 | 73.44 | 72.59 | 70.51 |  | extracted | met |
| cm_phase_margin_low | ≥ 55 deg | 72.09 | 73.28 | 72.43 | 70.32 |  | extracted | met |
| startup | ≤ 100 us | 66.01 | 62.78 | 72.94 | 61.84 |  | extracted | met |
| power | ≤ 0.65 mW | 0.5432 |  |  |  |  | extracted | met |
| echo_high_typical | ≥ 16 and ≤ 20 dB | 17.61 |  |  |  |  | extracted | met |
| echo_low_typical | ≥ 8 and ≤ 12 dB | 9.95 |  |  |  |  | extracted | met |
| echo_high | ≥ 16 and ≤ 20 dB | 17.61 | 17.43 | 17.2 | 17.18 |  | extracted | met |
| echo_low | ≥ 8 and ≤ 12 dB | 9.95 | 10 | 10.27 | 9.49 |  | extracted | met |
| model_gain_high | ≤ 0.5 dB | 0.0086 | 0.0419 | 0.0919 | 0.0615 | 17.45 to 18.15 | model against extracted | met |
| model_gain_low | ≤ 0.5 dB | 0.01836 | 0.038 | 0.0123 | 0.0198 | 9.385 to 10.34 | model against extracted | met |
| hd2_low_settled | ≤ -40 dBc | -50.78 |  |  |  |  | extracted | met |
| gate_drift | ≤ 1 mV | 0.08964 |  |  |  |  | extracted | met |
| recovery_blank | ≤ 2 us | 0 | 0 | 0.001179 | 0.0007445 |  | extracted | met |
| recovery_blank_mismatch | ≤ 2 us | 0 |  |  |  |  | extracted | met |
| psrr_mismatch | ≥ 60 dB | 58.89 |  |  |  |  | extracted | pending |
| startup_level | ≤ 50 mV | 1.194 | 3.465 | 2.434 | 1.41 |  | extracted | met |
| startup_blank | ≤ 100 us | 8.089 | 63.05 | 58 | 10.6 |  | extracted | met |
| model_noise | ≤ 1 dB | 0.3281 | 0.4118 | 0.2022 | 0.2236 | 10.39 to 12.34 | model against extracted | met |
| model_hd2_high | ≤ 3 dB | 1.773 |  |  |  | -57.84 | model against extracted | met |
| model_hd2_low | ≤ 3 dB | 0.2478 |  |  |  | -50.9 | model against extracted | met |

The noise stretch of 9 nV/rtHz is missed after three recorded attempts, the
best of which reached 9.96 nV/rtHz (design notes, note 12); it is printed and
gates nothing. psrr_mismatch misses its 60 dB on two samples of 30 after three
recorded attempts (design notes, note 31), at 58.89 dB against 59.23 dB before
the core was redrawn for the tile (note 36), and stands in `signoff/pending`
with that figure, as the specification allows for a row shown out of reach.
The same run catches every planted fault. The range shunt's select tied
to vss in the top level, the CMFB's sense inverted in both of its views, and
the blanking's sink hold on the wrong phase of blank in the core's schematic
and layout script are caught by model_gain_low, cm_phase_margin_high and
recovery_blank, and the range shunt's series link drawn one segment too far
is caught by its LVS. The tile's layout fault (the core's outputs crossed on their way
into the tile's routes) is caught by the tile's LVS. The two crossings kept
in CI meet their rows (hd2_low_mismatch_crossing -42.32 dBc,
echo_high_crossing 16.68 dB). `signoff/pending` also lists the model's HD2
checkpoints that miss 3 dB (datasheet, section 7.4).

The datasheet (doc/datasheet.rst) adds the curves, supply rejection, overload
recovery, the layout, the model's parameters and the known limits.

## 3. Layout

The whole channel is drawn as one tile, gurna_lna_open, 150 x 150 um
(`layout/gurna_lna_open.tcl`), which places the four cells and draws the
rails, the in pad and every route between them. Each cell is drawn by one
Magic Tcl script (`layout/CELL.tcl`); `make layout` builds them all into
`build/layout`. The floorplan (doc/floorplan.rst) gives each cell's box, the
routing channels, the rails with their drop and the area budget. The cells'
sizes and matching, from the sign-off run named above, are given in the
following table.

| Cell | Width x height | Area | Matching |
|---|---|---|---|
| gurna_lna_open | 150 x 150 um | 22,500 um2 | the four cells below; in pad at the centre over Cc, bias in the top-right corner, rails from edge to edge |
| gurna_core | 92.8 x 144.9 um | 13,443 um2 | pair and loads ABBA over BAAB with dummies, follower in deep n-well with its supply filter, sink replica beside the sink, Cc over MC1 and MC3, blanking switches side by side with half-size dummies |
| gurna_cmfb | 75.1 x 40.7 um | 3,056 um2 | input pair ABBA with dummies, averaging resistors ABBA, MIMs over the devices and the 2 MOhm resistor |
| gurna_bias | 53.6 x 62.0 um | 3,321 um2 | nfet mirror A B C B A and pfet rail B C D E over A A A A over E D C B, with dummies |
| gurna_range | 12.4 x 20.3 um | 251 um2 | shunt halves ABBA with dummies |

Each cell and the tile also have a configuration of their own
(`signoff/CELL.toml`), with DRC and LVS and rows judged on their extraction:
core_gm of gurna_core, ota_gm of gurna_cmfb, shunt_on and shunt_off of
gurna_range (in kOhm) and sink_share of gurna_bias at the four corners, and
the echo gains and common-mode phase margins of the flat tile at tt, slow_hot
and fast_hot. The figures of the CI run named above, written by
`python3 -m gurna.results --configuration signoff/CELL.toml --values
build/signoff/CELL/spec/values.csv`, are given below.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | From | Status |
|---|---|---|---|---|---|---|---|
| core_gm | ≥ 0.575 and ≤ 0.84 mS | 0.7336 | 0.6668 | 0.6664 | 0.7965 | layout | met |
| ota_gm | ≥ 75 and ≤ 150 uS | 105.2 | 98.78 | 99.01 | 112.9 | layout | met |
| shunt_on | ≥ 6 and ≤ 9 kOhm | 7.198 | 8.197 | 8.479 | 6.378 | layout | met |
| shunt_off | ≥ 1.2 MOhm | 2.137e+05 | 2.22e+05 | 1.203e+04 | 1.203e+04 | layout | met |
| sink_share | ≥ 0.43 and ≤ 0.53 | 0.4944 | 0.4847 | 0.484 | 0.498 | layout | met |
| tile_echo_high | ≥ 16 and ≤ 20 dB | 17.62 |  | 17.21 | 17.19 | layout | met |
| tile_echo_low | ≥ 8 and ≤ 12 dB | 9.95 |  | 10.28 | 9.5 | layout | met |
| tile_cm_phase_margin_high | ≥ 55 deg | 72.24 |  | 72.59 | 70.5 | layout | met |
| tile_cm_phase_margin_low | ≥ 55 deg | 72.08 |  | 72.42 | 70.31 | layout | met |

The tile's DRC includes the density rules; antenna rules are not run. The
pictures (`make plots`, which writes them from the GDS; the MIM layers are
hidden) show the tile, with its in pad and bias corner outlined, and the
cells.

![gurna_lna_open](doc/layout_gurna_lna_open.png)

![gurna_core](doc/layout_gurna_core.png)

![gurna_cmfb](doc/layout_gurna_cmfb.png)

![gurna_bias](doc/layout_gurna_bias.png)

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
`signoff/pending`. On this machine, with 8 cores (`nproc` 8, signoff at eight
jobs), the closing clean-clone `.ci/run` of commit fec342e took 23 min 26 s
of wall time and 7,144 s of user plus system CPU time (7,034.8 s user and
109.2 s system, 1.98 CPU-hours, /usr/bin/time -v), and that of commit
321f05c, with the same figures, took 19 min 43 s and 5,841 s (5,748.5 s user
and 92.9 s system, 1.62 CPU-hours). The same runs differ by a fifth because
this machine's speed varies; at the slower speed the run keeps only 56 s
under two hours. By the times of their run folders in the run of commit
fec342e, the 124 hd2 runs take about 3,340 s of it, the recovery bench
(34 runs) 910 s, the 60 us hd2long record 550 s, the modelhd2 bench 390 s,
the model bench 370 s, the echo runs 260 s and the tile's echo and cmloop
runs 160 s. The first clean-clone run with the tile (commit 5d677fd)
took 28 min 43 s and 9,049 s of CPU, over two hours, before the hd2 and echo
testbenches moved to a 0.5 ns step (design notes, note 40).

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
| `make plots` | the layout pictures in doc/, the tile's with its pad and bias corner outlined |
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
| `signoff/` | sign-off configurations (channel, four drawn cells, the tile, crossings), the locked limits, shared cell views in `parts/` and `pending` |
| `characterization/` | the datasheet's configuration, outside CI |
| `crossings/` | the crossing corners, run by `make crossings` |
| `doc/` | datasheet, floorplan, levels, crossings, sweeps, mismatch split, design review and design notes; the datasheet's tables `datasheet_*.rst`, each written by its generator (`make tables`, `make psrr`, `make recovery`) and naming its run; `doc/attempts/` holds the records of the three supply rejection attempts |
