* GURNA range testbench, shunt resistance in both ranges
* ==============================================================================
* range.sp   differential resistance of the low-range shunt
* ==============================================================================

.param lowsel=1
.param swing=20m

* ------------------------------------------------------------------------------
* Shunt between two output sources
* ------------------------------------------------------------------------------
* The outputs sit 10 mV either side of a 0.70 V common mode. Half the
* difference of the two source currents is the differential current, so any
* leakage common to both outputs drops out.

xdut      vdd 0 outp outn low_range  gurna_range
vdd       vdd 0 {vdd}

vcm       cm 0 0.7
voutp     outp cm dc {swing/2}
voutn     outn cm dc {-swing/2}

* range pin from a CMOS driver of 1 kOhm
vrange    range_drive 0 {lowsel*vdd}
rrange    range_drive low_range 1k

.control
save outp outn voutp#branch voutn#branch

* low range, switch closed
op
let current = (i(voutn) - i(voutp)) / 2
let on_kohm = (v(outp) - v(outn)) / current / 1k
echo "on_kohm = $&on_kohm"

* high range, switch open
* Only junction leakage of a few pA flows now, and at 85 C it runs against the
* applied difference, so its magnitude is taken.
alterparam lowsel=0
reset
op
let current = (i(voutn) - i(voutp)) / 2
let off_mohm = (v(outp) - v(outn)) / abs(current) / 1meg
echo "off_mohm = $&off_mohm"
.endc
.end
