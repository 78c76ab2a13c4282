v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
gurna_core.sch   GURNA current-reuse stack and gate networks
==========================================================} -900 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -840 -760 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -840 -720 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -840 -680 0 0 {name=p3 lab=in}
C {devices/opin.sym} -840 -640 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -840 -600 0 0 {name=p5 lab=outn}
C {devices/ipin.sym} -840 -560 0 0 {name=p6 lab=vload}
C {devices/ipin.sym} -840 -520 0 0 {name=p7 lab=inb}
C {devices/ipin.sym} -840 -480 0 0 {name=p8 lab=vgate}
C {devices/ipin.sym} -840 -440 0 0 {name=p9 lab=vsinkb}
C {devices/opin.sym} -840 -400 0 0 {name=p10 lab=junction}

T {Loads} 0 -900 0 0 0.35 0.35 {}
L 4 0 -870 700 -870 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -780 0 0 {name=M5 L=1 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -810 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -780 0 0 {name=l2 lab=vload}
C {devices/lab_pin.sym} 120 -750 0 1 {name=l3 lab=outn}
C {devices/lab_pin.sym} 120 -780 0 1 {name=l4 lab=vdd}
T {Vov 0.22 V, vload stays above 0.3 V at slow_cold} 60 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -780 0 0 {name=M6 L=1 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -810 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 480 -780 0 0 {name=l6 lab=vload}
C {devices/lab_pin.sym} 520 -750 0 1 {name=l7 lab=outp}
C {devices/lab_pin.sym} 520 -780 0 1 {name=l8 lab=vdd}
T {matches M5} 460 -720 0 0 0.2 0.2 {}

T {Pair} 0 -660 0 0 0.35 0.35 {}
L 4 0 -630 700 -630 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -540 0 0 {name=M1 L=1.45 W=84 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l9 lab=outn}
C {devices/lab_pin.sym} 80 -540 0 0 {name=l10 lab=g1}
C {devices/lab_pin.sym} 120 -510 0 1 {name=l11 lab=junction}
C {devices/lab_pin.sym} 120 -540 0 1 {name=l12 lab=vss}
T {122 um2 for flicker and 0.3 mV sigma, Vdsat 0.13 V} 60 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -540 0 0 {name=M2 L=1.45 W=84 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 480 -540 0 0 {name=l14 lab=g2}
C {devices/lab_pin.sym} 520 -510 0 1 {name=l15 lab=junction}
C {devices/lab_pin.sym} 520 -540 0 1 {name=l16 lab=vss}
T {matches M1} 460 -480 0 0 0.2 0.2 {}

T {Follower and sink} 0 -420 0 0 0.35 0.35 {}
L 4 0 -390 700 -390 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MF L=1 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l17 lab=junction}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l19 lab=source}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l20 lab=source}
T {deep n-well, body on source, 200 um2 for flicker} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -140 0 0 {name=MK L=2 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l23 lab=source}
C {devices/lab_pin.sym} 80 -140 0 0 {name=l24 lab=vsink}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l26 lab=vss}
T {240 uA, Vdsat 0.14 V, L = 2 um for ro} 60 -80 0 0 0.2 0.2 {}

T {Coupling and gate networks} 900 -900 0 0 0.35 0.35 {}
L 4 900 -870 1700 -870 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -780 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -810 0 1 {name=l27 lab=g1}
C {devices/lab_pin.sym} 960 -750 0 1 {name=l28 lab=source}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -780 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -810 0 1 {name=l29 lab=g1}
C {devices/lab_pin.sym} 1060 -750 0 1 {name=l30 lab=source}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -780 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -810 0 1 {name=l31 lab=g1}
C {devices/lab_pin.sym} 1160 -750 0 1 {name=l32 lab=source}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -780 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -810 0 1 {name=l33 lab=g1}
C {devices/lab_pin.sym} 1260 -750 0 1 {name=l34 lab=source}
T {Cc 7.3 pF, ten times the gate load of M1} 940 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -600 0 0 {name=MC2 L=10 W=90 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -630 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 940 -600 0 0 {name=l36 lab=g2}
C {devices/lab_pin.sym} 980 -570 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 980 -600 0 1 {name=l38 lab=vss}
T {7.3 pF of gate, about Cc, so g1 and g2 settle together} 940 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 -420 0 0 {name=R1 W=0.35 L=1195 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -450 0 1 {name=l43 lab=vgate}
C {devices/lab_pin.sym} 960 -390 0 1 {name=l44 lab=g1}
C {devices/lab_pin.sym} 940 -420 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 -420 0 0 {name=R2 W=0.35 L=1195 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 -450 0 1 {name=l46 lab=vgate}
C {devices/lab_pin.sym} 1160 -390 0 1 {name=l47 lab=g2}
C {devices/lab_pin.sym} 1140 -420 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 -420 0 0 {name=R3 W=0.35 L=1195 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 -450 0 1 {name=l49 lab=inb}
C {devices/lab_pin.sym} 1360 -390 0 1 {name=l50 lab=in}
C {devices/lab_pin.sym} 1340 -420 0 0 {name=l51 lab=vss}
T {1.2 MOhm, linear, so the swing on g1 and in rectifies nothing} 940 -350 0 0 0.2 0.2 {}

T {Sink bias filter} 900 -260 0 0 0.35 0.35 {}
L 4 900 -230 1700 -230 {}
C {sky130_fd_pr/res_high_po.sym} 960 -140 0 0 {name=R4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -170 0 1 {name=l52 lab=vsinkb}
C {devices/lab_pin.sym} 960 -110 0 1 {name=l53 lab=vsink}
C {devices/lab_pin.sym} 940 -140 0 0 {name=l54 lab=vss}
T {300 kOhm with MC1 filters the replica, settles in start-up} 940 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -140 0 0 {name=MC1 L=8 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1580 -140 0 0 {name=l64 lab=vsink}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1620 -140 0 1 {name=l66 lab=vss}
T {about 27 pF under the MIMs, holds vsink against the Cgd of MK} 1560 -70 0 0 0.2 0.2 {}
