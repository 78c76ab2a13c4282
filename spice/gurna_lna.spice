* ==============================================================================
* gurna_lna.spice   GURNA receive channel, top level
* ==============================================================================
* The leaf cells gurna_core, gurna_cmfb, gurna_range and gurna_bias are xschem
* schematics, netlisted by make into build/xschem.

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
* Estimated wire loads
* ------------------------------------------------------------------------------
* Only the routes between cells are estimated here. The wiring inside the core,
* the CMFB and the range shunt comes from their extracted layouts, and the
* bias cell is a schematic placed beside the core. The floorplan has the CMFB
* above the core, the range shunt beside its outputs and the bias cell on its
* left, with routes on metal2 at about 0.1 fF/um to substrate. Each output
* also runs about 100 um towards the sampler of the next stage.

cw_outp        outp        vss  20f
cw_outn        outn        vss  20f
cw_vload_ota   vload_ota   vss  3f
cw_vload_core  vload_core  vss  3f
cw_junction    junction    vss  5f
cw_in          in          vss  5f
cw_inb         inb         vss  10f
cw_vgate       vgate       vss  10f
cw_vsinkb      vsinkb      vss  10f
cw_vcm         vcm         vss  12f
cw_itail       itail       vss  12f
cw_ibias       ibias       vss  25f
cw_low_range   low_range   vss  20f
cw_blank       blank       vss  20f
.ends gurna_lna_open

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

.subckt gurna_lna vdd vss in outp outn low_range blank ibias
xchannel  vdd vss in outp outn low_range blank ibias vload vload  gurna_lna_open
.ends gurna_lna
