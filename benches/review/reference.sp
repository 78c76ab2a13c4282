* GURNA review bench, gain with a constant reference current
* ==============================================================================
* reference.sp   5 MHz gain from the PTAT reference and from a fixed 10 uA
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

.param lowsel=0 fixed=0

* ------------------------------------------------------------------------------
* Channel as in the ac testbench, with either reference
* ------------------------------------------------------------------------------
* The PTAT reference runs into a probe, and bchosen passes either its current
* or, with fixed=1, 10 uA that holds at every corner.

xdut      vdd 0 in outp outn low_range blank ibias  gurna_lna
vdd       vdd 0 {vdd}
xref      vdd 0 ptat                          bench_reference
vptat     ptat 0 0
bchosen   vdd ibias i = (1 - {fixed}) * abs(i(vptat)) + {fixed} * 10u
xelement  in 0 drive                          bench_transducer
vecho     drive 0 dc 0 ac 1

xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 {vdd}

vrange    range_drive 0 {lowsel*vdd}
rrange    range_drive low_range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

.control
foreach source 0 1
  foreach selection 0 1
    alterparam fixed = $source
    alterparam lowsel = $selection
    reset
    ac lin 1 5meg 5meg
    let gain = vdb(outp,outn) - vdb(in)
    echo "gain_{$selection}_{$source}_db = $&gain"
  end
end
.endc
.end
