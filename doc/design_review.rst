.. ==============================================================================
.. design_review.rst   review table of the plan and its fixes
.. ==============================================================================

GURNA design review
===================

1. Findings on the plan
-----------------------

The plan was reviewed before design by readers with no part in it, each
working concrete cases through it. Every finding is listed below with its
failing case, its severity, the fix and the test or run that covers it.
Figures are from the sign-off run named in the README, with the core, the
CMFB and the range shunt extracted and the bias cell as a schematic, unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and figure
   * - R1
     - The outputs see only the loads' ro for common mode, so the loop's output pole (0.7 to 1.3 MHz) lies below a 2 to 5 MHz crossover.
     - high
     - Cm from vsense to the load gates splits the poles, with Ravg/2 as nulling resistor.
     - cmloop, Tian probe between the CMFB output and the load gates, tracking and holding, both ranges, every corner: 70.3 degrees least (fast_hot, low range).
   * - R2
     - g2 tied straight to vgate takes the replica's noise as a differential input (14 to 17 nV/rtHz in all).
     - high
     - g2 has its own 1.2 MOhm and 7.3 pF; vsink is filtered by 300 kOhm and about 27 pF.
     - noise at every corner (as R7). make review, noise split at tt (schematic, commit 2e36a61): the gate networks give 2.2 % and the bias cell 0.2 % of the output noise power, together 1.7 nV/rtHz of the 11.0, under the 2 nV/rtHz allowed.
   * - R3
     - A triode nfet from vgate to g1 has no overdrive at 1.62 V, so its resistance and the start-up time reach milliseconds.
     - high
     - The gate networks of in, g1 and g2 are 1.2 MOhm of res_high_po; the triode pfet option is dropped (case S1).
     - levels bench: 1.09 to 1.35 MOhm over the corners; startup: 70.0 us at slow_hot, the slowest, against 100 us.
   * - R4
     - Gain centred on gm x R put the sampled echo near 16 dB at tt and under it at slow_hot.
     - high
     - The gain is budgeted from the pin to the held sample and checked on the held samples.
     - ac and echo at every corner: ac 17.5 to 18.3 dB high, echo 17.2 to 17.7 dB high and 9.5 to 10.3 dB low. make crossings (schematic): echo 16.6 dB high (fast_hot_low_supply) and 8.7 dB low (slow_cold_low_resistance) least.
   * - R5
     - The swing allowance was (G + 1) v / 2 and the sink and follower took the high range's input, leaving M1 without margin at the peak.
     - medium
     - Corrected equations, replica levels and a clamp that slows vcm's rise with temperature.
     - levels bench in make crossings (schematic, commit 605fca3), least VDS - VDSsat at the peaks: 24 mV (MF, low range, slow_cold), 28 mV (M1, low range, fast_hot), 8 mV (MF, low range, slow_cold_low_resistance).
   * - R6
     - A pfet_01v8 input pair cannot take the OTA's 0.6 to 0.78 V input at the slow corners.
     - medium
     - pfet_01v8_lvt input pair with its well on the common source.
     - levels bench (as R5): tail margin 0.16 V (slow_hot), inputs 0.28 V least (fast_hot). make review, vcm moved from -12 % to +10 % of its level (0.62 to 0.77 V at tt, 0.69 to 0.85 V at slow_hot, schematic): loop gain 75.2 to 77.2 dB and phase margin 72.3 to 73.0 degrees throughout.
   * - R7
     - A 20 um2 pair device gives 10.7 nV/rtHz of flicker alone.
     - high
     - Pair devices of 122 um2 and a follower of 200 um2.
     - make review, one device at its bias, 1 to 10 MHz, gate-referred (schematic, commit 2e36a61): pair device 5.2 nV/rtHz at tt (2.4 of it flicker) and 6.0 at slow_hot; follower 3.5 (1.8 flicker) and 4.0. noise row at every corner in the sign-off run named in the README.
   * - R8
     - gm tracks 1/R only in weak inversion, so gm x R still moves over the corners.
     - medium
     - The gain budget carries the drift.
     - make review, 5 MHz gain (schematic, commit 2e36a61): 17.55 to 18.40 dB high and 9.39 to 10.46 dB low with the PTAT reference, against 15.71 to 19.39 dB and 7.42 to 11.52 dB with a fixed 10 uA, which would miss the low range's 8 dB at fast_hot.
   * - R9
     - The HD2 mismatch rows ran at tt only, while the window is narrow at slow_hot.
     - medium
     - Mismatch rows at every corner; the OTA input pair is sized for about 1.8 mV sigma.
     - hd2, 30 samples at every corner: -41.1 dBc worst (high range, fast_hot).
   * - R10
     - The HD2 bound was checked in the high range only, while the low range binds.
     - low
     - Both ranges are rows at every corner and on mismatch.
     - hd2 low range, 30 samples at every corner: -44.4 dBc worst (slow_cold).

2. Findings from the first cut
------------------------------

These faults were found while building the channel. Each changed the plan and
is listed with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and figure
   * - R11
     - The junction moves with half the input while the loop holds the outputs, so the pair's VDS moves in common mode and HD2 reached -34 to -40 dBc at tt with no mismatch.
     - high
     - The CMFB reference takes the junction through 3.2 pF, so the output common mode follows it.
     - hd2 at tt: -58.5 dBc high, -51.5 dBc low.
   * - R12
     - With Cm on the CMFB side of the break, the probe leaves a positive inner loop closed and reads 400 degrees.
     - medium
     - Cm's lower plate is its own port, tied to the load gates at the top level.
     - cmloop (as R1).
   * - R13
     - The sink's Cgd put 1 mV of the source swing on vsink, which moved the tail current at 5 MHz and broke the pair's symmetry: -41.4 dBc in the low range at slow_cold.
     - high
     - About 20 pF of nfet_01v8_lvt gate capacitance holds vsink.
     - hd2 low range at slow_cold: -48.7 dBc.
   * - R14
     - PTAT levels leave the cold corner short of headroom while the samplers limit the hot one: 17 mV on M1 at slow_cold, HD2 -38.3 dBc on mismatch.
     - high
     - A soft clamp on vcm and 8 um mirror lengths.
     - levels bench (as R5) and hd2 mismatch (as R9).

3. Cases from the second review
-------------------------------

Two cases were read from the plan and the specification, with nothing
simulated. Each is listed with what was run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and figure
   * - S1
     - A triode pfet from vgate to g1 rectifies the 50 mV swing and shifts the pair's offset over Rb x Cc, which a short HD2 record misses.
     - high
     - Every gate network is res_high_po; no triode device is used.
     - hd2long, own rows, 60 us of full input in the low range at tt: g1 against g2 moves 0.025 mV, HD2 -51.4 dBc at the end.
   * - S2
     - The rows are judged on schematics with estimated wire loads, while the specification asks for extracted layouts.
     - high
     - The rows must move to gurna_lna with the extracted netlists of the core, the CMFB and the range shunt, and each drawn cell gets an analog configuration with DRC and LVS.
     - Built: every row is judged with the core, the CMFB and the range shunt extracted (signoff/gurna.toml), and signoff/gurna_core.toml, gurna_cmfb.toml and gurna_range.toml pass DRC, LVS and a row each. See V1 to V8.

4. Findings on the landed channel
---------------------------------

A review read the netlists, benches and waveforms of the landed first cut and
ran its benches on the schematics. Each finding is listed with the same
columns.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and figure
   * - V1
     - With slow transistors at 0 C and 1.62 V and low resistors, HD2 in the low range on mismatch was -39.4 dBc, and the follower kept 9 mV of margin at the low-range peak.
     - high
     - vcm 38 mV lower in the low range (design notes, note 9). The cause, levels that hold while the current rises at low resistance, stays, and the crossing is kept as a row.
     - make crossings (schematic, commit 605fca3): -40.8 dBc, and every row met at all five crossings. hd2_low_mismatch_crossing in signoff/gurna_crossing.toml, extracted: -42.3 dBc.
   * - V2
     - HD2 on mismatch had 1.3 dB of margin, and which devices set it was not known.
     - high
     - The mismatch split (doc/mismatch.rst) gives the loads and the pair at fast_hot and the bias cell at slow_cold. The vcm offset of V1 gave 3.0 dB on the schematic; the layout draws the pair and loads in common centroid.
     - hd2, 30 samples, extracted: -41.1 dBc worst (high, fast_hot), 1.1 dB of margin. The 3 dB aimed at is not reached after extraction.
   * - V3
     - Noise is 58 % from the pair's channel, and noise_stretch misses 9 nV/rtHz.
     - medium
     - Three sizing attempts (design notes, note 12), none kept. noise_stretch stays printed as missed.
     - make review: pair 57.8 %, follower and sink 25.2 %, loads 12.6 % of the output noise power at tt. noise: 10.98 nV/rtHz at tt, extracted. Best attempt 9.96 nV/rtHz.
   * - V4
     - The review runs of R2, R6, R7 and R8 were not made.
     - medium
     - make review runs them.
     - Figures in the rows R2, R6, R7 and R8.
   * - V5
     - The crossings were run for the levels only.
     - medium
     - make crossings runs each block's shortest bench at five crossings.
     - doc/crossings.rst: every row met; V1 kept as a row.
   * - V6
     - 13,500 um2 of MIM, of which g2 and vsink carry only bias and noise.
     - medium
     - g2 and vsink are held by MOS capacitors (MC2, MC1), which leaves 6,356 um2 of MIM, all over devices or resistors.
     - noise 10.98 nV/rtHz and startup 70.0 us worst, extracted. The drawn cells take 17,597 um2 against 10,000 aimed at (design notes, note 14).
   * - V7
     - make echo and make test did not install the Python packages that they use.
     - low
     - Both install requirements.txt first.
     - .ci/run with an empty HOME, which no longer installs them itself.
   * - V8
     - benches/cmloop.sp repeated one 20-line Tian block four times.
     - low
     - One block in a loop over range and sampler state.
     - cmloop: the same 72.48 and 72.32 degrees at tt as before the change (schematic).


5. Findings on the drawn channel
--------------------------------

A review ran the clean-clone CI, read the extracted netlists, and ran the
project's benches and its own on the extracted channel at corners beyond the
locked four. Each finding is listed with the same columns. Figures are from
the extracted core, CMFB and range shunt with the bias cell as a schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and figure
   * - W1
     - The clean-clone CI took 2.7 CPU-hours, nine tenths of it in 154 hd2 runs, against the 2 CPU-hours that a 2-core machine allows within CI's limit.
     - high
     - The hd2 bench saves only the pin and the outputs, solves with KLU and ends its record at 2.2 us with two periods fitted (45 % fewer time points, 47 to 60 % less CPU); the crossing's hd2 samples run the low range alone; hd2long takes KLU; echo saves only its probed nodes, takes KLU and a 0.2 ns step; signoff runs at most two at once (design notes, note 19).
     - HD2 before and after the hd2 change (extracted, signoff sim -j 4): tt -58.52 to -58.53 and -51.51 to -51.51 dBc; fast_hot sample 13 -41.14 to -41.22 and -45.44 to -45.49; slow_cold sample 4 -49.40 to -49.40 and -44.35 to -44.33. Over every run of the four corners and the crossing, the worst and nominal figures moved by more than 0.1 dB only for slow_cold nominal high (+0.17 dB) and tt sample 13 high (-0.14 dB), both 5 dB or more inside the limit, and samples 16 to 22 dB inside it (slow_cold samples 1, 5, 7 and 13) moved by 0.3 to 0.5 dB. hd2long with KLU: -51.42 dBc and 0.0253 mV as before, 670 to 502 s. echo with a 0.2 ns step: gains within 0.003 dB at tt and fast_hot, 144 to 81 s. Clean-clone .ci/run (/usr/bin/time -v): 7,365 s of user plus system CPU with four runs at once (commit c116dbf), 2.3 % over two hours, and 7,189 s with two at once (commit f91c463), 11 s under, against 9,766 s before. The margin is thin, and a slower machine may need a further cut.
   * - W2
     - On the extracted channel the crossings leave 1.0 dB of HD2 margin (high range, fast transistors at 85 C and 1.62 V) and 0.58 dB of echo gain margin, while make crossings had run on the schematic only.
     - medium
     - make crossings now runs the extracted cells, every crossing of a bench in one parallel run, and the thinnest echo-gain crossing is the row echo_high_crossing of signoff/gurna_crossing.toml, where every row carries its own corner.
     - make crossings (extracted, bias schematic, commit fb3c8fa): every row met at all five crossings; thinnest echo_high 16.58 dB and hd2_high_mismatch -41.12 dBc (fast_hot_low_supply), echo_low 8.69 dB and hd2_low_mismatch -42.25 dBc (slow_cold_low_resistance). echo_high_crossing and hd2_low_mismatch_crossing in the closing CI run: hd2_low_mismatch_crossing -42.25 dBc and echo_high_crossing 16.58 dB (CI run of commit c116dbf).
   * - W3
     - The deep n-well, tied to vdd, couples the supply into the follower's source through 50 fF, so the supply rejection after extraction is about 8 dB worse than on the schematic.
     - medium
     - None in this revision; it is a known limit of the datasheet, with an RC-fed deep n-well named as the fix.
     - make psrr (extracted, commit 00a8380): -43.5 dB nominal and -38.1 dB on the worst of 30 samples at tt (61.6 and 56.1 dB referred to the input), -41.4 to -51.6 dB over the corners. The schematic gives -51.8 dB, and the extracted netlist without that capacitor gives -51.8 dB as well.
   * - W4
     - After a 1 Vpp burst at the pin the outputs take about 25 us to return within 1 mV, set by the gate networks' 8.6 us.
     - medium
     - None; the recovery is measured and given in the datasheet with its cause, since a faster gate network would raise the noise.
     - make recovery (extracted, samplers tracking, commit 00a8380): 13.2 to 16.0 us to 5 mV and 22.7 to 30.9 us to 1 mV over the locked corners, 14.6 and 25.8 us at tt.
   * - W5
     - The drawn cells take 0.0176 mm2 against 0.010 mm2 aimed at.
     - low
     - None; the datasheet gives each cell's area and what sets it (MC1 for HD2, the bias resistors for noise).
     - signoff area of each drawn cell in the CI run of commit c116dbf: gurna_core 13,943 um2, gurna_cmfb 3,403 um2, gurna_range 251 um2, 17,597 um2 in all; datasheet, section 6.
   * - W6
     - A model whose gain, noise or HD2 is fitted from the channel's own runs cannot fail its agreement rows, so the fault that must move a model figure could never be caught.
     - high
     - Every model parameter comes from block runs (core held at vcm, the CMFB's resistors, the shunt at the low range's common mode, the core into its loads for the second-order term); the channel's runs are only compared.
     - model bench in the CI run of commit c116dbf (extracted, bias schematic): 5 MHz gain within 0.035 to 0.077 dB in the high range and 0.008 to 0.070 dB in the low range, noise within 0.20 to 0.42 dB over the corners. The planted fault range_select_grounded, a slip between cells that no block run sees, reads 7.40 to 7.74 dB of low-range gain error at the four corners in the same run, and is caught.
   * - W7
     - With the CMFB's inputs swapped the loop latches, and cmloop and startup void their runs with failed measures, which no planted fault can count as a catch.
     - high
     - cmloop and startup find the crossing and the settle by vector operations with no measure that can fail; cmloop checks the loop's phase at 1 kHz and prints a margin of 0 for a wrong sign or no crossing, and startup prints 1000 us for outputs that never settle. The planted fault cmfb_drains_swapped inverts the CMFB's sense in both its schematic and its layout script.
     - cmloop on the good channel, extracted, in the CI run of commit c116dbf: 72.45 and 72.29 degrees at tt and 70.34 degrees least, unchanged by the new measure; startup 64.1 us at tt. On a patched copy (LVS still matches): cmloop 0 and 0 degrees with no voided run, startup 25.8 us, which passes, so cmloop is the row that catches it. The same CI run caught cmfb_drains_swapped with 0 degrees at all four corners.


6. Findings on the release 1.1 plan
-----------------------------------

One reviewer read the plan of release 1.1 (architecture, section 10) and
found F1 to F5 (design review, section 5); X6 to X9 were found while building
it. Each is listed with the same columns. Figures are from the closing
clean-clone CI run named in the README (extracted core, CMFB and range shunt,
bias cell schematic) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and figure
   * - X1
     - F1: with blank falling 0.3 us after the burst the element still rings (2 Lm / Rm = 0.162 us), about 79 mV is at the pin, and the charge that Cc then takes fails the output at 2 us.
     - high
     - blank holds until 1.5 us after the burst, and the recovery is counted from blank's fall. The recovery bench prints the pin's residual when blank falls.
     - recovery bench, row recovery_blank at the four locked corners: 0 to 0.001 us (the edge of blank itself), with the pin's residual 0.13 mV at every corner and 0.15 mV on the worst of 30 samples at tt.
   * - X2
     - F2: vgate is a replica at about 110 kOhm and cannot clamp the 113 uA that Cc carries during the burst; g1 (MIM) and g2 (MOS) relax differently, so a 6 mV common-mode step fails 1 mV.
     - high
     - Built otherwise than the plan's fix: while blank is high MG joins g1 to g2 and MR1 and MR2 open both gate networks from vgate, so the two gates float together on Cc and MC2 and the burst leaves no net charge on Cc; MI opens the pin's bias resistor and MK2 with MS hold the sink. A low-impedance copy of vgate was tried first: a 5T OTA copy sat 4.5 to 6 mV off vgate at the slow corners, and a direct clamp to vgate left a 1 to 2.6 mV common-mode step when blank fell (design notes, note 23). The switches are pfet_01v8_lvt (MG, MR1, MR2, MI) and nfet_01v8 (MK2, MS), each with a half-size dummy on the opposite phase, drawn side by side in the core. The planted fault sink_hold_phase swaps MK2's phase with its dummy's in the schematic and the layout.
     - recovery bench: the pedestal of a toggle of blank with no burst is 0.06 to 0.22 mV over the locked corners and 0.26 mV on the worst of 30 samples at tt, and recovery_blank_mismatch reads 0 us on all 30 samples. The same run caught sink_hold_phase: recovery_blank read 1000 us (never within 1 mV) at all four corners. On a copy of commit 84d52c1 with the fault's patch applied, the core's own configuration (signoff run --only lvs,drc) still passes LVS and DRC.
   * - X3
     - F3: a flat tile merges vload_ota and vload_core, so cmloop loses its probe point, and listing a parent cell may hide the leaves' layouts from the model bench.
     - medium
     - Closed with the tile: see row F3 of section 7.
     - See row F3 of section 7.
   * - X4
     - F4: the 150 um tile does not close with the drawn cells, the bias resistors, the well filter, the switches and the pad.
     - medium
     - Closed with the tile: see row F4 of section 7.
     - See row F4 of section 7.
   * - X5
     - F5: the new recovery, pedestal and psrr runs add 34 or more long transients to a CI run that took 65 minutes at two jobs.
     - high
     - signoff runs with as many jobs as the machine has cores (SIGNOFF_JOBS, from nproc). Each new run was counted before it was added (design notes, note 33), and the recovery bench runs its burst at the default tolerance only up to the burst and at reltol 1e-4 after it. The modelhd2 bench reads each block tone over two periods before 2.2 us (note 32).
     - Clean-clone .ci/run of commit 84d52c1 with eight jobs on 8 cores (/usr/bin/time -v): 18 min 11 s of wall time and 5,988 s of user plus system CPU. By the times of their run folders the recovery bench took about 400 s in 34 runs and the modelhd2 bench 270 s, against 578 s before note 32 (signoff sim at tt).
   * - X6
     - CI ran at two jobs on a machine of eight cores, so its wall time was three times what the cores allow for the same CPU time.
     - medium
     - As X5: the jobs follow the machine's cores.
     - Clean-clone .ci/run of commit f91c463 at two jobs: 65 minutes of wall time and 7,189 s of CPU on 8 cores; the closing run of commit 84d52c1 at eight jobs: 18 min 11 s and 5,988 s. The CPU time fell with the cuts of X5 and notes 32 and 33, not with the jobs.
   * - X7
     - With the CMFB's sense inverted, startup settled to the latched state that op also finds, and passed at 25.8 us.
     - high
     - startup also prints cm_error_mv, the distance of the settled output common mode from vcm in the same run, and the row startup_level holds it within 50 mV at every corner.
     - startup in the same run: cm_error_mv 1.21 to 3.49 mV over the locked corners, and at most 4.0 mV over the crossings (make crossings at commit 47f259b). On a copy with the CMFB's drains swapped (the planted fault cmfb_drains_swapped, schematic, commit 22568e9) cm_error_mv read 790 to 1,130 mV over the locked corners.
   * - X8
     - The model's HD2 missed its own transistor checkpoints by 3 to 21 dB away from 5 MHz and the full input, and on the extracted low range the row model_hd2_low read 6.99 dB against its 3 dB.
     - high
     - The second-order term gained a lagged part and a derivative part, k2 + k2m / (1 + j f / fm) + j k2d f / fd, fitted from block runs at 1, 2, 4, 5 and 10 MHz and never from the channel's hd2 runs (design notes, notes 28, 29 and 32). The datasheet (section 7.4) says where the model can be trusted.
     - modelhd2 in the same run: 2.03 dB (high) and 0.34 dB (low) at tt, against 2.27 and 6.99 dB in the CI run of commit a0b5718. make sweeps at commit 9d99fa1: 9 of the 14 checkpoints below the saturation marks agree within 3 dB and 5 miss by 3.4 to 12.4 dB, near HD2 notches and below the high range's full input; the misses stay in signoff/pending (model_sweeps).
   * - X9
     - Cells of the datasheet's tables were set by hand from runs.
     - medium
     - The tables are written by their generators from the runs that they name: python3 -m gurna.datasheet from the closing CI run (characteristics, power, model and agreement), python3 -m gurna.runs from the CI run (blanking) and from make psrr and make recovery, and python3 -m gurna.sweeps for the HD2 sweeps. The hand tables of the model section were removed.
     - The generated tables in doc/ name their generator and run in their first line: datasheet_characteristics, _power, _model, _model_hd2, _agreement, _areas and _blank from the CI run of commit 84d52c1 (make tables), datasheet_psrr, _overload and _overload_echo from make psrr and make recovery at commit a607f0e, sweeps.rst from make sweeps at commit 9d99fa1 and crossings_table.rst from make crossings at commit 47f259b. The layout's outlines and port positions stay written by hand from the layout scripts, and prose figures name their runs.

7. Findings on the tile
-----------------------

The tile (release 1.1, part 2) closed F3 and F4 and met two cases of its own
review, Y1 and Y2, and it was laid out for G1 and G4 of the four-channel plan
(design review, section 6). Each is listed with the same columns. Figures are
from the closing clean-clone CI run named in the README (commit 321f05c, every
cell extracted, the routes from the tile), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and figure
   * - F3
     - A flat tile merges vload_ota and vload_core, so cmloop loses its probe point, and listing a parent cell may hide the leaves' layouts from the model bench.
     - medium
     - The tile is drawn as gurna_lna_open without the vload strap, which gurna_lna adds in SPICE. Its own configuration judges the flat tile, while gurna.toml keeps the four leaf cells listed and takes the routes' capacitance from the tile (the flat tile's less that of its cells, written by make layout), so spice/gurna_lna.spice carries no estimate. A signoff sim of each configuration showed the flat tile in the tile's echo run and the four extracted leaves in the model bench (design notes, note 39).
     - Tile configuration in the same run: cmloop on the flat tile reads 72.24 and 72.08 degrees at tt, 72.59 and 72.42 at slow_hot and 70.50 and 70.31 at fast_hot (high and low range), and the echo gains 17.62, 17.21 and 17.19 dB (high) and 9.95, 10.28 and 9.50 dB (low). The planted fault tile_outputs_crossed (the core's outputs crossed on their way into the tile's routes) is caught by LVS. On the leaves the same run gives 72.25 and 72.09 degrees and 17.61 and 9.95 dB at tt.
   * - F4
     - The 150 um tile did not close with the drawn cells, the bias resistors, the well filter, the switches and the pad.
     - medium
     - The floorplan was written before drawing. The gate-network resistors could not go under a MIM, because MC1 and MC3 fill the area under Cc (design notes, note 37), so the area was won by packing: the core became a 93 x 145 um column, the CMFB's MIMs were made as tall as its reference resistor, and the bias cell was re-shaped to fit the corner.
     - Tile configuration in the same run: 150 x 150 um (22,500 um2), DRC clean with the density rules, LVS matched. The cells take 13,443 (core), 3,056 (CMFB), 3,321 (bias) and 251 um2 (range shunt), 20,071 um2 in all.
   * - Y1
     - Powered up with blank high, the channel leaves the gates and the pin floating until blank falls, and then g1 and g2 relax differently: -436 mV at the output 25 us after blank fell, 58 mV off 60 us after it at tt.
     - high
     - A receive latch in the core, reset as the supply rises and set while blank is low. Until it is set, blank has no effect and the gates and the pin are tied to their replicas past their 1.2 MOhm (design notes, note 34).
     - Row startup_blank (startup bench, supply ramp with blank high and blank falling 10 us after it): 8.09, 63.05, 58.00 and 10.60 us at tt, slow_cold, slow_hot and fast_hot against 100 us. recovery_blank stays at 0 to 0.0012 us and 0 us on all 30 samples.
   * - Y2
     - The tile's DRC, LVS, extraction and three corners of rows, and startup_blank at four corners, had to fit in about 1,100 s of CPU left under two hours.
     - high
     - The new runs were counted (design notes, notes 33 and 40). The first CI with the tile took 9,049 s on a machine about 1.3 times slower than the one of the earlier count, so the hd2 and echo testbenches now step 0.5 ns, which divides the clock's half period and stays within 0.2 dB of HD2 and 0.01 dB of gain at a 0.1 ns step, and the hd2 testbench changes its tone and range without a reset.
     - Clean-clone CI on 8 cores at eight jobs (/usr/bin/time -v): 19 min 43 s of wall time and 5,841 s of CPU at commit 321f05c, and 23 min 26 s and 7,144 s at commit fec342e with the same figures, on the same machine at a slower spell (design notes, note 40). The tile's echo and cmloop runs took 150 to 160 s, startup with its second run 43 s at four corners.
   * - G1
     - The sink's bias crossed the tile as a voltage, so a millivolt of vss between the bias cell and the core moved the gain by about 0.08 dB, which capacitance-only extraction cannot see.
     - high
     - MKR moved into the core beside MK, on the sink's own vss line, fed by a current from the bias cell; it is three branches of three 4.85/2 um devices, 87 um2, for matching (design notes, note 35). The floorplan (section 3.1) gives the rails' widths and their drop.
     - Floorplan: 0.45 mV along one tile on the metal5 supply line and below 0.2 mV between MKR's and MK's sources. The 5 MHz gain on the 30 samples of the psrr bench at tt in the same run spans 17.92 to 18.14 dB (sigma 0.054 dB), against a sigma of 0.083 dB with MKR in the bias cell. gain_spread itself is a row of the four-channel release.
   * - G4
     - A quad of 308 um would break the elements' 150 um grid.
     - medium
     - The tile is exactly 150 um with the in pad at its centre, the bias in its top-right corner and the five through nets running from edge to edge, so that four tiles mirrored about their shared edges make a 300 um quad with the bias at its centre.
     - Tile configuration in the same run: 150 x 150 um, pad centred at (75, 75). A 3 x 3 arrangement of mirrored tiles was checked once by hand, outside CI, with KLayout's deck on the seams and Magic's full DRC on the whole, with no error (design notes, note 39). The quad itself is the next release.
   * - T1
     - Found in the closing CI run: the tile's metal5 blank line, the innermost of the top band, couples 0.287 fF onto in, and the pedestal that blank leaves grew from -0.19 to -0.76 mV at tt (-0.85 mV on the worst sample), 0.15 mV inside the 1 mV of recovery_blank.
     - medium
     - Not fixed in this release. A metal4 stub for the pad cut the coupling only to 0.198 fF, because most of it lies over the core's own in wiring. The blank line moves away from the core, or the core's in pin lower, when the four-channel release redraws the tile's top edge (design notes, note 41).
     - Recovery bench at tt by hand on the CI clone, with the route file's in-to-blank capacitor removed: pedestal -0.185 mV against -0.759 mV with it. recovery_blank in the closing run: 0 to 0.0012 us at the corners and 0 us on all 30 samples.
   * - T2
     - Four datasheet statements were false or left out a condition: start-up with blank high, where HD2 is read, gain flatness, the HD2 feature.
     - low
     - Datasheet sections 1, 3, 4.1, 5.3 and 5.5 reworded.
     - Text only, with no run.
