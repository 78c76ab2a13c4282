v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
generator="make symbols, from xschem/gurna_core.sch"
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vdd dir=inout}
L 7 130 -50 150 -50 {}
T {vdd} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=vss dir=inout}
L 7 130 -30 150 -30 {}
T {vss} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=in dir=in}
L 4 -150 -50 -130 -50 {}
T {in} -125 -54 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=outp dir=out}
L 4 130 -10 150 -10 {}
T {outp} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=outn dir=out}
L 4 130 10 150 10 {}
T {outn} 125 6 0 1 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=vload dir=in}
L 4 -150 -30 -130 -30 {}
T {vload} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=inb dir=in}
L 4 -150 -10 -130 -10 {}
T {inb} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=vgate dir=in}
L 4 -150 10 -130 10 {}
T {vgate} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=vsinkb dir=in}
L 4 -150 30 -130 30 {}
T {vsinkb} -125 26 0 0 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=junction dir=out}
L 4 130 30 150 30 {}
T {junction} 125 26 0 1 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=blank dir=in}
L 4 -150 50 -130 50 {}
T {blank} -125 46 0 0 0.2 0.2 {}
