* GURNA model block run, second-order term of the core into its loads
* ==============================================================================
* core_loaded.sp   5 MHz tone at the pin, core with its CMFB, bias and samplers
* ==============================================================================

.include benches/parts.spice

.param vpin=@vpin@ amplitude=@amplitude@

* ------------------------------------------------------------------------------
* Core, CMFB and bias, or the model in their place
* ------------------------------------------------------------------------------
* The outputs carry the core's own loads (the PMOS loads under the CMFB and the
* averaging resistors) and the tracking samplers of the next stage, because
* the pair's second-order current moves with the drain voltages that these
* loads set. The range shunt is left out (high range).

@dut@
xref      vdd 0 ibias                                           bench_reference
vdd       vdd 0 {vdd}
vrange    low_range 0 0

xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 {vdd}

* ------------------------------------------------------------------------------
* Tone at the pin
* ------------------------------------------------------------------------------
* The pin swings the high range's full input (60 mVpp) about its own bias
* level, from the ideal source of the bench.

vpin      in 0 dc {vpin} sin({vpin} {amplitude} 5meg)

.control
@osdi@
set wr_singlescale
set wr_vecnames
option interp
save in outp outn
tran 0.2n 4u 1.9u
let pin = v(in)
let output = v(outp) - v(outn)
wrdata core_loaded.txt pin output
.endc
.end
