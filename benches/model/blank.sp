* GURNA model block run, gate hold of the core under blank
* ==============================================================================
* blank.sp   tone at the pin while blank ramps through its threshold
* ==============================================================================

.include benches/parts.spice

.param vpin=@vpin@ amplitude=0.01 frequency=@frequency@

* ------------------------------------------------------------------------------
* Core and its bias, outputs held at the output common mode
* ------------------------------------------------------------------------------
* The outputs are held as in core.sp, so the source currents give the
* transconductance at the tone. blank is ramped in a transient and never held
* in an operating point, because the gate resistors open under blank and the
* pair's gates then float on their charge.

xdut      vdd 0 in outp outn vload inb vgate vsinkb junction blank  gurna_core
xbias     vdd 0 ibias inb vgate vsinkb vcm itail 0                  gurna_bias
xref      vdd 0 ibias                                               bench_reference
vdd       vdd 0 {vdd}

* CMFB tail diode, which the bias cell's tail mirror pulls on
xtail     itail itail vdd vdd  sky130_fd_pr__pfet_01v8  W=20 L=1 nf=2
+         ad=2.9  as=5.8  pd=20.58  ps=41.16  nrd=0.0145  nrs=0.0145  sa=0 sb=0 sd=0

ecm       cm 0 vcm 0 1
voutp     outp cm 0
voutn     outn cm 0
vload     vload 0 {vdd - 1.25}

* ------------------------------------------------------------------------------
* Tone and blank
* ------------------------------------------------------------------------------
* blank steps to 35 % of the supply at @rise@ s and ramps to 65 % by @stop@ s,
* slowly against one period of the tone.

vpin      in 0 dc {vpin} sin({vpin} {amplitude} {frequency})
vblank    blank 0 pwl(0 0 @rise@ 0 {@rise@ + 1n} {0.35 * vdd} @stop@ {0.65 * vdd})

.control
set wr_singlescale
set wr_vecnames
option interp
save in blank voutp#branch voutn#branch
tran @step@ @stop@
let pin = v(in)
let level = v(blank)
let current = (i(voutp) - i(voutn)) / 2
wrdata core_blank.txt pin level current
.endc
.end
