v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
gurna_cmfb.sch   GURNA common-mode feedback amplifier
==========================================================} -900 -800 0 0 0.3 0.3 {}
T {Averaging and compensation} -640 -420 0 0 0.35 0.35 {}
L 4 -640 -390 -280 -390 {}
T {OTA and bias} -60 -620 0 0 0.35 0.35 {}
L 4 -60 -590 300 -590 {}
C {devices/iopin.sym} -840 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -840 -520 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -840 -480 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -840 -440 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -840 -400 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -840 -360 0 0 {name=p40 lab=junction}
C {devices/opin.sym} -840 -320 0 0 {name=p6 lab=vload}
C {devices/iopin.sym} -840 -280 0 0 {name=p41 lab=miller}
C {devices/iopin.sym} -840 -240 0 0 {name=p7 lab=itail}
C {sky130_fd_pr/res_high_po.sym} -560 -300 0 0 {name=R1 W=1.41 L=13.34 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -560 -330 0 1 {name=p8 lab=outp}
C {devices/lab_pin.sym} -560 -270 0 1 {name=p9 lab=sense_p}
C {devices/lab_pin.sym} -580 -300 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -440 -300 0 0 {name=R4 W=1.41 L=13.34 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -440 -330 0 1 {name=p47 lab=sense_p}
C {devices/lab_pin.sym} -440 -270 0 1 {name=p48 lab=vsense}
C {devices/lab_pin.sym} -460 -300 0 0 {name=p49 lab=vss}
T {two 13.34 um segments a side, interleaved, 6.7 kOhm with their heads, sets high-range gain} -600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -560 -100 0 0 {name=R2 W=1.41 L=13.34 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -560 -130 0 1 {name=p11 lab=outn}
C {devices/lab_pin.sym} -560 -70 0 1 {name=p12 lab=sense_n}
C {devices/lab_pin.sym} -580 -100 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -440 -100 0 0 {name=R5 W=1.41 L=13.34 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -440 -130 0 1 {name=p50 lab=sense_n}
C {devices/lab_pin.sym} -440 -70 0 1 {name=p51 lab=vsense}
C {devices/lab_pin.sym} -460 -100 0 0 {name=p52 lab=vss}
T {matches R1 and R4} -600 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -200 0 0 {name=C1 model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -230 0 1 {name=p14 lab=vsense}
C {devices/lab_pin.sym} -300 -170 0 1 {name=p15 lab=miller}
T {Cm 2.4 pF, crossover near 7 MHz, lower plate on the load gates} -340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -500 0 0 {name=M6 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -530 0 1 {name=p16 lab=vdd}
C {devices/lab_pin.sym} -40 -500 0 0 {name=p17 lab=itail}
C {devices/lab_pin.sym} 0 -470 0 1 {name=p18 lab=itail}
N 0 -500 60 -500 {lab=vdd}
C {devices/lab_pin.sym} 60 -500 0 1 {name=p19 lab=vdd}
T {5 uA diode, 1:4 to the tail} -60 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -500 0 0 {name=M5 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -530 0 1 {name=p20 lab=vdd}
C {devices/lab_pin.sym} 300 -500 0 0 {name=p21 lab=itail}
C {devices/lab_pin.sym} 340 -470 0 1 {name=p22 lab=common}
N 340 -500 400 -500 {lab=vdd}
C {devices/lab_pin.sym} 400 -500 0 1 {name=p23 lab=vdd}
T {tail 20 uA, 0.19 V above Vdsat at slow_cold} 280 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -320 0 0 {name=M1 L=2.25 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -350 0 1 {name=p24 lab=common}
C {devices/lab_pin.sym} 140 -320 0 0 {name=p25 lab=vsense}
C {devices/lab_pin.sym} 180 -290 0 1 {name=p26 lab=ndiode}
N 180 -320 240 -320 {lab=common}
C {devices/lab_pin.sym} 240 -320 0 1 {name=p27 lab=common}
T {pair sigma 1.5 mV, lvt for headroom} 120 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -320 0 0 {name=M2 L=2.25 W=44 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -350 0 1 {name=p28 lab=common}
C {devices/lab_pin.sym} 500 -320 0 0 {name=p29 lab=reference}
C {devices/lab_pin.sym} 540 -290 0 1 {name=p30 lab=vload}
N 540 -320 600 -320 {lab=common}
C {devices/lab_pin.sym} 600 -320 0 1 {name=p31 lab=common}
T {matches M1} 480 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -140 0 0 {name=M3 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -170 0 1 {name=p32 lab=ndiode}
C {devices/lab_pin.sym} 140 -140 0 0 {name=p33 lab=ndiode}
C {devices/lab_pin.sym} 180 -110 0 1 {name=p34 lab=vss}
N 180 -140 240 -140 {lab=vss}
C {devices/lab_pin.sym} 240 -140 0 1 {name=p35 lab=vss}
T {mirror adds 0.6 mV sigma} 120 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -140 0 0 {name=M4 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -170 0 1 {name=p36 lab=vload}
C {devices/lab_pin.sym} 500 -140 0 0 {name=p37 lab=ndiode}
C {devices/lab_pin.sym} 540 -110 0 1 {name=p38 lab=vss}
N 540 -140 600 -140 {lab=vss}
C {devices/lab_pin.sym} 600 -140 0 1 {name=p39 lab=vss}
T {Vdsat 0.12 V, vload down to 0.25 V} 480 -90 0 0 0.2 0.2 {}

T {Reference} -640 80 0 0 0.35 0.35 {}
L 4 -640 110 -280 110 {}
C {sky130_fd_pr/res_high_po.sym} -560 200 0 0 {name=R3 W=0.35 L=1990 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -560 170 0 1 {name=p42 lab=vcm}
C {devices/lab_pin.sym} -560 230 0 1 {name=p43 lab=reference}
C {devices/lab_pin.sym} -580 200 0 0 {name=p44 lab=vss}
T {2 MOhm, carries only the DC level of vcm} -600 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 200 0 0 {name=C2 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 170 0 1 {name=p45 lab=reference}
C {devices/lab_pin.sym} -300 230 0 1 {name=p46 lab=junction}
T {3.2 pF, the output common mode follows the junction at 5 MHz} -340 260 0 0 0.2 0.2 {}
