* GURNA startup testbench, settling after a supply ramp
* ==============================================================================
* startup.sp   supply ramps with blank low and with blank high
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

* ------------------------------------------------------------------------------
* Channel and its surroundings, all supplies ramped together
* ------------------------------------------------------------------------------
* The supplies carry their final level as DC, so op gives the operating point,
* while the transient starts from zero on every node.

xdut      vdd 0 in outp outn low_range blank ibias  gurna_lna
vdd       vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xref      vdd 0 ibias                         bench_reference
xelement  in 0 drive                          bench_transducer
vecho     drive 0 0

xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 dc {vdd} pwl(0 0 1u {vdd})
vclock_in  clock_in 0 dc {vdd} pwl(0 0 1u {vdd})

vrange    range_drive 0 0
rrange    range_drive low_range 1k
* blank stays low in the first run. In the second it rises with the supply and
* falls 10 us after the ramp.
.param blank_high=0
vblank    blank_drive 0 dc 0 pwl(0 0 1u {vdd*blank_high} 11u {vdd*blank_high} 11.001u 0)
rblank    blank_drive blank 1k

.control
op
let final_p = v(outp)
let final_n = v(outn)
let final_diff = v(outp) - v(outn)
set final_p = $&final_p
set final_n = $&final_n
set final_diff = $&final_diff

* ramp with blank low
save outp outn xdut.xchannel.vcm
tran 20n 200u 0 50n uic
let error_p = abs(v(outp) - $final_p)
let error_n = abs(v(outn) - $final_n)
let error = error_p + (error_n - error_p) * (error_n gt error_p)

* last fall through 10 mV
* Outputs that never come within 10 mV read 1000 us, past the 200 us record,
* so a latched loop prints a failing figure rather than a failed meas.
let count = length(error)
let index = vector(count)
let last = vecmax(index*(error gt 0.01))
let settle_us = 1000
if error[count - 1] le 0.01
  let after = last + 1
  let fraction = (error[last] - 0.01)/(error[last] - error[after])
  let settle_us = (time[last] + (time[after] - time[last])*fraction) * 1e6
end
echo "settle_us = $&settle_us"

* settled level against vcm
* A loop that settles to a latched state passes the settling figure, so the
* output common mode is held to the replica vcm at the end of the record.
let cm_end = (v(outp)[count - 1] + v(outn)[count - 1]) / 2
let cm_error_mv = abs(cm_end - v(xdut.xchannel.vcm)[count - 1]) * 1e3
echo "cm_error_mv = $&cm_error_mv"

* ramp with blank high
* From blank's fall on, the common mode must lie within 50 mV of vcm and the
* differential output within 1 mV of the operating point's. A run still out
* at the end of its record reads 1000 us, as above.
alterparam blank_high=1
reset
save outp outn xdut.xchannel.vcm
tran 20n 131u 0 50n uic
let fall = 11u
let cm_off = abs((v(outp) + v(outn))/2 - v(xdut.xchannel.vcm)) gt 0.05
let diff_off = abs(v(outp) - v(outn) - $final_diff) gt 0.001
let off = (cm_off + diff_off) * (time ge fall)
let count = length(off)
let index = vector(count)
let last = vecmax(index*off)
let blank_start_us = 0
if vecmax(off) gt 0
  let blank_start_us = (time[last + 1] - fall) * 1e6
end
if off[count - 1] gt 0
  let blank_start_us = 1000
end
echo "blank_start_us = $&blank_start_us"
.endc
.end
