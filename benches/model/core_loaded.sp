* GURNA model block run, second-order terms of the core into its loads
* ==============================================================================
* core_loaded.sp   tone at the pin, core with its CMFB, bias and clocked samplers
* ==============================================================================

.include benches/parts.spice

.param vpin=@vpin@ amplitude=@amplitude@ frequency=@frequency@ lowsel=@lowsel@ clocked=@clocked@

* ------------------------------------------------------------------------------
* Core, CMFB and bias, or the model in their place
* ------------------------------------------------------------------------------
* The outputs carry the core's own loads (the PMOS loads under the CMFB and the
* averaging resistors) and the samplers of the next stage on their 40 MHz
* clock, because the pair's second-order current moves with the drain voltages
* that these loads set. Tracking samplers turned the second harmonic by up to
* 80 degrees at 10 MHz. The low range adds the range shunt.
*
* The clock's kicks reach the pin and spoil its second harmonic current, so the
* run that reads the pin holds the samplers tracking (clocked=0).

@dut@
xref      vdd 0 ibias                                           bench_reference
vdd       vdd 0 {vdd}
vrange    low_range 0 {lowsel*vdd}
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

* samplers on a 40 MHz clock with 100 ps edges, or tracking
xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 pulse({vdd*(1-clocked)} {vdd} 0 100p 100p 12.4n 25n)

* ------------------------------------------------------------------------------
* Tone at the pin
* ------------------------------------------------------------------------------
* An ideal source swings the pin about its own bias level, so the output holds
* the core's second harmonic alone and the source's current holds the pin's.

vpin      in 0 dc {vpin} sin({vpin} {amplitude} {frequency})

.control
@osdi@
set wr_singlescale
set wr_vecnames
option interp
save in outp outn vpin#branch
tran @step@ @stop@ @start@
let pin = v(in)
let output = v(outp) - v(outn)
let current = -i(vpin)
wrdata core_loaded.txt pin output current
.endc
.end
