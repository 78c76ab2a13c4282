* Hand-written ext2spice netlist of a tile extracted by cell, for tests of
* gurna.routes: one cell with its own capacitor, then the tile's routes.

.subckt gurna_core vdd vss outp g1
C0 g1 vss 10f
.ends

.subckt gurna_lna_open vdd vss in outp outn low_range blank ibias vload_ota vload_core
Xcore vdd vss outp core/g1 gurna_core
C0 outp vss 2.5f
C1 outp outn 1.25f
C2 in core/g1 0.07p
C3 core/g1 vss -3f
C4 outp
+ core/g1 0.5f
C5 vss outp -0.5f
C6 outn outn 4f
C7 vcm vdd 2e-15
.ends
