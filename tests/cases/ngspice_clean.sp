* RC low-pass driven by one 62.5 ps pulse
V1 in 0 pulse(0 0.7 10p 15p 15p 47.5p 1)
R1 in out 1k
C1 out 0 20f
.control
set wr_singlescale
tran 1p 500p 0 1p
wrdata clean.dat v(in) v(out)
.endc
.end
