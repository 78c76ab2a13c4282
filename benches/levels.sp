* GURNA levels bench, thresholds, node levels and margins
* ==============================================================================
* levels.sp   design bench run by gurna.levels at every corner
* ==============================================================================

.include spice/gurna_lna.spice
.include benches/parts.spice

.param lowsel=0 amplitude=0.1

* ------------------------------------------------------------------------------
* Threshold devices, W/L = 10/1 um at VDS = 0.1 V
* ------------------------------------------------------------------------------
* The follower's deep n-well puts its body on its source, which the model sees
* as VSB = 0, so it shares the first device's figure.

xvt_n0   tn_d tn_g 0     0  sky130_fd_pr__nfet_01v8      W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvt_n6   tn_d tn_g6 tn_s6 0 sky130_fd_pr__nfet_01v8      W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvt_n8   tn_d tn_g8 tn_s8 0 sky130_fd_pr__nfet_01v8      W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvt_p    tp_d tp_g vdd vdd  sky130_fd_pr__pfet_01v8      W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvt_pl   tp_d tp_g vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vtn_d    tn_d 0 0.1
vtn_g    tn_g 0 0.7
vtn_s6   tn_s6 0 0.6
vtn_g6   tn_g6 0 1.3
vtn_s8   tn_s8 0 0.8
vtn_g8   tn_g8 0 1.5
vtp_d    tp_d vdd -0.1
vtp_g    tp_g vdd -1.1

* resistance of each kind of bias resistor, 1 V across
xrb      rb_a 0 0  sky130_fd_pr__res_high_po  W=0.35 L=1195
xrv      rv_a 0 0  sky130_fd_pr__res_high_po  W=0.35 L=1990
vrb      rb_a 0 1
vrv      rv_a 0 1

* ------------------------------------------------------------------------------
* Channel and its surroundings
* ------------------------------------------------------------------------------

xdut      vdd 0 in outp outn low_range blank ibias  gurna_lna
vdd       vdd 0 {vdd}
xref      vdd 0 ibias                         bench_reference
xelement  in 0 drive                          bench_transducer
vecho     drive 0 dc 0 ac 1 sin(0 {amplitude} 5meg)

xsamplers  vdd_clock 0 outp outn clock_in      bench_samplers
vclock     vdd_clock 0 {vdd}
vclock_in  clock_in 0 {vdd}

vrange    range_drive 0 {lowsel*vdd}
rrange    range_drive low_range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k


.save all
.save @m.xdut.xchannel.xcore.xmk.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xchannel.xcore.xmk.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xchannel.xcore.xmf.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xchannel.xcore.xmf.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xchannel.xcore.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xchannel.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xchannel.xcore.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xchannel.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]

.control
* thresholds
op
echo "vth_nfet_vsb0 = $&@m.xvt_n0.msky130_fd_pr__nfet_01v8[vth]"
echo "vth_nfet_vsb06 = $&@m.xvt_n6.msky130_fd_pr__nfet_01v8[vth]"
echo "vth_nfet_vsb08 = $&@m.xvt_n8.msky130_fd_pr__nfet_01v8[vth]"
echo "vth_nfet_dnw = $&@m.xvt_n0.msky130_fd_pr__nfet_01v8[vth]"
let vtp = abs(@m.xvt_p.msky130_fd_pr__pfet_01v8[vth])
let vtpl = abs(@m.xvt_pl.msky130_fd_pr__pfet_01v8_lvt[vth])
echo "vth_pfet = $&vtp"
echo "vth_pfet_lvt = $&vtpl"
let r_bias = 1 / abs(i(vrb)) / 1e6
let r_reference = 1 / abs(i(vrv)) / 1e6
echo "r_bias_mohm = $&r_bias"
echo "r_reference_mohm = $&r_reference"

* node levels
echo "v_in = $&v(in)"
echo "v_source = $&v(xdut.xchannel.xcore.source)"
echo "v_junction = $&v(xdut.xchannel.junction)"
echo "v_g1 = $&v(xdut.xchannel.xcore.g1)"
echo "v_g2 = $&v(xdut.xchannel.xcore.g2)"
echo "v_outp = $&v(outp)"
echo "v_outn = $&v(outn)"
echo "v_vload = $&v(xdut.vload)"
echo "v_vcm = $&v(xdut.xchannel.vcm)"
echo "v_vsink = $&v(xdut.xchannel.xcore.vsink)"
echo "v_ibias = $&v(ibias)"
let supply = -i(vdd) * 1e6
echo "i_supply_ua = $&supply"
let i_core = @m.xdut.xchannel.xcore.xmk.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "i_core_ua = $&i_core"

* saturation voltages of the stack
echo "vdsat_mk = $&@m.xdut.xchannel.xcore.xmk.msky130_fd_pr__nfet_01v8[vdsat]"
echo "vdsat_mf = $&@m.xdut.xchannel.xcore.xmf.msky130_fd_pr__nfet_01v8[vdsat]"
echo "vdsat_m1 = $&@m.xdut.xchannel.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]"
let vdsat_m5 = abs(@m.xdut.xchannel.xcore.xm5.msky130_fd_pr__pfet_01v8[vdsat])
echo "vdsat_m5 = $&vdsat_m5"

* bias devices: overdrive
let ov_mb0 = @m.xdut.xchannel.xbias.xmb0.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xchannel.xbias.xmb0.msky130_fd_pr__nfet_01v8[vth]
let ov_mp0 = abs(@m.xdut.xchannel.xbias.xmp0.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xdut.xchannel.xbias.xmp0.msky130_fd_pr__pfet_01v8[vth])
let ov_mfr = @m.xdut.xchannel.xbias.xmfr.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xchannel.xbias.xmfr.msky130_fd_pr__nfet_01v8[vth]
let ov_mar = @m.xdut.xchannel.xbias.xmar.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xchannel.xbias.xmar.msky130_fd_pr__nfet_01v8[vth]
* MKR is three branches of three in series; its overdrive is read at the
* bottom of one branch, whose source is on vss
let ov_mkr = @m.xdut.xchannel.xcore.xmkra3.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xchannel.xcore.xmkra3.msky130_fd_pr__nfet_01v8[vth]
echo "ov_mb0 = $&ov_mb0"
echo "ov_mp0 = $&ov_mp0"
echo "ov_mfr = $&ov_mfr"
echo "ov_mar = $&ov_mar"
echo "ov_mkr = $&ov_mkr"

* CMFB amplifier: tail and input margins
let m_tail = abs(@m.xdut.xchannel.xcmfb.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xchannel.xcmfb.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let m_in1 = abs(@m.xdut.xchannel.xcmfb.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xchannel.xcmfb.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_in2 = abs(@m.xdut.xchannel.xcmfb.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xchannel.xcmfb.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_out = @m.xdut.xchannel.xcmfb.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchannel.xcmfb.xm4.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_ota_tail = $&m_tail"
echo "margin_ota_input_sense = $&m_in1"
echo "margin_ota_input_reference = $&m_in2"
echo "margin_ota_output = $&m_out"

* stack margins at both signal peaks, full input in each range
foreach selection 0 1
  if $selection eq 1
    alterparam lowsel=1
  end
  reset
  ac lin 1 5meg 5meg
  if $selection eq 1
    let drive = 0.05 / mag(v(in))
  else
    let drive = 0.03 / mag(v(in))
  end
  alterparam amplitude = $&drive
  reset
  tran 0.5n 3u 2u
  let margin_mk = @m.xdut.xchannel.xcore.xmk.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchannel.xcore.xmk.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_mf = @m.xdut.xchannel.xcore.xmf.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchannel.xcore.xmf.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_m1 = @m.xdut.xchannel.xcore.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchannel.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_m2 = @m.xdut.xchannel.xcore.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xchannel.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  let least_mk = vecmin(margin_mk)
  let least_mf = vecmin(margin_mf)
  let least_m1 = vecmin(margin_m1)
  let least_m2 = vecmin(margin_m2)
  let peak_out = vecmax(v(outp))
  if $selection eq 1
    set range = low
  else
    set range = high
  end
  echo "peak_margin_mk_{$range} = $&least_mk"
  echo "peak_margin_mf_{$range} = $&least_mf"
  echo "peak_margin_m1_{$range} = $&least_m1"
  echo "peak_margin_m2_{$range} = $&least_m2"
  echo "peak_output_{$range} = $&peak_out"
end
.endc
.end
