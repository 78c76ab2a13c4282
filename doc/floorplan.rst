.. ==============================================================================
.. floorplan.rst   GURNA tile floorplan, rails and area budget
.. ==============================================================================

GURNA tile floorplan
====================

1. Tile
-------

The channel is drawn as one square tile, gurna_lna_open, 150 x 150 um with its
origin at the lower-left corner, so that one tile sits under one element of a
2D array at half a wavelength (154 um at 5 MHz in tissue). The tile holds
gurna_core, gurna_cmfb, gurna_range and gurna_bias. The core fills the left
two thirds over the full height, with Cc under the in pad at the tile's
centre. The bias cell takes the top-right corner, so that four tiles mirrored
about their shared edges bring their bias corners together at the centre of a
quad. The CMFB stands below the bias cell, turned on its side, and the range
shunt sits in the strip along the right edge.

The boxes of the four cells are given in the following table, in tile
coordinates.

.. list-table::
   :header-rows: 1
   :widths: 15 22 22 13 28

   * - Cell
     - x (um)
     - y (um)
     - Area (um2)
     - Placement
   * - gurna_core
     - 0.76 to 93.52
     - 4.25 to 149.16
     - 13,443
     - drawn in tile coordinates, placed at the origin without rotation
   * - gurna_cmfb
     - 95.2 to 135.8
     - 4.0 to 87.9
     - 3,403
     - rotated by 90 degrees clockwise, its pin edge towards the bottom
   * - gurna_range
     - 137.0 to 149.4
     - 4.0 to 24.3
     - 251
     - unrotated, metal1 and metal2 only, under the metal4 band
   * - gurna_bias (bias box)
     - 95.0 to 150.0
     - 95.0 to 150.0
     - 3,025
     - box left for the bias cell, ports along its left and bottom edges

The CMFB and the range shunt keep their present shapes. The CMFB's metal4
stays left of x = 136 um after rotation, and the range shunt uses no metal4.

2. Routing channels
-------------------

The cells leave the channels listed below for the tile's routes.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Channel
     - Extent (um)
     - Routes
   * - along the bottom edge
     - y 0 to 4.0
     - outp and outn to the CMFB, the range shunt and the bottom edge; vload
       and junction to the CMFB
   * - between the core and the CMFB
     - x 93.5 to 95.2
     - junction up to the CMFB's far edge
   * - between the CMFB and the bias box
     - y 87.9 to 95.0
     - vcm and itail to the CMFB
   * - between the core and the bias box
     - x 93.5 to 95.0, y 95 to 150
     - inb, vgate and vsinkb to the core's right edge
   * - right edge, beside the range shunt
     - x 136 to 150, y 24.3 to 95
     - low_range and the supplies of the range shunt, under the metal4 band

3. Through-rails
----------------

vdd, vss, ibias, low_range and blank run from edge to edge in two bands, so
that tiles abut in both directions. The band along the top edge is on
metal5, from x = 0 to 150 um, and the band along the right edge is on metal4,
from y = 0 to 150 um, inside the right-hand 14 um strip that no cell uses on
metal4. Where a net's two lines cross, via4 joins them. No cell uses metal5.
At a shared edge the vdd lines of two mirrored tiles merge. The lines are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 24 24 12

   * - Net
     - Top band, metal5, y (um)
     - Right band, metal4, x (um)
     - Width (um)
   * - vdd
     - 147.0 to 150.0
     - 147.0 to 150.0
     - 3.0
   * - vss
     - 142.4 to 145.4
     - 143.2 to 146.2
     - 3.0
   * - ibias
     - 139.2 to 140.8
     - 141.4 to 142.4
     - 1.6 and 1.0
   * - low_range
     - 136.0 to 137.6
     - 139.6 to 140.6
     - 1.6 and 1.0
   * - blank
     - 132.8 to 134.4
     - 137.8 to 138.8
     - 1.6 and 1.0

The metal5 lines keep the kit's minimum width and spacing of 1.6 um. The core
ties to the top band only: its vdd pad (metal4, y 147.0 to 148.9) lies under
the metal5 vdd line, its vss plate (metal4, y 131.6 to 146.6) under the vss
line and under the blank, low_range and ibias lines, which it shields from the
resistors and logic below, and its blank pad (metal4, 1.3 um square at x 10.0,
y 133.6) sits in a hole of that plate under the blank line.

3.1 Rail drop
~~~~~~~~~~~~~

The tile draws about 0.31 mA. Metal5 has 29 mOhm/sq and metal4 47 mOhm/sq
(the kit's extraction values), so a 3 um supply line along one tile of
150 um has 1.45 Ohm on metal5 and 2.35 Ohm on metal4. With the whole tile's
current taken at the far end, the drop along one tile is therefore 0.45 mV on
the metal5 line and 0.73 mV on the metal4 line; with the current drawn along
the tile it is half of that. A line that feeds a row of N tiles from one end
drops N times as much across the tile nearest the feed.

Inside the core the loads draw their 0.25 mA through the 1.6 um metal3 vdd
strap beside the column, about 3.8 Ohm from the pad to the loads, or 1 mV,
which the common-mode loop absorbs. The sink returns its 0.25 mA through its
own vss lines and a 1 um metal3 strap to the vss plate, about 0.5 mV.

No rail drop reaches the sink's mirror. The replica MKR sits directly above
the sink MK, and its source columns land on the sink's own top vss line, the
line into which MK's upper row drains. MKR and MK therefore share one source
node, and the only difference between their sources is the drop along that
metal2 line, below 0.2 mV and the same in every tile. What crosses the tile
from the bias cell is a current (about 5 uA from MP3), which a millivolt of
rail difference changes by parts per million through MP3's output
resistance. When the bias voltage itself crossed the tile, each millivolt of
vss between the bias cell and the core moved the stack current by 1.5 % and
the gain by about 0.08 dB.

4. In pad
---------

in is a metal5 pad, 30 x 30 um, centred on the tile's centre at (75, 75). Cc's
four MIMs lie in two columns at x 28.6 to 93.5 um and y 45.0 to 107.0 um, the
left column mirrored so that both columns' bottom-plate strips (source, on
metal4) lie on the outer edges. Under the pad lie the top plates of the right
column (g1, metal4, x 61.1 to 90.7 um) and, for 1 um at the pad's left edge,
the gap between the columns, which holds only the bottom plates' metal3 join
(source). The pad therefore couples only to g1 and to the follower's source,
both of which carry the pin's signal. The pad reaches the core's in pad
(metal4, 1.3 um square at x 82.4, y 130.0) by a metal5 stub over the top
plates.

5. Outputs and pins of the core
-------------------------------

outp and outn leave the tile at its bottom edge. The core's pins are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 36 40

   * - Pin
     - Layer
     - Position (um)
     - Reached from
   * - outp, outn
     - metal2
     - lines at y 4.6 (outp) and 5.4 (outn), x 6.2 to 20.5
     - below, by metal3 stubs between x 7 and 19
   * - vload
     - metal3
     - x 7.1, down to y 4.3
     - the bottom channel
   * - junction
     - metal3
     - x 5.6, down to y 4.25
     - the bottom channel
   * - inb, vgate, vsinkb
     - metal3
     - right edge, y 133.9, 133.2 and 132.5
     - the bias box
   * - in
     - metal4
     - 1.3 um square at x 82.4, y 130.0
     - the in pad's metal5 stub
   * - blank
     - metal4
     - 1.3 um square at x 10.0, y 133.6
     - the metal5 blank line above it
   * - vdd, vss
     - metal4
     - y 147.0 to 148.9 and y 131.6 to 146.6, x 1.0 to 93.4
     - the metal5 vdd and vss lines above them

6. Area budget
--------------

The budget against the tile's 22,500 um2 is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 20 15

   * - Part
     - Area (um2)
     - Share
   * - gurna_core
     - 13,443
     - 59.7 %
   * - gurna_cmfb
     - 3,403
     - 15.1 %
   * - gurna_range
     - 251
     - 1.1 %
   * - bias box
     - 3,025
     - 13.4 %
   * - channels and the strip beside the range shunt
     - 2,378
     - 10.6 %
   * - tile
     - 22,500
     - 100 %

7. Core
-------

The core is packed in three parts. A 25 um strip on the left holds the stack
in one column, loads at the bottom, then the pair, the follower in its deep
n-well, the sink and its replica, with the straps on metal3 over the devices.
The gate switch and the sink holds stand in the channel beside the column,
and the receive latch, the blank logic, the bias switches and the deep n-well
filter fill the top of the strip. The internal blank lines come down on
metal4 over the vdd and vss straps at the column's left edge and cross the
column only in the gaps below and above the follower, over a metal3 vss plate
that covers the follower and the sink. The follower's gate is the pin and the
sink's gate is vsink, both floating while the channel receives, so that a
blank edge coupled onto either one would remain as a pedestal after blank
falls. Cc with MC1 and MC3 under it takes the
middle, R1, R3 and R4 lie above it and R2 with MC2 below it.

The gate-network resistors and MC2 do not lie under MIMs. The core's only MIM
is Cc, 3,600 um2 of capacitor, and MC1 and MC3 (3,200 um2 of gate) already
fill it, so a resistor moved under Cc would push the same area of MOS
capacitance out. The area is won back by packing instead: the straps run over
the column, the resistors and MC2 are folded to the heights above and below
Cc, and the switches and logic use the space beside the column. The core
takes 13,443 um2, against 13,943 um2 before, with the sink replica, the
receive latch and its switches added.
