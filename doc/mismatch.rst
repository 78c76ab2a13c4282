.. ==============================================================================
.. mismatch.rst   HD2 on mismatch, split by device group
.. ==============================================================================

GURNA mismatch split
====================

1. Method
---------

The HD2 rows on mismatch are set by the worst of 30 fixed-seed samples at each
corner. To find which devices set a worst sample, ``python3 -m gurna.mismatch``
takes the run folder of that sample from the hd2 bench, reads every
transistor's threshold shift (delvto) and every resistor's value as drawn in
that sample, and reruns the tone with mismatch off and only one group's values
put back. A run with every group put back must give the sample's own figure,
which checks the method. HD2 terms add as vectors, so the groups' figures do
not add up to the whole.

The groups are the pair (M1, M2), the loads (M5, M6), the follower, the sink,
the gate networks with the MOS capacitors, the averaging resistors, the CMFB
amplifier, the range shunt, the bias cell and the bench parts (samplers,
clock driver, reference). Devices of an extracted cell are grouped by the nets
on their terminals.

2. Results
----------

The first table gives the two worst samples of the schematic before the
low-range vcm offset (design notes, note 9), run at commit ae67146. All
figures are HD2 in dBc.

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - fast_hot, high range, sample 13
     - slow_cold, low range, sample 11
   * - none
     - -47.95
     - -45.22
   * - every device
     - -41.53
     - -41.65
   * - pair
     - -44.11
     - -43.54
   * - loads
     - -44.87
     - -45.76
   * - follower and sink
     - -47.98
     - -45.31
   * - bias cell
     - -47.66
     - -42.63
   * - averaging resistors
     - -48.14
     - -45.16
   * - CMFB amplifier
     - -48.26
     - -45.12
   * - every other group
     - -47.9 to -48.1
     - -45.2

The second table gives the two worst samples of the channel with the core,
the CMFB and the range shunt extracted and the bias cell as a schematic, run
at commit 2e36a61 (the netlists equal those of commit 7a8ab0d).

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - fast_hot, high range, sample 13
     - slow_cold, low range, sample 4
   * - none
     - -49.38
     - -48.66
   * - every device
     - -41.14
     - -44.34
   * - pair
     - -46.11
     - -47.79
   * - loads
     - -44.59
     - -47.58
   * - follower
     - -49.44
     - -48.29
   * - sink
     - -49.39
     - -48.67
   * - bias cell
     - -48.86
     - -45.68
   * - averaging resistors
     - -49.14
     - -48.65
   * - CMFB amplifier
     - -48.86
     - -49.06
   * - every other group
     - -49.4 to -49.5
     - -48.6 to -48.7

3. Findings
-----------

In the high range at fast_hot the loads and the pair set the worst sample.
Their offsets of a few millivolts move the outputs' DC levels by the gain, and
M1 sits closest to its saturation edge at the high-range peak there, so the
margin lost to the offset shows as HD2. In the low range at slow_cold the bias
cell sets it, through the levels that its replicas give the stack. The
averaging resistors, the CMFB amplifier, the range shunt and the bench parts
each move the figure by less than 0.5 dB.

The layout therefore draws the pair and the loads in common-centroid arrays
with dummies (ABBA over BAAB) and keeps g1, g2, outp and outn symmetric. The
bias cell stays a schematic, as the specification asks, so its mismatch is
that of its schematic devices. After extraction the worst HD2 on mismatch at
fast_hot is 1.1 dB inside its limit, short of the 3 dB aimed at. The next
step for that corner is larger loads, whose share has grown from the
schematic to the extracted channel.
