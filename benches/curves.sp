* GURNA curves testbench, gain and input noise against frequency
* ==============================================================================
* curves.sp   gain of both ranges and input noise, samplers tracking
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

.param lowsel=0

* ------------------------------------------------------------------------------
* Channel and its surroundings
* ------------------------------------------------------------------------------
* The element's motional resistor is noiseless, so only the LNA's own noise
* (and the tracking samplers') reaches the output.

xdut      vdd 0 in outp outn low_range blank ibias  gurna_lna
vdd       vdd 0 {vdd}
xref      vdd 0 ibias                         bench_reference
xelement  in 0 drive                          bench_transducer  noisy=0
vecho     drive 0 dc 0 ac 1

xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 {vdd}

vrange    range_drive 0 {lowsel*vdd}
rrange    range_drive low_range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* input noise, high range
noise v(outp,outn) vecho dec 20 100k 100meg
setplot noise1
let density = onoise_spectrum
save outp outn in
ac dec 20 100k 100meg
let referred_nv = noise1.density / mag(v(outp,outn) / v(in)) * 1e9
meas ac noise5_nv find referred_nv at=5meg
wrdata noise_high.txt referred_nv

* gain, high range
ac dec 40 100k 300meg
let gain_db = vdb(outp,outn) - vdb(in)
let phase_deg = 180 / pi * cph(v(outp,outn) / v(in))
meas ac gain5_high find gain_db at=5meg
wrdata gain_high.txt gain_db phase_deg

* gain, low range
alterparam lowsel=1
reset
ac dec 40 100k 300meg
let gain_db = vdb(outp,outn) - vdb(in)
let phase_deg = 180 / pi * cph(v(outp,outn) / v(in))
meas ac gain5_low find gain_db at=5meg
wrdata gain_low.txt gain_db phase_deg
.endc
.end
