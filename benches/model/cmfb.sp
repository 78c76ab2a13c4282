* GURNA model block run, averaging resistors of the CMFB cell
* ==============================================================================
* cmfb.sp   differential admittance at the CMFB's output taps
* ==============================================================================

.include benches/parts.spice

.param junction=@junction@

* ------------------------------------------------------------------------------
* Amplifier and its bias
* ------------------------------------------------------------------------------
* As in the CMFB's own testbench, miller is tied to vload, which is held below
* the diode level. The outputs are driven differentially about the bias cell's
* vcm, so vsense stays still and each side sees its averaging resistors.

xdut      vdd_cmfb 0 outp outn vcm junction vload vload itail  gurna_cmfb
xbias     vdd 0 ibias inb vgate vsinkb vcm itail 0             gurna_bias
xref      vdd 0 ibias                                          bench_reference
vdd_cmfb  vdd_cmfb 0 {vdd}
vdd       vdd 0 {vdd}

ecm       cm 0 vcm 0 1
voutp     outp cm dc 0 ac 0.5
voutn     outn cm dc 0 ac 0.5 180
vjunction junction 0 {junction}
vload     vload 0 0.5

.control
set wr_singlescale
set wr_vecnames

op
let supply = abs(i(vdd_cmfb))
echo "i_cmfb = $&supply"

ac dec 10 100k 300meg
let side = -(i(voutp) - i(voutn)) / (v(outp) - v(outn))
let side_re = real(side)
let side_im = imag(side)
wrdata cmfb_output.txt side_re side_im
.endc
.end
