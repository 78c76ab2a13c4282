* GURNA review bench, output noise by device
* ==============================================================================
* noise_split.sp   integrated output noise of every device, 1 to 10 MHz
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

* ------------------------------------------------------------------------------
* Channel as in the noise testbench
* ------------------------------------------------------------------------------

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
* Powers in V^2 over the band; every device's share is printed by name.
set sqrnoise
noise v(outp,outn) vecho lin 91 1meg 10meg 1
setplot noise2
print all
.endc
.end
