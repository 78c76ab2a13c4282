* GURNA ac testbench, gain and bandwidth in both ranges
* ==============================================================================
* ac.sp   gain and bandwidth from the pin, samplers tracking
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

.param lowsel=0

* ------------------------------------------------------------------------------
* Channel and its surroundings
* ------------------------------------------------------------------------------

xdut      vdd 0 in outp outn low_range blank ibias  gurna_lna
vdd       vdd 0 {vdd}
xref      vdd 0 ibias                         bench_reference
xelement  in 0 drive                          bench_transducer
vecho     drive 0 dc 0 ac 1

* samplers held tracking, clock driver on its own supply
xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 {vdd}

* range pin from a CMOS driver of 1 kOhm
vrange    range_drive 0 {lowsel*vdd}
rrange    range_drive low_range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

.control
* high range
ac dec 40 100k 300meg
let gain = vdb(outp,outn) - vdb(in)
meas ac gain5 find gain at=5meg
meas ac peak max gain
let edge = peak - 3
meas ac bw when gain=edge fall=last
let bw_mhz = bw/1e6
echo "gain_high_db = $&gain5"
echo "bw_high_mhz = $&bw_mhz"

* low range
alterparam lowsel=1
reset
ac dec 40 100k 300meg
let gain = vdb(outp,outn) - vdb(in)
meas ac gain5 find gain at=5meg
meas ac peak max gain
let edge = peak - 3
meas ac bw when gain=edge fall=last
let bw_mhz = bw/1e6
echo "gain_low_db = $&gain5"
echo "bw_low_mhz = $&bw_mhz"
.endc
.end
