* GURNA overload testbench, settling after a burst without blank
* ==============================================================================
* overload.sp   burst at the pin with blank low, samplers tracking
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

.param amplitude=0.1 target=1

* ------------------------------------------------------------------------------
* Channel and its surroundings
* ------------------------------------------------------------------------------
* Five cycles of 5 MHz from 2 to 3 us stand in for the transmit feedthrough
* (target = 1 Vpp at the pin) or for an echo three times the full input
* (target = 0.18 Vpp, with --at target=0.18).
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

vtarget   target 0 {target}
vrange    range_drive 0 0
rrange    range_drive low_range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

* The pin's charge must survive the burst through 1.2 MOhm, which the
* default reltol does not keep (the blanked recovery bench says more).
.options reltol=1e-5

.control
* The drive starts from the element's transfer at 5 MHz. The overloaded
* follower pulls the pin about 9 % short of that, so a run of the burst alone
* scales the drive twice more to bring the pin to its target.
ac lin 1 5meg 5meg
let drive = 0.5 / mag(v(in))
set drive = $&drive
alterparam amplitude = $drive
reset

foreach pass 1 2
  save in target
  tran 1n 3.2u 0 2n
  meas tran probe_top max v(in) from=2u to=3u
  meas tran probe_bottom min v(in) from=2u to=3u
  let scaled = $drive * v(target)[0] / (probe_top - probe_bottom)
  set drive = $&scaled
  alterparam amplitude = $drive
  reset
end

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
