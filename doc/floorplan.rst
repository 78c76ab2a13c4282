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
shunt sits in the strip along the right edge. The drawn tile is shown below
(``make plots``, from the GDS, with metal4 shown and the MIM layers hidden),
with the in pad and the bias cell outlined.

.. image:: layout_gurna_lna_open.png

The boxes of the four cells as placed are given in the following table, in
tile coordinates. Each box includes the implants that Magic adds when it
writes the GDS.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 12 33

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
     - 95.20 to 135.88
     - 4.00 to 79.12
     - 3,056
     - rotated by 90 degrees clockwise, its pin edge towards the bottom
   * - gurna_range
     - 137.00 to 149.41
     - 4.00 to 24.25
     - 251
     - unrotated, metal1 and metal2 only, under the metal4 rails
   * - gurna_bias
     - 96.20 to 149.77
     - 86.50 to 148.50
     - 3,321
     - unrotated, its left pins level with the core's right pins

No cell draws metal4 where the right-hand rails run, and no cell draws
metal5. Every cell keeps its geometry far enough from the tile's edges that a
mirrored neighbour meets no spacing rule. The closest is the bias cell's p
implant, 0.23 um from the right edge against the 0.38 um spacing that the
implant needs to its mirror image.

2. Routing channels
-------------------

The routes are straight segments, on metal3 along x and on metal4 along y
unless a pin needs another layer, with a via stack at every bend. The cells
leave the channels listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - Channel
     - Extent (um)
     - Routes
   * - along the bottom edge
     - y 0 to 4.0
     - five metal3 tracks between the core, the CMFB, the range shunt and
       the right-hand rails, and the outputs down to the bottom edge
   * - between the CMFB and the range shunt
     - x 135.88 to 137.00
     - outp and outn of the range shunt down to their tracks, on metal2
   * - between the CMFB and the bias cell
     - y 79.12 to 86.50
     - itail at y 80.2 and vcm at y 81.2, then up to the bias cell's bottom
       pins
   * - between the core and the bias cell
     - x 93.52 to 96.20
     - inb, vgate and vsinkb straight across at y 133.9, 133.2 and 132.5
   * - over the bias cell's top
     - y 136 to 148.5
     - its vss, ibias and low_range up on metal4 to their metal5 lines

The channel between the core and the CMFB (x 93.52 to 95.20) stays empty.
Metal3 must keep 1.34 um from a MIM and 0.4 um from the MIMs' wide metal3
plates, and both the core and the CMFB reach their edges with both. The CMFB's
pins lie under its MIM strips, so each leaves the cell on its own metal
(metal2, or metal1 for vcm) and meets its route through vias at least 0.6 um
outside the cell.

The tracks of the bottom channel are given in the following table. Each is
0.3 um wide, at a pitch of 0.7 um.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - y (um)
     - Left part
     - Right part
   * - 3.4
     - vload_core, core (x 7.1) to the CMFB's miller strip (x 103.0)
     - vss, CMFB (x 118.1) to the vss rail
   * - 2.7
     - outp, core (x 15.3) to the exit at x 136.2
     -
   * - 2.0
     - outn, core (x 11.3) to the exit at x 136.85
     -
   * - 1.3
     - vload_core, core (x 7.1) to x 99.0, open at its far end
     -
   * - 0.6
     - junction, core (x 5.6) to the CMFB (x 95.7)
     - vdd, CMFB (x 130.3) to the vdd rail

The second vload_core line gives outn the same neighbour as outp has, so that
the load gates, which carry the supply's ripple, couple alike into both
outputs. With the cells' own wiring included, outp and outn see 14.5 and
14.3 fF to vload_core. Junction runs on the outermost track, away from both
outputs.

3. Through-rails
----------------

vdd, vss, ibias, low_range and blank run from edge to edge in two bands, so
that tiles abut in both directions. The band along the top edge is on
metal5, from x = 0 to 150 um, and the band along the right edge is on metal4,
from y = 0 to 150 um. Where a net's two lines cross, via4 joins them. At a
shared edge the vdd lines of two mirrored tiles merge. The lines are given in
the following table.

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

The metal5 lines keep the kit's minimum width and spacing of 1.6 um. The
cells reach the rails as listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Connection
   * - gurna_core
     - vdd and vss plates on metal4 under the metal5 lines of their nets,
       each joined by a row of nine via4 at x = 5 to 85 um (y 148.0 and
       143.9); the blank pad by one via4 at (10.0, 133.6)
   * - gurna_bias
     - vdd straight up into the metal5 vdd line at its top pin; vss, ibias
       and low_range up on metal4 to their metal5 lines
   * - gurna_cmfb
     - vdd and vss along the bottom channel to their metal4 lines
   * - gurna_range
     - vdd, vss and low_range along metal3 to their metal4 lines

The core's vss plate lies under the vss line and under the blank, low_range
and ibias lines, which it shields from the resistors and logic below.

3.1 Rail drop
~~~~~~~~~~~~~

The tile draws about 0.31 mA. Metal5 has 29 mOhm/sq and metal4 47 mOhm/sq
(the kit's extraction values), so a 3 um supply line along one tile of
150 um has 1.45 Ohm on metal5 and 2.35 Ohm on metal4. With the whole tile's
current taken at the far end, the drop along one tile is therefore 0.45 mV on
the metal5 line and 0.73 mV on the metal4 line. With the current drawn along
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

4. In pad and outputs
---------------------

in is a metal5 pad, 30 x 30 um, centred on the tile's centre at (75, 75). Cc's
four MIMs lie in two columns at x 28.6 to 93.5 um and y 45.0 to 107.0 um, the
left column mirrored so that both columns' bottom-plate strips (source, on
metal4) lie on the outer edges. Under the pad lie the top plates of the right
column (g1, metal4, x 61.1 to 90.7 um) and, for 1 um at the pad's left edge,
the gap between the columns, which holds only the bottom plates' metal3 join
(source). The pad therefore couples only to g1 and to the follower's source,
both of which carry the pin's signal. A metal5 stub, 1.6 um wide at
x = 82.4 um, joins the pad to the core's in pad (metal4, 1.3 um square at
x 82.4, y 130.0) through one via4.

outp and outn leave the tile at its bottom edge on metal4, at x = 136.2 um
(outp) and 136.85 um (outn), beside the range shunt. They end 0.15 um inside
the edge, so that a tile mirrored below keeps its own outputs apart. The
vload ports of the open loop are labelled where they leave their cells:
vload_ota on the metal2 stub below the CMFB's vload pin (x 115.7) and
vload_core on the metal4 drop below the core's vload pin (x 7.1).

5. Pins of the core
-------------------

The core's pins are listed in the following table.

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
     - below, by via stacks to metal4 at x 15.3 and 11.3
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
     - the bias cell's left pins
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

6. Route capacitance
--------------------

The top level (spice/gurna_lna.spice) adds the capacitance of the routes,
rails and pad to the four cells' own extractions. make layout flattens and
extracts the tile and each cell alone (layout/routes.tcl), and python3 -m
gurna.routes writes the tile's capacitance less that of its cells into
build/layout/gurna_lna_routes.spice. Coupling from a route to a node inside a
cell is lumped to vss. The pad's 71 fF to g1 is the largest such part. The
route capacitance of each net, from make layout at commit 42c8845, is given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 15 20 15

   * - Net
     - Total (fF)
     - Net
     - Total (fF)
   * - outp
     - 27.3
     - inb
     - 0.8
   * - outn
     - 26.2
     - vgate
     - 0.8
   * - in
     - 81.3
     - vsinkb
     - 0.7
   * - vload_core
     - 33.5
     - vcm
     - 4.2
   * - vload_ota
     - 0.1
     - itail
     - 4.6
   * - junction
     - 15.0
     - ibias
     - 74.9
   * - vdd
     - 58.5
     - low_range
     - 79.8
   * - vss
     - 265.0
     - blank
     - 62.0

Of the outputs' totals, 12.8 fF lies between outp and outn. Magic's
extraction by cell, with the cells kept as subcells, is not used: its
corrections where the rails and the pad cover a cell gave negative
capacitance to vss on vdd, inb, vsinkb, vgate and junction, which no wire
can add.
The flat difference has no negative pair. gurna.routes stops the build if one
ever comes out below -0.01 fF, and drops smaller differences as rounding.

7. Area budget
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
     - 3,056
     - 13.6 %
   * - gurna_range
     - 251
     - 1.1 %
   * - gurna_bias
     - 3,321
     - 14.8 %
   * - channels and margins
     - 2,429
     - 10.8 %
   * - tile
     - 22,500
     - 100 %

8. Core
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
falls. Cc with MC1 and MC3 under it takes the middle, R1, R3 and R4 lie above
it and R2 with MC2 below it.

The gate-network resistors and MC2 do not lie under MIMs. The core's only MIM
is Cc, 3,600 um2 of capacitor, and MC1 and MC3 (3,200 um2 of gate) already
fill it, so a resistor moved under Cc would push the same area of MOS
capacitance out. The area is won back by packing instead: the straps run over
the column, the resistors and MC2 are folded to the heights above and below
Cc, and the switches and logic use the space beside the column. The core
takes 13,443 um2, against 13,943 um2 before, with the sink replica, the
receive latch and its switches added.
