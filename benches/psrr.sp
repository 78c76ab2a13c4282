* GURNA psrr testbench, supply rejection in both ranges
* ==============================================================================
* psrr.sp   vdd to the differential output, samplers tracking
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

.param lowsel=0

* ------------------------------------------------------------------------------
* Channel and its surroundings
* ------------------------------------------------------------------------------
* The clock driver has its own supply, which stays quiet, so only the channel
* and its reference see the ripple on vdd.

xdut      vdd 0 in outp outn low_range blank ibias  gurna_lna
vdd       vdd 0 dc {vdd} ac 1
xref      vdd 0 ibias                         bench_reference
xelement  in 0 drive                          bench_transducer
vecho     drive 0 dc 0 ac 0

xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 {vdd}

vrange    range_drive 0 {lowsel*vdd}
rrange    range_drive low_range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

.control
* Each range takes one run with ripple on vdd and one with the echo source, on
* the same grid, so the rejection referred to the pin is the gain minus the
* supply's transfer.
set wr_singlescale
set wr_vecnames
option numdgt=7
save outp outn in vdd

foreach selection 0 1
  alterparam lowsel = $selection
  reset

  alter vdd acmag=1
  alter vecho acmag=0
  ac dec 20 100k 300meg
  let supply_db = vdb(outp,outn) - vdb(vdd)
  meas ac supply5 find supply_db at=5meg
  set ripple = $curplot

  alter vdd acmag=0
  alter vecho acmag=1
  ac dec 20 100k 300meg
  let gain_db = vdb(outp,outn) - vdb(in)
  meas ac gain5 find gain_db at=5meg
  let supply_db = {$ripple}.supply_db
  let referred_db = gain_db - supply_db
  let supply5 = {$ripple}.supply5
  let referred5 = gain5 - supply5

  if $selection eq 0
    echo "psrr_high_db = $&supply5"
    echo "gain_high_db = $&gain5"
    echo "psrr_high_input_db = $&referred5"
    set high_input = $&referred5
    wrdata psrr_high.txt supply_db gain_db referred_db
  else
    echo "psrr_low_db = $&supply5"
    echo "gain_low_db = $&gain5"
    echo "psrr_low_input_db = $&referred5"
    set low_input = $&referred5
    wrdata psrr_low.txt supply_db gain_db referred_db
  end
end

* lesser of the two ranges, referred to the pin
let high_input = $high_input
let low_input = $low_input
let referred_db = high_input + (low_input - high_input) * (low_input lt high_input)
echo "referred_db = $&referred_db"
.endc
.end
