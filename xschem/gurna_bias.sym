v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
generator="make symbols, from xschem/gurna_bias.sch"
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 80 130 80 130 -80 {}
B 5 147.5 -72.5 152.5 -67.5 {name=vdd dir=inout}
L 7 130 -70 150 -70 {}
T {vdd} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vss dir=inout}
L 7 130 -50 150 -50 {}
T {vss} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=ibias dir=inout}
L 7 130 -30 150 -30 {}
T {ibias} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=inb dir=out}
L 4 130 -10 150 -10 {}
T {inb} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=vgate dir=out}
L 4 130 10 150 10 {}
T {vgate} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=vsinkb dir=out}
L 4 130 30 150 30 {}
T {vsinkb} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=vcm dir=out}
L 4 130 50 150 50 {}
T {vcm} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=itail dir=inout}
L 7 130 70 150 70 {}
T {itail} 125 66 0 1 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=low_range dir=in}
L 4 -150 -70 -130 -70 {}
T {low_range} -125 -74 0 0 0.2 0.2 {}
