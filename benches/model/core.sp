* GURNA model block run, core transconductance, admittances and noise
* ==============================================================================
* core.sp   core with its bias, outputs held at the output common mode
* ==============================================================================

.include benches/parts.spice

.param vpin=0.9 acin=1 acout=0 lowsel=0

* ------------------------------------------------------------------------------
* Core and its bias, each block on a supply of its own
* ------------------------------------------------------------------------------

xdut      vdd_core vss_core in outp outn vload inb vgate vsinkb junction vss_core  gurna_core
xbias     vdd_bias 0 ibias inb vgate vsinkb vcm itail low_range          gurna_bias
xref      vdd_ref 0 ibias                                               bench_reference
vdd_core  vdd_core 0 {vdd}
vss_core  vss_core 0 0
vdd_bias  vdd_bias 0 {vdd}
vdd_ref   vdd_ref 0 {vdd}
vdd       vdd 0 {vdd}
vrange    low_range 0 {lowsel*vdd}

* CMFB tail diode, which the bias cell's tail mirror pulls on
xtail     itail itail vdd vdd  sky130_fd_pr__pfet_01v8  W=20 L=1 nf=2
+         ad=2.9  as=5.8  pd=20.58  ps=41.16  nrd=0.0145  nrs=0.0145  sa=0 sb=0 sd=0

* ------------------------------------------------------------------------------
* Pin and outputs
* ------------------------------------------------------------------------------
* The pin is driven at its own bias level (inb), which shorts the bias
* resistor's noise; the model carries that resistor apart. The outputs are held
* at the bias cell's vcm and the load gates 1.25 V below the supply, as in the
* core's own testbench.

vpin      in 0 dc {vpin} ac {acin}
ecm       cm 0 vcm 0 1
voutp     outp cm dc 0 ac {acout/2}
voutn     outn cm dc 0 ac {acout/2} 180
vload     vload 0 {vdd - 1.25}

* short-circuit currents as voltages, 1 V per A, for .noise
hsense_p  sense_p 0 voutp 1
hsense_n  sense_n 0 voutn 1

.control
set wr_singlescale
set wr_vecnames

* operating point, then the pin at its bias level
op
let pin = v(inb)
echo "vin_bias = $&pin"
echo "vcm_high = $&v(vcm)"
echo "v_junction = $&v(junction)"
echo "v_ibias = $&v(ibias)"
let reference = abs(i(vdd_ref))
echo "i_reference = $&reference"
let core = abs(i(vss_core))
let bias = abs(i(vdd_bias))
echo "i_core = $&core"
echo "i_bias = $&bias"
alterparam vpin = $&pin
reset

* transconductance and pin admittance
ac dec 10 100 300meg
let hz = real(frequency)
let gm = (i(voutp) - i(voutn)) / 2 / v(in)
let pin = -i(vpin) / v(in)
let gm_re = real(gm)
let gm_im = imag(gm)
let pin_re = real(pin)
let pin_im = imag(pin)
wrdata core_gm.txt gm_re gm_im pin_re pin_im

* output admittance per side, outputs driven differentially
alterparam acin = 0
alterparam acout = 1
reset
ac dec 10 100k 300meg
let side = -(i(voutp) - i(voutn)) / (v(outp) - v(outn))
let side_re = real(side)
let side_im = imag(side)
wrdata core_output.txt side_re side_im

* short-circuit noise current, referred to the pin by the transconductance
alterparam acin = 1
alterparam acout = 0
reset
noise v(sense_p, sense_n) vpin dec 20 100k 100meg
setplot previous
let referred = inoise_spectrum
wrdata core_noise.txt referred

* low range: the bias cell lowers vcm, and the outputs follow it
* The core's output conductance rises by about a fifth at that level, which is
* worth 0.15 dB of low-range gain, so gm and the output are run again there.
alterparam lowsel = 1
reset
op
echo "vcm_low = $&v(vcm)"
ac dec 10 100 300meg
let hz = real(frequency)
let gm = (i(voutp) - i(voutn)) / 2 / v(in)
let gm_re = real(gm)
let gm_im = imag(gm)
wrdata core_gm_low.txt gm_re gm_im

alterparam acin = 0
alterparam acout = 1
reset
ac dec 10 100k 300meg
let side = -(i(voutp) - i(voutn)) / (v(outp) - v(outn))
let side_re = real(side)
let side_im = imag(side)
wrdata core_output_low.txt side_re side_im
.endc
.end
