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
Figures are from the schematic, in the sign-off run named in the README,
unless another run is named.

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
     - cmloop, Tian probe between the CMFB output and the load gates, tracking and holding, both ranges, every corner: 70.3 degrees least (fast_hot).
   * - R2
     - g2 tied straight to vgate takes the replica's noise as a differential input (14 to 17 nV/rtHz in all).
     - high
     - g2 has its own 1.2 MOhm and 7.3 pF; vsink is filtered by 300 kOhm and about 27 pF.
     - noise at every corner: 10.7 to 12.4 nV/rtHz. The per-device split with every bias device under 2 nV/rtHz is not printed yet.
   * - R3
     - A triode nfet from vgate to g1 has no overdrive at 1.62 V, so its resistance and the start-up time reach milliseconds.
     - high
     - The gate networks of in, g1 and g2 are 1.2 MOhm of res_high_po; the triode pfet option is dropped (case S1).
     - levels bench: 1.09 to 1.35 MOhm over the corners; startup: 83 us at slow_hot, the slowest, against 100 us.
   * - R4
     - Gain centred on gm x R put the sampled echo near 16 dB at tt and under it at slow_hot.
     - high
     - The gain is budgeted from the pin to the held sample and checked on the held samples.
     - ac and echo at every corner: ac 17.4 to 18.4 dB high, echo 17.1 to 17.8 dB high and 9.5 to 10.4 dB low. The crossings are not run yet.
   * - R5
     - The swing allowance was (G + 1) v / 2 and the sink and follower took the high range's input, leaving M1 without margin at the peak.
     - medium
     - Corrected equations, replica levels and a clamp that slows vcm's rise with temperature.
     - levels bench, least VDS - VDSsat at the peaks: 25 mV (MF, low range, slow_cold), 34 mV (M1, high range, fast_hot).
   * - R6
     - A pfet_01v8 input pair cannot take the OTA's 0.6 to 0.78 V input at the slow corners.
     - medium
     - pfet_01v8_lvt input pair with its well on the common source.
     - levels bench: tail margin 0.17 V (slow_hot), inputs 0.28 V least (fast_hot). The sweep of vcm with the loop gain is not run yet.
   * - R7
     - A 20 um2 pair device gives 10.7 nV/rtHz of flicker alone.
     - high
     - Pair devices of 122 um2 and a follower of 200 um2.
     - noise at every corner (as R2). The one-device noise runs were not made.
   * - R8
     - gm tracks 1/R only in weak inversion, so gm x R still moves over the corners.
     - medium
     - The gain budget carries the drift.
     - ac at every corner: 17.4 to 18.4 dB. The run with a constant reference is not made yet.
   * - R9
     - The HD2 mismatch rows ran at tt only, while the window is narrow at slow_hot.
     - medium
     - Mismatch rows at every corner; the OTA input pair is sized for about 1.8 mV sigma.
     - hd2, 30 samples at every corner: -41.3 dBc worst (high range, fast_hot).
   * - R10
     - The HD2 bound was checked in the high range only, while the low range binds.
     - low
     - Both ranges are rows at every corner and on mismatch.
     - hd2 low range, 30 samples at every corner: -41.8 dBc worst (slow_cold).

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
     - hd2 at tt: -54.4 dBc high, -48.7 dBc low.
   * - R12
     - With Cm on the CMFB side of the break, the probe leaves a positive inner loop closed and reads 400 degrees.
     - medium
     - Cm's lower plate is its own port, tied to the load gates at the top level.
     - cmloop (as R1).
   * - R13
     - The sink's Cgd put 1 mV of the source swing on vsink, which moved the tail current at 5 MHz and broke the pair's symmetry: -41.4 dBc in the low range at slow_cold.
     - high
     - About 20 pF of nfet_01v8_lvt gate capacitance holds vsink.
     - hd2 low range at slow_cold: -45.6 dBc.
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
     - hd2long, own rows, 60 us of full input in the low range at tt: g1 against g2 moves 0.007 mV, HD2 -48.8 dBc at the end.
   * - S2
     - The rows are judged on schematics with estimated wire loads, while the specification asks for extracted layouts.
     - high
     - The rows must move to gurna_lna with the extracted netlists of the core, the CMFB and the range shunt, and each drawn cell gets an analog configuration with DRC and LVS.
     - Not built yet: the layouts and their configurations stand in signoff/pending.
