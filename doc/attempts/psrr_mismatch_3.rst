.. ==============================================================================
.. psrr_mismatch_3.rst   supply rejection, attempt 3: larger loads
.. ==============================================================================

Supply rejection on mismatch, attempt 3
=======================================

If the loads' own mismatch turned their ripple current differential, four
times their area would gain about 6 dB. The loads M5 and M6 were drawn at
120/2 um in place of 60/1 um (same W/L) and run on the schematic at tt
(trial runs on commit 71f0bcf).

.. list-table::
   :header-rows: 1

   * - Figure
     - 60/1 um
     - 120/2 um
   * - psrr, worst of 30 samples (dB)
     - 61.27
     - 61.28
   * - common-mode phase margin, high range (degrees)
     - 72.6
     - 67.3
   * - HD2, high range, nominal (dBc)
     - -57.9
     - -55.5

The worst sample does not move, so the loads' mismatch is not what sets it,
while the common-mode loop and the second harmonic lose. Not kept.
