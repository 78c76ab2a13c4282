* GURNA core testbench, stack transconductance
* ==============================================================================
* core.sp   short-circuit transconductance of the current-reuse stack
* ==============================================================================

.include build/xschem/gurna_bias.spice
.include benches/parts.spice

* ------------------------------------------------------------------------------
* Core and its bias
* ------------------------------------------------------------------------------

xdut      vdd 0 in outp outn vload inb vgate vsinkb junction 0  gurna_core
vdd       vdd 0 {vdd}
xbias     vdd 0 ibias inb vgate vsinkb vcm itail 0           gurna_bias
xref      vdd 0 ibias                                       bench_reference
xelement  in 0 drive                                        bench_transducer
vecho     drive 0 dc 0 ac 1

* CMFB tail diode, which the bias cell's tail mirror pulls on
xtail     itail itail vdd vdd  sky130_fd_pr__pfet_01v8  W=20 L=1 nf=2
+         ad=2.9  as=5.8  pd=20.58  ps=41.16  nrd=0.0145  nrs=0.0145  sa=0 sb=0 sd=0

* ------------------------------------------------------------------------------
* Outputs held at the output common mode
* ------------------------------------------------------------------------------
* The load gates sit 1.25 V below the supply, close to the level the CMFB sets
* at each corner. Any difference between load and pair current flows into the
* two output sources, which leaves the short-circuit figure unchanged.

ecm       cm 0 vcm 0 1
voutp     outp cm dc 0
voutn     outn cm dc 0
vload     vload 0 {vdd - 1.25}

.control
save in voutp#branch voutn#branch
ac dec 20 1meg 10meg
let gm = 1000 * mag((i(voutp) - i(voutn)) / 2 / v(in))
meas ac gm5 find gm at=5meg
echo "gm_ms = $&gm5"
.endc
.end
