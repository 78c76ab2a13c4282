.. ==============================================================================
.. psrr_mismatch_2.rst   supply rejection, attempt 2: load gate capacitor
.. ==============================================================================

Supply rejection on mismatch, attempt 2
=======================================

The ripple enters through the loads: on the worst schematic sample of commit
32bc550 (sample 4), a quiet supply for the loads' sources and n-well lifts
61.27 dB to 79.7 dB. A capacitor from the load gates (vload) to vdd was
tried, to hold the loads' gate-source voltage at 5 MHz, and one to vss for
the opposite sense (psrr bench, schematic, sample 4 at tt, trial runs).

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Referred to the pin (dB)
   * - none
     - 61.27
   * - 0.5 pF to vdd
     - 61.18
   * - 1 pF to vdd
     - 61.09
   * - 2 pF to vdd
     - 60.90
   * - 1 pF to vss
     - 56.9
   * - 3 pF to vss
     - 51.6

Both senses make it worse, because the source and the n-well terms of the
loads' ripple current already partly cancel. Not kept.
