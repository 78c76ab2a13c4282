* loop_wrdata.cir   two-pole loop written by wrdata in the cmloop files' format
* A0 = 1000 with poles at 10 kHz and 30 MHz crosses 0 dB at 9.53 MHz with
* 72.4 degrees of phase margin.
V1 a 0 dc 0 ac 1
R1 a 0 1k
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 5 1k 1g
let loop = 1000 / ((1 + j(frequency / 1e4)) * (1 + j(frequency / 3e7)))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata loop_high_track.txt loop_db loop_phase
quit
.endc
.end
