* GURNA hd2 testbench, second harmonic at 5 MHz in both ranges
* ==============================================================================
* hd2.sp   5 MHz tone at full input, sampler clock running
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

* both ranges, or with high_range=0 the low range alone
.param high_range=1
.csparam high_range={high_range}
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Channel and its surroundings
* ------------------------------------------------------------------------------

xdut      vdd 0 in outp outn low_range blank ibias  gurna_lna
vdd       vdd 0 {vdd}
xref      vdd 0 ibias                         bench_reference
xelement  in 0 drive                          bench_transducer
vecho     drive 0 dc 0 ac 1 sin(0 0.1 5meg)

* samplers on a 40 MHz clock with 100 ps edges
xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)

vrange    range_drive 0 0
rrange    range_drive low_range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

.save v(in) v(outp) v(outn)
.options klu

.control
* The source amplitude is set from the element's transfer at 5 MHz so that the
* pin swings 60 mVpp in the high range and 100 mVpp in the low range. The last
* two periods before 2.2 us are fitted. The gate and reference networks still
* drift then, and HD2 on the worst mismatch samples creeps by about 0.1 dB a
* microsecond, so the record must not be cut shorter. The 0.5 ns step divides
* the clock's half period, and it keeps HD2 within 0.2 dB of a 0.1 ns step
* on the worst samples of every corner.
* The tone and the range are changed with alter, not alterparam, because a
* reset rebuilds the whole extracted channel.
option interp
set wr_singlescale
set wr_vecnames

* high range
if high_range > 0
  ac lin 1 5meg 5meg
  let drive = 0.03/mag(v(in))
  alter @vecho[sin] = [ 0 $&drive 5meg ]
  tran 0.5n 2.2u 1.7u
  wrdata hd2_high.txt v(outp)-v(outn)
end

* low range
alter vrange dc = $&supply
ac lin 1 5meg 5meg
let drive = 0.05/mag(v(in))
alter @vecho[sin] = [ 0 $&drive 5meg ]
tran 0.5n 2.2u 1.7u
wrdata hd2_low.txt v(outp)-v(outn)
.endc
.end
