.. ==============================================================================
.. crossings.rst   benches at the crossings of the specification's ranges
.. ==============================================================================

GURNA crossings
===============

1. Design
---------

The locked corners pair slow transistors with high resistors and fast ones
with low resistors. The crossings pair each process with the other end of
the supply, temperature or resistor range. Five are run, outside CI, by
``make crossings``, which runs the levels bench and then each block's
shortest bench (ac, hd2 nominal and on 30 samples, cmloop, startup, echo)
once at each crossing. The crossings are the corners of
crossings/crossings.toml, listed in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold_low_resistance
     - ss
     - 1.62 V
     - 0 C
     - low
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - fast_hot_low_supply_high_resistance
     - ff
     - 1.62 V
     - 85 C
     - high
   * - fast_cold_high_resistance
     - ff
     - 1.98 V
     - 0 C
     - high
   * - slow_hot_high_supply
     - ss
     - 1.98 V
     - 85 C
     - high

2. Results
----------

Every row is met at every crossing, with the core (its blanking devices and
the deep n-well filter included), the CMFB and the range shunt extracted and
the bias cell as a schematic (``make crossings`` at commit 47f259b, with
blank held low). The thinnest margins are the high range's echo gain with
fast transistors at 85 C and 1.62 V with low resistors, 16.57 dB against its
16 dB floor, and HD2 on mismatch in the high range at the same crossing,
-41.73 dBc. With slow transistors at 0 C and 1.62 V with low resistors the
reference gives about 25 % more current than at slow_cold while the stack's
levels stay put, and there the low range's echo gain is 8.68 dB, the high
range's 5 MHz gain 16.91 dB and the low range's HD2 on mismatch -42.85 dBc.
Before the low-range vcm offset of design note 9 that HD2 read -39.4 dBc and
missed its limit. The new row startup_level reads at most 4.0 mV over the
crossings.

Two crossings stay in CI as rows of signoff/gurna_crossing.toml, each at its
own corner: hd2_low_mismatch_crossing with slow transistors at 0 C and low
resistors, and echo_high_crossing, the thinnest echo gain, with fast
transistors at 85 C and 1.62 V.

The run of commit fb3c8fa took 7,167 s of user CPU time (1,964 s on four
cores); that of commit 47f259b took about 13 minutes of wall time on eight
cores. The table below is written by the run.

.. include:: crossings_table.rst
