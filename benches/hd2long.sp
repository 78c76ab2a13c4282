* GURNA hd2long testbench, second harmonic after the gate networks settle
* ==============================================================================
* hd2long.sp   60 us of 5 MHz in the low range, HD2 and gate drift
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

.param amplitude=0.1

* ------------------------------------------------------------------------------
* Channel and its surroundings
* ------------------------------------------------------------------------------
* The tone runs for more than five time constants of the gate networks
* (1.2 MOhm and 7.3 pF), so a rectified shift of g1 against g2 would have
* built up by the end of the record.

xdut      vdd 0 in outp outn low_range blank ibias  gurna_lna
vdd       vdd 0 {vdd}
xref      vdd 0 ibias                         bench_reference
xelement  in 0 drive                          bench_transducer
vecho     drive 0 dc 0 ac 1 sin(0 {amplitude} 5meg)

xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)

vrange    range_drive 0 {vdd}
rrange    range_drive low_range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

.save v(outp) v(outn) v(in) v(xdut.xchannel.xcore.g1) v(xdut.xchannel.xcore.g2)
.options klu

.control
ac lin 1 5meg 5meg
let drive = 0.05/mag(v(in))
alterparam amplitude = $&drive
reset
tran 0.2n 60u 0 0.2n
let gates = v(xdut.xchannel.xcore.g1) - v(xdut.xchannel.xcore.g2)
meas tran early avg gates from=2u to=4u
meas tran late avg gates from=58u to=60u
let drift = abs(late - early) * 1000
echo "drift_mv = $&drift"
linearize v(outp) v(outn)
set wr_singlescale
set wr_vecnames
let vdiff = v(outp) - v(outn)
wrdata hd2_late.txt vdiff
.endc
.end
