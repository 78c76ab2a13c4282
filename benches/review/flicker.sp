* GURNA review bench, noise of one pair device and the follower
* ==============================================================================
* flicker.sp   gate-referred noise of single devices at their bias
* ==============================================================================


* ------------------------------------------------------------------------------
* Devices at their bias
* ------------------------------------------------------------------------------
* Each device carries its channel current at the stack's VDS. A diode copy
* finds the gate voltage, which then drives the device from a plain source so
* that only the device itself is noisy.

xpair_copy   pg pg 0 0    sky130_fd_pr__nfet_01v8  W=84 L=1.45 nf=6 ad=4.06 as=5.08 pd=33.82 ps=42.28
ipair_copy   0 pg 125u
xpair        pd gpair 0 0 sky130_fd_pr__nfet_01v8  W=84 L=1.45 nf=6 ad=4.06 as=5.08 pd=33.82 ps=42.28
vgpair       gpair 0 dc 0.7 ac 1
vdpair       pd 0 0.3
hpair        pair_out 0 vdpair 1

xfollower_copy  fg fg 0 0    sky130_fd_pr__nfet_01v8  W=200 L=1 nf=20 ad=2.9 as=3.19 pd=60.8 ps=66.89
ifollower_copy  0 fg 240u
xfollower       fd gfollower 0 0 sky130_fd_pr__nfet_01v8  W=200 L=1 nf=20 ad=2.9 as=3.19 pd=60.8 ps=66.89
vgfollower      gfollower 0 dc 0.7 ac 1
vdfollower      fd 0 0.16
hfollower       follower_out 0 vdfollower 1

.control
op
let pair_gate = v(pg)
let follower_gate = v(fg)
alter vgpair dc = pair_gate
alter vgfollower dc = follower_gate
set sqrnoise

* pair device
noise v(pair_out) vgpair lin 91 1meg 10meg 1
setplot noise2
let flicker = onoise_total.m.xpair.msky130_fd_pr__nfet_01v8.1overf / onoise_total
let pair_nv = sqrt(inoise_total / 9meg) * 1e9
let pair_flicker_nv = sqrt(flicker * inoise_total / 9meg) * 1e9
echo "pair_nv = $&pair_nv"
echo "pair_flicker_nv = $&pair_flicker_nv"

* follower
noise v(follower_out) vgfollower lin 91 1meg 10meg 1
setplot noise4
let flicker = onoise_total.m.xfollower.msky130_fd_pr__nfet_01v8.1overf / onoise_total
let follower_nv = sqrt(inoise_total / 9meg) * 1e9
let follower_flicker_nv = sqrt(flicker * inoise_total / 9meg) * 1e9
echo "follower_nv = $&follower_nv"
echo "follower_flicker_nv = $&follower_flicker_nv"
.endc
.end
