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

Every row is met at every crossing. The thinnest margins are at
slow_cold_low_resistance, where the reference gives about 25 % more current
than at slow_cold while the stack's levels, set by the same current in
resistors of the same kind, stay put. There the low-range HD2 on mismatch is
-40.8 dBc, the echo gain of the low range 8.73 dB and the 5 MHz gain of the
high range 17.0 dB. Before the low-range vcm offset of design note 9 the same
HD2 read -39.4 dBc and missed its limit, so this crossing is kept as the row
hd2_low_mismatch_crossing of signoff/gurna_crossing.toml, which CI runs on
the extracted core, CMFB and range shunt.

The table below is written by the run.

.. include:: crossings_table.rst
