v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
gurna_range.sch   GURNA low-range output shunt
==========================================================} -400 -480 0 0 0.3 0.3 {}

T {Ports} -400 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -290 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -260 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -380 -230 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -380 -200 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -380 -170 0 0 {name=p5 lab=low_range}

T {Shunt halves} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -220 0 0 {name=R1
W=1.41
L=6.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 -190 0 1 {name=l2 lab=half_p}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 -220 0 0 {name=R3
W=1.41
L=6.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 -250 0 1 {name=l31 lab=half_p}
C {devices/lab_pin.sym} 160 -190 0 1 {name=l32 lab=a}
C {devices/lab_pin.sym} 140 -220 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -220 0 0 {name=R2
W=1.41
L=6.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -250 0 1 {name=l4 lab=b}
C {devices/lab_pin.sym} 400 -190 0 1 {name=l5 lab=half_n}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -220 0 0 {name=R4
W=1.41
L=6.55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -250 0 1 {name=l34 lab=half_n}
C {devices/lab_pin.sym} 560 -190 0 1 {name=l35 lab=outn}
C {devices/lab_pin.sym} 540 -220 0 0 {name=l36 lab=vss}
T {two 6.55 um segments a half, interleaved, 3.57 kOhm with their heads} 0 -150 0 0 0.2 0.2 {}

T {Transmission gate} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 30 0 0 {name=M1
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 40 0 0 1 {name=l7 lab=a}
C {devices/lab_pin.sym} 0 30 0 0 {name=l8 lab=select}
C {devices/lab_pin.sym} 40 60 0 1 {name=l9 lab=b}
C {devices/lab_pin.sym} 40 30 0 1 {name=l10 lab=vss}
T {100 to 300 Ohm at slow corners, 25 fF per side} 0 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 30 0 0 {name=M2
L=0.35
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 0 0 1 {name=l11 lab=a}
C {devices/lab_pin.sym} 400 30 0 0 {name=l12 lab=select_n}
C {devices/lab_pin.sym} 440 60 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 440 30 0 1 {name=l14 lab=vdd}
T {lvt, because a pfet_01v8 stays off at a 0.7 V common mode} 400 90 0 0 0.2 0.2 {}

T {Range drive} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 300 0 0 {name=M3
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 40 270 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 0 300 0 0 {name=l16 lab=low_range}
C {devices/lab_pin.sym} 40 330 0 1 {name=l17 lab=select_n}
C {devices/lab_pin.sym} 40 300 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 20 400 0 0 {name=M4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 40 370 0 1 {name=l19 lab=select_n}
C {devices/lab_pin.sym} 0 400 0 0 {name=l20 lab=low_range}
C {devices/lab_pin.sym} 40 430 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 40 400 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=M5
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 270 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 400 300 0 0 {name=l24 lab=select_n}
C {devices/lab_pin.sym} 440 330 0 1 {name=l25 lab=select}
C {devices/lab_pin.sym} 440 300 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=M6
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 370 0 1 {name=l27 lab=select}
C {devices/lab_pin.sym} 400 400 0 0 {name=l28 lab=select_n}
C {devices/lab_pin.sym} 440 430 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 440 400 0 1 {name=l30 lab=vss}
T {static pin, near-minimum inverters} 0 460 0 0 0.2 0.2 {}
