* rc_wrdata.cir   RC low-pass written by wrdata, with an expression name
V1 a 0 SIN(0 0.5 50meg)
R1 a b 1k
C1 b 0 2p
.control
set wr_singlescale
set wr_vecnames
tran 2n 40n
wrdata rc_wrdata.txt v(a) - v(b) v(b)
quit
.endc
.end
