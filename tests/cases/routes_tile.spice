* Hand-written flat extraction of a tile for tests of gurna.routes: its
* routes, one node inside the core and one device line.

X0 outp core.g1 vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
C0 outp vss 12.5f
C1 outp vload_core 3f $ **FLOATING
C2 core.g1 outp 1.5f
C3 vload_core vdd 0.02p
C4 outp
+ vdd 1f
C5 vss vdd 40f
C6 vdd vdd 2f
