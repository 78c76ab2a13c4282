* ==============================================================================
* gurna_lna.spice   GURNA receive channel, top level
* ==============================================================================
* The leaf cells gurna_core, gurna_cmfb, gurna_range and gurna_bias are xschem
* schematics, netlisted by make into build/xschem. The route capacitances are
* written by make layout into build/layout.

* ------------------------------------------------------------------------------
* Channel with the common-mode loop open at vload
* ------------------------------------------------------------------------------
* vload_ota is the CMFB amplifier's output and vload_core the load gates with
* the Miller capacitor. The cmloop testbench places its Tian probe between them
* so that every loop crosses it; every other user takes gurna_lna below.

.subckt gurna_lna_open vdd vss in outp outn low_range blank ibias vload_ota vload_core

xcore   vdd vss in outp outn vload_core inb vgate vsinkb junction blank  gurna_core
xcmfb   vdd vss outp outn vcm junction vload_ota vload_core itail     gurna_cmfb
xrange  vdd vss outp outn low_range                                   gurna_range
xbias   vdd vss ibias inb vgate vsinkb vcm itail low_range            gurna_bias

* ------------------------------------------------------------------------------
* Routes
* ------------------------------------------------------------------------------
* The routes between the cells, the rails and the pad, written by make layout
* as the flat tile's capacitance less that of its cells extracted alone. Each
* cell's own wiring comes from its own extraction, and coupling from a route
* into a cell is lumped to vss.

xroutes vdd vss in outp outn low_range blank ibias vload_ota vload_core inb vgate vsinkb vcm itail junction  gurna_lna_routes
.ends gurna_lna_open

.include ../build/layout/gurna_lna_routes.spice

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

.subckt gurna_lna vdd vss in outp outn low_range blank ibias
xchannel  vdd vss in outp outn low_range blank ibias vload vload  gurna_lna_open
.ends gurna_lna
