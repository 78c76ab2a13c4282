* GURNA recovery testbench, transmit blanking
* ==============================================================================
* recovery.sp   1 Vpp burst at the pin under blank, samplers tracking
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

.param amplitude=0.1 burst=1

* ------------------------------------------------------------------------------
* Channel and its surroundings
* ------------------------------------------------------------------------------
* blank rises at 1.8 us, 0.2 us before five cycles of 5 MHz at the element,
* and falls at 4.5 us, 1.5 us after them, while the element still rings down
* with 2 Lm / Rm = 0.162 us. The samplers are held tracking, because the
* clock's kickback would hide the millivolt that the measure resolves.

xdut      vdd 0 in outp outn low_range blank ibias  gurna_lna
vdd       vdd 0 {vdd}
xref      vdd 0 ibias                               bench_reference
xelement  in 0 drive                                bench_transducer
vecho     drive pulse_out dc 0 ac 1
becho     pulse_out 0 v = u(time - 2u) * u(3u - time) * {amplitude} * {burst} * sin(2 * pi * 5meg * (time - 2u))

xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 {vdd}

vrange    range_drive 0 0
rrange    range_drive low_range 1k
vblank    blank_drive 0 pwl(0 0 1.8u 0 1.8001u {vdd} 4.5u {vdd} 4.5001u 0)
rblank    blank_drive blank 1k

* The gates and the pin float while blanked, so their charge must survive
* 1 Vpp of swing. At the default reltol the integration loses about 0.05 %
* of it, which moved the pin by 0.25 mV and the output by 0.6 mV at tt.
.options reltol=1e-4

.control
* The drive starts from the element's transfer at 5 MHz. The overloaded
* follower pulls the pin about 9 % short of that, so a run of the burst alone
* scales the drive once more to bring the pin to 1 Vpp.
ac lin 1 5meg 5meg
let drive = 0.5 / mag(v(in))
set drive = $&drive
alterparam amplitude = $drive
reset

* The probe only scales the drive, so it runs at the default reltol.
option reltol=1e-3
save in
tran 1n 3u 0 2n
meas tran probe_top max v(in) from=2u to=3u
meas tran probe_bottom min v(in) from=2u to=3u
let drive = $drive / (probe_top - probe_bottom)
alterparam amplitude = $&drive
reset
option reltol=1e-4

* Burst under blank, then 10 us after blank falls, more than the gate
* networks' 8.6 us time constant
set wr_singlescale
set wr_vecnames
option numdgt=12
save outp outn in
tran 1n 14.5u 0 2n
meas tran pin_top max v(in) from=2u to=3u
meas tran pin_bottom min v(in) from=2u to=3u
let pin_vpp = pin_top - pin_bottom
echo "pin_vpp = $&pin_vpp"
let vout = v(outp) - v(outn)
let vin = v(in)
wrdata recovery.txt vout vin

* blank toggled alone
alterparam burst = 0
reset
save outp outn in
tran 1n 6.2u 0 2n
let vout = v(outp) - v(outn)
let vin = v(in)
wrdata pedestal.txt vout vin
.endc
.end
