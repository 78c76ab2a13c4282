* Hand-written netlist for tests of gurna.routes: two cells with shortened
* port lists and the tile that places them.

.subckt gurna_core vdd vss outp vload
.ends gurna_core

.subckt gurna_cmfb vdd vss outp miller
.ends gurna_cmfb

.subckt gurna_lna_open vdd vss outp vload_core
xcore vdd vss outp vload_core gurna_core
xcmfb vdd vss outp
+ vload_core gurna_cmfb
.ends gurna_lna_open
