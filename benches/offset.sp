* GURNA offset testbench, offset referred to the pair's gates
* ==============================================================================
* offset.sp   output offset over the gain from the pair's gates
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

* ------------------------------------------------------------------------------
* Channel and its surroundings
* ------------------------------------------------------------------------------

xdut      vdd 0 in outp outn low_range blank ibias  gurna_lna
vdd       vdd 0 {vdd}
xref      vdd 0 ibias                         bench_reference
xelement  in 0 drive                          bench_transducer
vecho     drive 0 dc 0 ac 1

xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 {vdd}

vrange    range_drive 0 0
rrange    range_drive low_range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

.control
* The gates are AC-coupled, so the gain from them is taken at 1 MHz, above the
* coupling corner and below the output pole.
ac lin 1 1meg 1meg
let gates = v(xdut.xchannel.xcore.g1) - v(xdut.xchannel.xcore.g2)
let gain = real(v(outp,outn) / gates)
op
let offset = 1000 * (v(outp) - v(outn)) / ac1.gain
echo "gate_mv = $&offset"
.endc
.end
