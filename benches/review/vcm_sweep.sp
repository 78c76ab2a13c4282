* GURNA review bench, common-mode loop over the vcm window
* ==============================================================================
* vcm_sweep.sp   loop gain and phase margin as vcm moves, high range
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

* ------------------------------------------------------------------------------
* Channel with its common-mode loop opened at vload, samplers tracking
* ------------------------------------------------------------------------------
* vcm is moved by scaling the level resistor R3 of the bias cell.

xdut      vdd 0 in outp outn low_range blank ibias vload_ota vload_core  gurna_lna_open
vprobe    vload_core vload_ota dc 0 ac 0
iprobe    0 vload_core dc 0 ac 0

vdd       vdd 0 {vdd}
xref      vdd 0 ibias                         bench_reference
xelement  in 0 drive                          bench_transducer
vecho     drive 0 0

xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 {vdd}

vrange    range_drive 0 0
rrange    range_drive low_range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

.control
op
let nominal = @r.xdut.xbias.xr3.rbody[resistance]
set nominal = $&nominal
foreach scale 85 90 95 100 105 110 115
  let value = $nominal * $scale / 100
  alter @r.xdut.xbias.xr3.rbody[resistance] = value
  op
  let common = v(xdut.vcm)
  set common = $&common
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 1k 2g
  let vdrive = v(vload_core)
  let vreturn = v(vload_ota)
  set injected = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1k 2g
  let current = i(vprobe)
  let tv = -{$injected}.vreturn/{$injected}.vdrive
  let ti = current/(1 - current)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let low_db = loop_db[0]
  meas ac crossing when loop_db=0
  meas ac phase find loop_phase at=crossing
  let margin = 180 + phase
  echo "vcm_$scale = $common"
  echo "loop_db_$scale = $&low_db"
  echo "margin_deg_$scale = $&margin"
end
.endc
.end
