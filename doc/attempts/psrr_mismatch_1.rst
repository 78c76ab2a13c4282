.. ==============================================================================
.. psrr_mismatch_1.rst   supply rejection, attempt 1: deep n-well filter
.. ==============================================================================

Supply rejection on mismatch, attempt 1
=======================================

The follower's deep n-well, tied to vdd, coupled the supply into the
follower's source through 50 fF. It is now fed through MW (pfet_01v8,
0.42/20 um, triode with its gate on vss) with MCW (1 pF) to vss, a corner of
70 to 140 kHz.

.. list-table::
   :header-rows: 1

   * - Run
     - Worst of 30 samples at tt (dB)
   * - make psrr, extracted, commit 00a8380 (well on vdd)
     - 56.1
   * - psrr bench, extracted core, commit 1065a85 (well filtered)
     - 59.23
   * - psrr bench, schematic, commit 32bc550
     - 61.27

The filter is kept. The row is still missed by 0.77 dB on the extracted core.
