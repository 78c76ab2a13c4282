* GURNA recovery testbench, settling after an overload burst
* ==============================================================================
* recovery.sp   1 Vpp burst at the pin, samplers tracking
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

.param amplitude=0.1

* ------------------------------------------------------------------------------
* Channel and its surroundings
* ------------------------------------------------------------------------------
* Five cycles of 5 MHz from 2 to 3 us stand in for the transmit feedthrough.
* The samplers are held tracking, because the clock's kickback on the outputs
* would hide the millivolt that the measure resolves.

xdut      vdd 0 in outp outn low_range blank ibias  gurna_lna
vdd       vdd 0 {vdd}
xref      vdd 0 ibias                         bench_reference
xelement  in 0 drive                          bench_transducer
vecho     drive burst dc 0 ac 1
becho     burst 0 v = u(time - 2u) * u(3u - time) * {amplitude} * sin(2 * pi * 5meg * (time - 2u))

xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 {vdd}

vrange    range_drive 0 0
rrange    range_drive low_range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

.control
* The drive starts from the element's transfer at 5 MHz. The overloaded
* follower pulls the pin about 9 % short of that, so a run of the burst alone
* scales the drive once more to bring the pin to 1 Vpp.
ac lin 1 5meg 5meg
let drive = 0.5 / mag(v(in))
set drive = $&drive
alterparam amplitude = $drive
reset

save in
tran 1n 3.2u 0 2n
meas tran probe_top max v(in) from=2u to=3u
meas tran probe_bottom min v(in) from=2u to=3u
let drive = $drive / (probe_top - probe_bottom)
alterparam amplitude = $&drive
reset

save outp outn in
tran 1n 63u 0 2n
meas tran pin_top max v(in) from=2u to=3u
meas tran pin_bottom min v(in) from=2u to=3u
let pin_vpp = pin_top - pin_bottom
echo "pin_vpp = $&pin_vpp"

let vout = v(outp) - v(outn)
let vin = v(in)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata recovery.txt vout vin
.endc
.end
