* GURNA noise testbench, input noise of the LNA in the high range
* ==============================================================================
* noise.sp   input-referred noise averaged over 1 to 10 MHz
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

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

vrange    range_drive 0 0
rrange    range_drive low_range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

.control
* output density over the band, then the gain from the pin on the same grid
noise v(outp,outn) vecho lin 91 1meg 10meg
setplot noise1
let density = onoise_spectrum
ac lin 91 1meg 10meg
let gain = mag(v(outp,outn)/v(in))
let referred = noise1.density / gain
let average = sqrt(mean(referred * referred)) * 1e9
echo "avg_nv = $&average"
.endc
.end
