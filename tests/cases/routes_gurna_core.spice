* Hand-written flat extraction of the core for tests of gurna.routes

C0 outp vss 10f
C1 g1 outp 1f
C2 vload vdd 5f
C3 vss vdd 30f
