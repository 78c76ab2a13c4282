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
C {devices/ipin.sym} -840 -360 0 0 {name=p11 lab=blank}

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
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MKRA1 L=2 W=4.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l501 lab=vsinkb}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l502 lab=vsinkb}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l503 lab=replica_a1}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l504 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=MKRA2 L=2 W=4.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l505 lab=replica_a1}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l506 lab=vsinkb}
C {devices/lab_pin.sym} 320 10 0 1 {name=l507 lab=replica_a2}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l508 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MKRA3 L=2 W=4.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l509 lab=replica_a2}
C {devices/lab_pin.sym} 280 100 0 0 {name=l510 lab=vsinkb}
C {devices/lab_pin.sym} 320 130 0 1 {name=l511 lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l512 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -140 0 0 {name=MKRB1 L=2 W=4.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -170 0 1 {name=l513 lab=vsinkb}
C {devices/lab_pin.sym} 430 -140 0 0 {name=l514 lab=vsinkb}
C {devices/lab_pin.sym} 470 -110 0 1 {name=l515 lab=replica_b1}
C {devices/lab_pin.sym} 470 -140 0 1 {name=l516 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 -20 0 0 {name=MKRB2 L=2 W=4.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -50 0 1 {name=l517 lab=replica_b1}
C {devices/lab_pin.sym} 430 -20 0 0 {name=l518 lab=vsinkb}
C {devices/lab_pin.sym} 470 10 0 1 {name=l519 lab=replica_b2}
C {devices/lab_pin.sym} 470 -20 0 1 {name=l520 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=MKRB3 L=2 W=4.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 70 0 1 {name=l521 lab=replica_b2}
C {devices/lab_pin.sym} 430 100 0 0 {name=l522 lab=vsinkb}
C {devices/lab_pin.sym} 470 130 0 1 {name=l523 lab=vss}
C {devices/lab_pin.sym} 470 100 0 1 {name=l524 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=MKRC1 L=2 W=4.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l525 lab=vsinkb}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l526 lab=vsinkb}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l527 lab=replica_c1}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l528 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=MKRC2 L=2 W=4.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l529 lab=replica_c1}
C {devices/lab_pin.sym} 580 -20 0 0 {name=l530 lab=vsinkb}
C {devices/lab_pin.sym} 620 10 0 1 {name=l531 lab=replica_c2}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l532 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MKRC3 L=2 W=4.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l533 lab=replica_c2}
C {devices/lab_pin.sym} 580 100 0 0 {name=l534 lab=vsinkb}
C {devices/lab_pin.sym} 620 130 0 1 {name=l535 lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l536 lab=vss}
T {sink replica, three branches of three 4.85/2 in series, 87 um2 for matching;
about 1/48 of the sink, which works at lower VDS; fed 5 uA by the bias cell} 260 160 0 0 0.2 0.2 {}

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
C {devices/lab_pin.sym} 960 -450 0 1 {name=l43 lab=vgate1}
C {devices/lab_pin.sym} 960 -390 0 1 {name=l44 lab=g1}
C {devices/lab_pin.sym} 940 -420 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 -420 0 0 {name=R2 W=0.35 L=1195 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 -450 0 1 {name=l46 lab=vgate2}
C {devices/lab_pin.sym} 1160 -390 0 1 {name=l47 lab=g2}
C {devices/lab_pin.sym} 1140 -420 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 -420 0 0 {name=R3 W=0.35 L=1195 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 -450 0 1 {name=l49 lab=inbias}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -140 0 0 {name=MC1 L=8 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1580 -140 0 0 {name=l64 lab=vsink}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1620 -140 0 1 {name=l66 lab=vss}
T {5 pF stays on vsink while blanked} 1560 -70 0 0 0.2 0.2 {}

T {Sink hold while blanked} 1800 -260 0 0 0.35 0.35 {}
L 4 1800 -230 3000 -230 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 -140 0 0 {name=MC3 L=8 W=320 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 -170 0 1 {name=l301 lab=sinkcap}
C {devices/lab_pin.sym} 1840 -140 0 0 {name=l302 lab=vsink}
C {devices/lab_pin.sym} 1880 -110 0 1 {name=l303 lab=sinkcap}
C {devices/lab_pin.sym} 1880 -140 0 1 {name=l304 lab=vss}
T {22 pF, its channel floats while blanked} 1820 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -140 0 0 {name=MS L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -170 0 1 {name=l305 lab=sinkcap}
C {devices/lab_pin.sym} 2040 -140 0 0 {name=l306 lab=blank_n}
C {devices/lab_pin.sym} 2080 -110 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 2080 -140 0 1 {name=l308 lab=vss}
T {ground side, so its gate puts no ripple on vsink} 2020 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -140 0 0 {name=MSD1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -170 0 1 {name=l309 lab=sinkcap}
C {devices/lab_pin.sym} 2240 -140 0 0 {name=l310 lab=blank_b}
C {devices/lab_pin.sym} 2280 -110 0 1 {name=l311 lab=sinkcap}
C {devices/lab_pin.sym} 2280 -140 0 1 {name=l312 lab=vss}
T {half of MS} 2220 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 60 0 0 {name=MK2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 30 0 1 {name=l317 lab=vsink}
C {devices/lab_pin.sym} 1840 60 0 0 {name=l318 lab=sink_hold}
C {devices/lab_pin.sym} 1880 90 0 1 {name=l319 lab=vsinkb}
C {devices/lab_pin.sym} 1880 60 0 1 {name=l320 lab=vss}
T {vsink on the replica, small for its charge} 1820 120 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2060 60 0 0 {name=MKD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 30 0 1 {name=l401 lab=vsink}
C {devices/lab_pin.sym} 2040 60 0 0 {name=l402 lab=blank_n}
C {devices/lab_pin.sym} 2080 90 0 1 {name=l403 lab=vsink}
C {devices/lab_pin.sym} 2080 60 0 1 {name=l404 lab=vss}
T {half of MK2} 2020 120 0 0 0.2 0.2 {}

T {Gate and pin switches} 1800 -900 0 0 0.35 0.35 {}
L 4 1800 -870 3000 -870 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -780 0 0 {name=MG L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 -810 0 1 {name=l125 lab=g2}
C {devices/lab_pin.sym} 1840 -780 0 0 {name=l126 lab=join_n}
C {devices/lab_pin.sym} 1880 -750 0 1 {name=l127 lab=g1}
C {devices/lab_pin.sym} 1880 -780 0 1 {name=l128 lab=vdd}
T {joins g1 and g2 while blanked and before the first fall of blank} 1820 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 -780 0 0 {name=MGD1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 -810 0 1 {name=l129 lab=g1}
C {devices/lab_pin.sym} 2040 -780 0 0 {name=l130 lab=blank_b}
C {devices/lab_pin.sym} 2080 -750 0 1 {name=l131 lab=g1}
C {devices/lab_pin.sym} 2080 -780 0 1 {name=l132 lab=vdd}
T {half of MG} 2020 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 -780 0 0 {name=MGD2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 -810 0 1 {name=l133 lab=g2}
C {devices/lab_pin.sym} 2240 -780 0 0 {name=l134 lab=blank_b}
C {devices/lab_pin.sym} 2280 -750 0 1 {name=l135 lab=g2}
C {devices/lab_pin.sym} 2280 -780 0 1 {name=l136 lab=vdd}
T {matches MGD1} 2220 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -600 0 0 {name=MI L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 -630 0 1 {name=l137 lab=inb}
C {devices/lab_pin.sym} 1840 -600 0 0 {name=l138 lab=blank_b}
C {devices/lab_pin.sym} 1880 -570 0 1 {name=l139 lab=inbias}
C {devices/lab_pin.sym} 1880 -600 0 1 {name=l140 lab=vdd}
T {opens R3, so the pin keeps its charge} 1820 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 -600 0 0 {name=MID L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 -630 0 1 {name=l141 lab=inbias}
C {devices/lab_pin.sym} 2040 -600 0 0 {name=l142 lab=blank_n}
C {devices/lab_pin.sym} 2080 -570 0 1 {name=l143 lab=inbias}
C {devices/lab_pin.sym} 2080 -600 0 1 {name=l144 lab=vdd}
T {half of MI} 2020 -540 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 -600 0 0 {name=MR1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 -630 0 1 {name=l201 lab=vgate}
C {devices/lab_pin.sym} 2240 -600 0 0 {name=l202 lab=blank_b}
C {devices/lab_pin.sym} 2280 -570 0 1 {name=l203 lab=vgate1}
C {devices/lab_pin.sym} 2280 -600 0 1 {name=l204 lab=vdd}
T {opens R1, so g1 and g2 keep their charge} 2220 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 -600 0 0 {name=MRD1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2480 -630 0 1 {name=l205 lab=vgate1}
C {devices/lab_pin.sym} 2440 -600 0 0 {name=l206 lab=blank_n}
C {devices/lab_pin.sym} 2480 -570 0 1 {name=l207 lab=vgate1}
C {devices/lab_pin.sym} 2480 -600 0 1 {name=l208 lab=vdd}
T {half of MR1} 2420 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 -600 0 0 {name=MR2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 -630 0 1 {name=l209 lab=vgate}
C {devices/lab_pin.sym} 2640 -600 0 0 {name=l210 lab=blank_b}
C {devices/lab_pin.sym} 2680 -570 0 1 {name=l211 lab=vgate2}
C {devices/lab_pin.sym} 2680 -600 0 1 {name=l212 lab=vdd}
T {matches MR1} 2620 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2860 -600 0 0 {name=MRD2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2880 -630 0 1 {name=l213 lab=vgate2}
C {devices/lab_pin.sym} 2840 -600 0 0 {name=l214 lab=blank_n}
C {devices/lab_pin.sym} 2880 -570 0 1 {name=l215 lab=vgate2}
C {devices/lab_pin.sym} 2880 -600 0 1 {name=l216 lab=vdd}
T {half of MR2} 2820 -540 0 0 0.2 0.2 {}

T {Blank buffer} 1800 -480 0 0 0.35 0.35 {}
L 4 1800 -450 3000 -450 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -360 0 0 {name=MB1N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -390 0 1 {name=l145 lab=blank_n}
C {devices/lab_pin.sym} 1840 -360 0 0 {name=l146 lab=blank}
C {devices/lab_pin.sym} 1880 -330 0 1 {name=l147 lab=blank_stack}
C {devices/lab_pin.sym} 1880 -360 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -360 0 0 {name=MB1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -390 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 2040 -360 0 0 {name=l150 lab=blank}
C {devices/lab_pin.sym} 2080 -330 0 1 {name=l151 lab=blank_n}
C {devices/lab_pin.sym} 2080 -360 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -360 0 0 {name=MB2N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -390 0 1 {name=l153 lab=blank_b}
C {devices/lab_pin.sym} 2240 -360 0 0 {name=l154 lab=blank_n}
C {devices/lab_pin.sym} 2280 -330 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2280 -360 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -360 0 0 {name=MB2P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -390 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2440 -360 0 0 {name=l158 lab=blank_n}
C {devices/lab_pin.sym} 2480 -330 0 1 {name=l159 lab=blank_b}
C {devices/lab_pin.sym} 2480 -360 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2660 -360 0 0 {name=MB1Q L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -390 0 1 {name=l537 lab=blank_stack}
C {devices/lab_pin.sym} 2640 -360 0 0 {name=l538 lab=received}
C {devices/lab_pin.sym} 2680 -330 0 1 {name=l539 lab=vss}
C {devices/lab_pin.sym} 2680 -360 0 1 {name=l540 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -360 0 0 {name=MB1PQ L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -390 0 1 {name=l541 lab=vdd}
C {devices/lab_pin.sym} 2840 -360 0 0 {name=l542 lab=received}
C {devices/lab_pin.sym} 2880 -330 0 1 {name=l543 lab=blank_n}
C {devices/lab_pin.sym} 2880 -360 0 1 {name=l544 lab=vdd}
T {MB1 and MB1Q, MB1P and MB1PQ: a NAND, so blank acts once received is set} 1820 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3260 60 0 0 {name=MB3N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 30 0 1 {name=l801 lab=sink_hold}
C {devices/lab_pin.sym} 3240 60 0 0 {name=l802 lab=join_n}
C {devices/lab_pin.sym} 3280 90 0 1 {name=l803 lab=vss}
C {devices/lab_pin.sym} 3280 60 0 1 {name=l804 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3660 60 0 0 {name=MB3P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3680 30 0 1 {name=l809 lab=vdd}
C {devices/lab_pin.sym} 3640 60 0 0 {name=l810 lab=join_n}
C {devices/lab_pin.sym} 3680 90 0 1 {name=l811 lab=sink_hold}
C {devices/lab_pin.sym} 3680 60 0 1 {name=l812 lab=vdd}
T {MB3: sink_hold is blank_b once received is set, and high before} 3220 110 0 0 0.2 0.2 {}

T {Deep n-well supply filter} 1800 200 0 0 0.35 0.35 {}
L 4 1800 230 2600 230 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 320 0 0 {name=MW L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 290 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1840 320 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1880 350 0 1 {name=l163 lab=well}
C {devices/lab_pin.sym} 1880 320 0 1 {name=l164 lab=vdd}
T {triode, 1.2 to 2.4 MOhm, the well draws leakage only} 1820 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 320 0 0 {name=MCW L=12 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 290 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 2040 320 0 0 {name=l166 lab=well}
C {devices/lab_pin.sym} 2080 350 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2080 320 0 1 {name=l168 lab=vss}
T {1 pF, corner 70 to 140 kHz} 2020 380 0 0 0.2 0.2 {}
T {the follower's deep n-well is tied to well in the layout} 1820 420 0 0 0.2 0.2 {}

T {Receive latch} 3200 -480 0 0 0.35 0.35 {}
L 4 3200 -450 4200 -450 {}
C {sky130_fd_pr/nfet_01v8.sym} 3260 -360 0 0 {name=ML1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 -390 0 1 {name=l545 lab=received_n}
C {devices/lab_pin.sym} 3240 -360 0 0 {name=l546 lab=received}
C {devices/lab_pin.sym} 3280 -330 0 1 {name=l547 lab=vss}
C {devices/lab_pin.sym} 3280 -360 0 1 {name=l548 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3460 -360 0 0 {name=ML1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 -390 0 1 {name=l549 lab=vdd}
C {devices/lab_pin.sym} 3440 -360 0 0 {name=l550 lab=received}
C {devices/lab_pin.sym} 3480 -330 0 1 {name=l551 lab=received_n}
C {devices/lab_pin.sym} 3480 -360 0 1 {name=l552 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3660 -360 0 0 {name=ML2N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3680 -390 0 1 {name=l553 lab=received}
C {devices/lab_pin.sym} 3640 -360 0 0 {name=l554 lab=received_n}
C {devices/lab_pin.sym} 3680 -330 0 1 {name=l555 lab=vss}
C {devices/lab_pin.sym} 3680 -360 0 1 {name=l556 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3860 -360 0 0 {name=ML2P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 -390 0 1 {name=l557 lab=vdd}
C {devices/lab_pin.sym} 3840 -360 0 0 {name=l558 lab=received_n}
C {devices/lab_pin.sym} 3880 -330 0 1 {name=l559 lab=received}
C {devices/lab_pin.sym} 3880 -360 0 1 {name=l560 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4060 -360 0 0 {name=MLS L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4080 -390 0 1 {name=l561 lab=vdd}
C {devices/lab_pin.sym} 4040 -360 0 0 {name=l562 lab=blank}
C {devices/lab_pin.sym} 4080 -330 0 1 {name=l563 lab=received}
C {devices/lab_pin.sym} 4080 -360 0 1 {name=l564 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3660 -200 0 0 {name=MJ1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3680 -230 0 1 {name=l701 lab=join_n}
C {devices/lab_pin.sym} 3640 -200 0 0 {name=l702 lab=blank}
C {devices/lab_pin.sym} 3680 -170 0 1 {name=l703 lab=vss}
C {devices/lab_pin.sym} 3680 -200 0 1 {name=l704 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3860 -200 0 0 {name=MJ2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 -230 0 1 {name=l705 lab=join_n}
C {devices/lab_pin.sym} 3840 -200 0 0 {name=l706 lab=received_n}
C {devices/lab_pin.sym} 3880 -170 0 1 {name=l707 lab=vss}
C {devices/lab_pin.sym} 3880 -200 0 1 {name=l708 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4060 -200 0 0 {name=MJ1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4080 -230 0 1 {name=l709 lab=vdd}
C {devices/lab_pin.sym} 4040 -200 0 0 {name=l710 lab=blank}
C {devices/lab_pin.sym} 4080 -170 0 1 {name=l711 lab=join_stack}
C {devices/lab_pin.sym} 4080 -200 0 1 {name=l712 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4260 -200 0 0 {name=MJ2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 -230 0 1 {name=l713 lab=join_stack}
C {devices/lab_pin.sym} 4240 -200 0 0 {name=l714 lab=received_n}
C {devices/lab_pin.sym} 4280 -170 0 1 {name=l715 lab=join_n}
C {devices/lab_pin.sym} 4280 -200 0 1 {name=l716 lab=vdd}
T {MJ: a NOR, join_n is low while blank is high or received is not yet set} 3620 -150 0 0 0.2 0.2 {}
T {Reset at power-up: ML1P outdrives ML2P, so received_n rises first. MLS sets it
whenever blank is low, so a channel powered up with blank high keeps its gate
networks on vgate until blank first falls.} 3220 -120 0 0 0.2 0.2 {}

T {Start-up holds} 3200 -900 0 0 0.35 0.35 {}
L 4 3200 -870 4200 -870 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 -780 0 0 {name=MH1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 -810 0 1 {name=l601 lab=vgate1}
C {devices/lab_pin.sym} 3240 -780 0 0 {name=l602 lab=received}
C {devices/lab_pin.sym} 3280 -750 0 1 {name=l603 lab=g1}
C {devices/lab_pin.sym} 3280 -780 0 1 {name=l604 lab=vgate1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3660 -780 0 0 {name=MHI L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3680 -810 0 1 {name=l609 lab=inb}
C {devices/lab_pin.sym} 3640 -780 0 0 {name=l610 lab=received}
C {devices/lab_pin.sym} 3680 -750 0 1 {name=l611 lab=in}
C {devices/lab_pin.sym} 3680 -780 0 1 {name=l612 lab=inb}
T {Until received is set, MH1 ties g1 past R1 to vgate1, which MR1 holds on vgate, MG joins
g2 to g1, the pin sits on inb and MK2 holds vsink on its replica, so the channel starts
settled when blank first falls. MH1's n-well is its own source and MHI's is inb, so
no supply ripple reaches g1 or the pin through them.} 3220 -700 0 0 0.2 0.2 {}
