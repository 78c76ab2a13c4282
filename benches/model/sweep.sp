* GURNA model sweep point, HD2 at one amplitude and frequency
* ==============================================================================
* sweep.sp   model or channel in the hd2 surroundings, tone set at the pin
* ==============================================================================

.include benches/parts.spice

.param lowsel=@lowsel@ frequency=@frequency@ amplitude=0.1

* ------------------------------------------------------------------------------
* Channel and its surroundings
* ------------------------------------------------------------------------------

@dut@
vdd       vdd 0 {vdd}
xref      vdd 0 ibias                         bench_reference
xelement  in 0 drive                          bench_transducer
vecho     drive 0 dc 0 ac 1 sin(0 {amplitude} {frequency})

* samplers on a 40 MHz clock with 100 ps edges
xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)

vrange    range_drive 0 {lowsel*vdd}
rrange    range_drive low_range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

.control
@osdi@
* The source amplitude is set from the element's transfer at the tone so that
* the pin swings @peak@ V peak. Ten periods are kept after 2 us of ring-up.
option interp
set wr_singlescale
set wr_vecnames
ac lin 1 @frequency@ @frequency@
let drive = @peak@ / mag(v(in))
alterparam amplitude = $&drive
reset
tran @step@ @stop@ @start@
wrdata sweep.txt v(outp)-v(outn)
.endc
.end
