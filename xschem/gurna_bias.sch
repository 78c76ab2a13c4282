v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
gurna_bias.sch   GURNA bias mirror and level replicas
==========================================================} -900 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -840 -760 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -840 -720 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -840 -680 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -840 -640 0 0 {name=p4 lab=inb}
C {devices/opin.sym} -840 -600 0 0 {name=p5 lab=vgate}
C {devices/opin.sym} -840 -560 0 0 {name=p6 lab=vsinkb}
C {devices/opin.sym} -840 -520 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -840 -480 0 0 {name=p8 lab=itail}
C {devices/ipin.sym} -840 -440 0 0 {name=p9 lab=low_range}

T {Mirror} 0 -900 0 0 0.35 0.35 {}
T {Each mirror device is its drawn unit times mult (nfet 8/8 um, pfet 4/8 um). The kit's threshold
depends on finger width, so one 16 um device would not simulate as the four 4 um fingers drawn.} 0 -1000 0 0 0.2 0.2 {}
L 4 0 -870 1400 -870 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -560 0 0 {name=MB0 L=8 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -590 0 1 {name=MB0_d lab=ibias}
C {devices/lab_pin.sym} 80 -560 0 0 {name=MB0_g lab=ibias}
C {devices/lab_pin.sym} 120 -530 0 1 {name=MB0_s lab=vss}
C {devices/lab_pin.sym} 120 -560 0 1 {name=MB0_b lab=vss}
T {10 uA reference diode, L = 8 um for low CLM} 60 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -560 0 0 {name=MB1 L=8 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -590 0 1 {name=MB1_d lab=vbp}
C {devices/lab_pin.sym} 380 -560 0 0 {name=MB1_g lab=ibias}
C {devices/lab_pin.sym} 420 -530 0 1 {name=MB1_s lab=vss}
C {devices/lab_pin.sym} 420 -560 0 1 {name=MB1_b lab=vss}
T {10 uA into the pfet rail} 360 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -560 0 0 {name=MB2 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -590 0 1 {name=MB2_d lab=itail}
C {devices/lab_pin.sym} 680 -560 0 0 {name=MB2_g lab=ibias}
C {devices/lab_pin.sym} 720 -530 0 1 {name=MB2_s lab=vss}
C {devices/lab_pin.sym} 720 -560 0 1 {name=MB2_b lab=vss}
T {5 uA out of the CMFB tail diode} 660 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -780 0 0 {name=MP0 L=8 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -810 0 1 {name=MP0_d lab=vdd}
C {devices/lab_pin.sym} 80 -780 0 0 {name=MP0_g lab=vbp}
C {devices/lab_pin.sym} 120 -750 0 1 {name=MP0_s lab=vbp}
C {devices/lab_pin.sym} 120 -780 0 1 {name=MP0_b lab=vdd}
T {pfet rail diode, L = 8 um keeps the levels off vdd} 60 -720 0 0 0.2 0.2 {}

T {Level replicas} 0 -400 0 0 0.35 0.35 {}
T {R1 to R4 are 0.35 um wide at the resistance of the 0.69 um devices they replaced, to save area.
Narrow poly takes the process corner's width bias 1.6 % harder, so at ss and ff the replica levels
and vcm sit up to 10 mV further out (make levels); tt is unchanged.} 0 280 0 0 0.2 0.2 {}
L 4 0 -370 1400 -370 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=MP1 L=8 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -310 0 1 {name=MP1_d lab=vdd}
C {devices/lab_pin.sym} 80 -280 0 0 {name=MP1_g lab=vbp}
C {devices/lab_pin.sym} 120 -250 0 1 {name=MP1_s lab=inb}
C {devices/lab_pin.sym} 120 -280 0 1 {name=MP1_b lab=vdd}
T {5 uA into the input replica} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=MFR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 1 {name=MFR_d lab=inb}
C {devices/lab_pin.sym} 80 -60 0 0 {name=MFR_g lab=inb}
C {devices/lab_pin.sym} 120 -30 0 1 {name=MFR_s lab=replica_source}
C {devices/lab_pin.sym} 120 -60 0 1 {name=MFR_b lab=replica_source}
T {follower at 1/50 in deep n-well, body on source} 60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 160 0 0 {name=R1 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 130 0 1 {name=R1_p lab=replica_source}
C {devices/lab_pin.sym} 100 190 0 1 {name=R1_m lab=vss}
C {devices/lab_pin.sym} 80 160 0 0 {name=R1_b lab=vss}
T {46 kOhm, source level 0.23 V at tt, PTAT} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -280 0 0 {name=MP2 L=8 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -310 0 1 {name=MP2_d lab=vdd}
C {devices/lab_pin.sym} 380 -280 0 0 {name=MP2_g lab=vbp}
C {devices/lab_pin.sym} 420 -250 0 1 {name=MP2_s lab=vgate}
C {devices/lab_pin.sym} 420 -280 0 1 {name=MP2_b lab=vdd}
T {5 uA into the pair replica} 360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=MAR L=1.45 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=MAR_d lab=vgate}
C {devices/lab_pin.sym} 380 -60 0 0 {name=MAR_g lab=vgate}
C {devices/lab_pin.sym} 420 -30 0 1 {name=MAR_s lab=replica_junction}
C {devices/lab_pin.sym} 420 -60 0 1 {name=MAR_b lab=vss}
T {pair device at 1/25, body at vss as in the core} 360 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 160 0 0 {name=R2 W=0.35 L=77.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 130 0 1 {name=R2_p lab=replica_junction}
C {devices/lab_pin.sym} 400 190 0 1 {name=R2_m lab=vss}
C {devices/lab_pin.sym} 380 160 0 0 {name=R2_b lab=vss}
T {78 kOhm, junction level 0.39 V at tt, PTAT} 360 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -280 0 0 {name=MP3 L=8 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -310 0 1 {name=MP3_d lab=vdd}
C {devices/lab_pin.sym} 680 -280 0 0 {name=MP3_g lab=vbp}
C {devices/lab_pin.sym} 720 -250 0 1 {name=MP3_s lab=vsinkb}
C {devices/lab_pin.sym} 720 -280 0 1 {name=MP3_b lab=vdd}
T {5 uA to the sink replica in the core} 660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -280 0 0 {name=MP4 L=8 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=MP4_d lab=vdd}
C {devices/lab_pin.sym} 980 -280 0 0 {name=MP4_g lab=vbp}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=MP4_s lab=vcm}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=MP4_b lab=vdd}
T {5 uA into the output level resistor} 960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -60 0 0 {name=R3 W=0.35 L=148.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -90 0 1 {name=R3_p lab=vcm}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=R3_m lab=vss}
C {devices/lab_pin.sym} 980 -60 0 0 {name=R3_b lab=vss}
T {150 kOhm, output common mode 0.71 V at tt in the high range} 960 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=MCL L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=MCL_d lab=vcm}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=MCL_g lab=vcm}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=MCL_s lab=clamp}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=MCL_b lab=vss}
T {clamp takes more of the 5 uA when warm, so vcm rises slower than PTAT} 1260 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 160 0 0 {name=R4 W=0.35 L=75.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 130 0 1 {name=R4_p lab=clamp}
C {devices/lab_pin.sym} 1300 190 0 1 {name=R4_m lab=vss}
C {devices/lab_pin.sym} 1280 160 0 0 {name=R4_b lab=vss}
T {77 kOhm softens the clamp} 1260 220 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1600 -60 0 0 {name=R5 W=0.35 L=1850 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -90 0 1 {name=R5_p lab=vcm}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=R5_m lab=lowered}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=R5_b lab=vss}
T {1.7 MOhm, vcm 38 mV lower in the low range} 1560 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=MSW L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 1 {name=MSW_d lab=lowered}
C {devices/lab_pin.sym} 1580 160 0 0 {name=MSW_g lab=low_range}
C {devices/lab_pin.sym} 1620 190 0 1 {name=MSW_s lab=vss}
C {devices/lab_pin.sym} 1620 160 0 1 {name=MSW_b lab=vss}
T {The low range swings less at the outputs and keeps its best HD2 about 40 mV lower than the high range.} 1560 240 0 0 0.2 0.2 {}
