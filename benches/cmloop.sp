* GURNA cmloop testbench, common-mode loop phase margin
* ==============================================================================
* cmloop.sp   Tian probe between the CMFB output and the load gates
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

.param lowsel=0 tracking=1

* ------------------------------------------------------------------------------
* Channel with its common-mode loop opened at vload
* ------------------------------------------------------------------------------
* vprobe runs from the driving side (the CMFB output) to the driven side (the
* load gates and the Miller capacitor), and iprobe injects into the driven side.

xdut      vdd 0 in outp outn low_range blank ibias vload_ota vload_core  gurna_lna_open
vprobe    vload_core vload_ota dc 0 ac 0
iprobe    0 vload_core dc 0 ac 0

vdd       vdd 0 {vdd}
xref      vdd 0 ibias                         bench_reference
xelement  in 0 drive                          bench_transducer
vecho     drive 0 0

* samplers held tracking or holding
xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 {tracking*vdd}

vrange    range_drive 0 {lowsel*vdd}
rrange    range_drive low_range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

.control
* Each state takes a voltage and a current injection. The loop gain is
* T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(driving)/v(driven) from the
* first and Ti = i/(1 - i) from the second. Each range prints the worse of
* the samplers tracking and holding, and each state's loop gain is written
* to loop_RANGE_STATE.txt.
set wr_singlescale
set wr_vecnames
foreach selection 0 1
  if $selection eq 0
    set range = high
  else
    set range = low
  end
  foreach tracking 1 0
    if $tracking eq 1
      set state = track
    else
      set state = hold
    end
    alterparam lowsel = $selection
    alterparam tracking = $tracking
    reset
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
    wrdata loop_{$range}_{$state}.txt loop_db loop_phase

    * first point at or below 0 dB
    let count = length(loop_db)
    let index = vector(count)
    let first = vecmin(index + count*(loop_db gt 0))

    * margin at the crossing, interpolated as meas does
    * The dominant pole lies below 1 kHz, so at 1 kHz a correct loop reads
    * about -76 degrees at tt and an inverted one about +104. An inverted
    * loop, or a latched one with no gain left, reads a margin of 0 rather
    * than a failed meas.
    let margin = 0
    let start = loop_phase[0]
    if start gt -135 and start lt 45 and first gt 0 and first lt count
      let before = first - 1
      let fraction = loop_db[before]/(loop_db[before] - loop_db[first])
      let phase = loop_phase[before] + (loop_phase[first] - loop_phase[before])*fraction
      let margin = 180 + phase
    end

    if $tracking eq 1
      set worse = $&margin
    else
      let worse = $worse
      if margin < worse
        let worse = margin
      end
      echo "pm_{$range}_deg = $&worse"
    end
  end
end
.endc
.end
