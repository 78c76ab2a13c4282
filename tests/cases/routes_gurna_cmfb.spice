* Hand-written flat extraction of the CMFB for tests of gurna.routes

C0 outp vss 0.5f
C1 miller outp 2f
C2 miller vdd 10f
C3 vss vdd 5f
