* GURNA echo testbench, the whole channel on a 5 MHz echo burst
* ==============================================================================
* echo.sp   burst in each range through the samplers, clock running
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

.param amplitude_high=0.1 amplitude_low=0.1

* ------------------------------------------------------------------------------
* Channel and its surroundings
* ------------------------------------------------------------------------------
* Each burst is ten cycles of 5 MHz under a Hann window, 60 mVpp at the pin in
* the high range and 100 mVpp in the low range. low_range rises at 5 us, and
* the clock driver has its own supply, so the power is the channel's and its
* reference's.

xdut      vdd 0 in outp outn low_range blank ibias  gurna_lna
vdd       vdd 0 {vdd}
xref      vdd 0 ibias                         bench_reference
xelement  in 0 drive                          bench_transducer
vecho     drive burst dc 0 ac 1
becho     burst 0 v = u(time - 2u) * u(4u - time) * {amplitude_high}
+         * sin(2 * pi * 5meg * (time - 2u)) * 0.5 * (1 - cos(2 * pi * (time - 2u) / 2u))
+         + u(time - 7u) * u(9u - time) * {amplitude_low}
+         * sin(2 * pi * 5meg * (time - 7u)) * 0.5 * (1 - cos(2 * pi * (time - 7u) / 2u))

xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)

vrange    range_drive 0 pwl(0 0 5u 0 5.0001u {vdd})
rrange    range_drive low_range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

.save v(in) v(vdd) i(vdd) v(xsamplers.hold_p) v(xsamplers.hold_n) v(xsamplers.clock)
.options klu

.control
* source amplitudes from the element's transfer at 5 MHz
ac lin 1 5meg 5meg
let transfer = mag(v(in))
let drive_high = 0.03 / transfer
let drive_low = 0.05 / transfer
alterparam amplitude_high = $&drive_high
alterparam amplitude_low = $&drive_low
reset

* The held samples are read between clock edges, and the 0.5 ns step divides
* the clock's half period, so it moves the gains by 0.01 dB at most and the
* power by 0.2 % against 0.1 ns.
option interp
tran 0.5n 9.4u
meas tran supply avg i(vdd) from=0.2u to=9.4u
let power_mw = -supply * v(vdd)[0] * 1e3
echo "power_mw = $&power_mw"

let vin = v(in)
let vheld = v(xsamplers.hold_p) - v(xsamplers.hold_n)
let clk = v(xsamplers.clock)
set wr_singlescale
set wr_vecnames
wrdata echo.txt vin vheld clk
.endc
.end
