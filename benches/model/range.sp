* GURNA model block run, range shunt at the channel's common mode
* ==============================================================================
* range.sp   shunt admittance in both ranges and its turn-on
* ==============================================================================

.param common=@common@ lowsel=1 swing=20m

* ------------------------------------------------------------------------------
* Shunt between two output sources
* ------------------------------------------------------------------------------
* The common mode is the bias cell's vcm of the range under test, because the
* transmission gate's resistance follows its source level.

xdut      vdd_range 0 outp outn low_range  gurna_range
vdd_range vdd_range 0 {vdd}

vcm       cm 0 {common}
voutp     outp cm dc {swing/2} ac 0.5
voutn     outn cm dc {-swing/2} ac 0.5 180

* range pin from a CMOS driver of 1 kOhm
vrange    range_drive 0 {lowsel*vdd}
rrange    range_drive low_range 1k

.control
set wr_singlescale
set wr_vecnames

* low range, switch closed
op
let supply = abs(i(vdd_range))
echo "i_range = $&supply"
ac dec 10 100k 300meg
let side = -(i(voutp) - i(voutn)) / (v(outp) - v(outn))
let side_re = real(side)
let side_im = imag(side)
wrdata range_on.txt side_re side_im

* turn-on over the range pin
dc vrange 0 @vdd@ 5m
let level = v(low_range)
let conductance = (i(voutn) - i(voutp)) / (v(outp) - v(outn))
wrdata range_turn.txt level conductance

* high range, switch open
alterparam lowsel = 0
reset
ac dec 10 100k 300meg
let side = -(i(voutp) - i(voutn)) / (v(outp) - v(outn))
let side_re = real(side)
let side_im = imag(side)
wrdata range_off.txt side_re side_im
.endc
.end
