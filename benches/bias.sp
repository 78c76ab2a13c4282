* GURNA bias testbench, sink replica current against the reference
* ==============================================================================
* bias.sp   share of the reference current that reaches the sink replica
* ==============================================================================

.include benches/parts.spice

* ------------------------------------------------------------------------------
* Bias cell and its reference
* ------------------------------------------------------------------------------

xdut      vdd 0 ibias inb vgate vsinkb vcm itail 0  gurna_bias
vdd       vdd 0 {vdd}
xref      vdd 0 reference                         bench_reference
vreference reference ibias 0

* ------------------------------------------------------------------------------
* Loads as the channel gives them
* ------------------------------------------------------------------------------
* The sink replica and the CMFB tail diode are copies of the core's MKR and
* the CMFB's M6. Each voltage output reaches only the ends of megohm gate
* resistors, so it sees their poly capacitance and its route: one 1.2 MOhm
* network on inb, two on vgate and the CMFB's 2 MOhm reference on vcm.

vsink     vsinkb sink 0
xreplica  sink sink 0 0  sky130_fd_pr__nfet_01v8  W=4.3 L=2 nf=1
+         ad=1.247  as=1.247  pd=9.18  ps=9.18  nrd=0.0674  nrs=0.0674  sa=0 sb=0 sd=0
xtail     itail itail vdd vdd  sky130_fd_pr__pfet_01v8  W=20 L=1 nf=2
+         ad=2.9  as=5.8  pd=20.58  ps=41.16  nrd=0.0145  nrs=0.0145  sa=0 sb=0 sd=0

xload_inb    inb    0  sky130_fd_pr__cap_mim_m3_1  W=4.2 L=4.2
xload_vgate  vgate  0  sky130_fd_pr__cap_mim_m3_1  W=5.2 L=5.2
xload_vcm    vcm    0  sky130_fd_pr__cap_mim_m3_1  W=5.0 L=5.0

.control
save vreference#branch vsink#branch
op
let sink_ratio = i(vsink) / i(vreference)
echo "sink_ratio = $&sink_ratio"
.endc
.end
