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

Every row is met at every crossing, with every cell extracted and the
routes taken from the tile (``make crossings`` at commit 3825f1d, with blank
held low in every bench but the start-up under blank). The thinnest margins
are with slow transistors at 0 C and 1.62 V with low resistors, where the
reference gives about 25 % more current than at slow_cold while the stack's
levels stay put: the high range's echo gain is 16.50 dB against its 16 dB
floor, the low range's 8.61 dB, and the low range's HD2 on mismatch
-42.32 dBc. With fast transistors at 85 C and 1.62 V with low resistors the
high range's echo gain is 16.68 dB and its HD2 on mismatch -43.01 dBc. Before
the low-range vcm offset of design note 9 the low range's HD2 on mismatch
read -39.4 dBc and missed its limit. startup_level reads at most 4.0 mV and
startup_blank at most 61.3 us over the crossings.

Two crossings stay in CI as rows of signoff/gurna_crossing.toml, each at its
own corner: hd2_low_mismatch_crossing with slow transistors at 0 C and low
resistors, and echo_high_crossing, the thinnest echo gain, with fast
transistors at 85 C and 1.62 V.

The run of commit 3825f1d took 4,474 s of user CPU time and 11 min 22 s
of wall time on eight cores. The echo gain at 16.50 dB is now thinner than
the one that echo_high_crossing holds in CI (16.68 dB), and the CI row was
not moved in this run. The table below is written by the run.

.. include:: crossings_table.rst
