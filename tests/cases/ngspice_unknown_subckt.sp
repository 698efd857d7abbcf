* buffer from a kit that is not included
V1 in 0 dc 0.7
X1 in out 0 nokit_buffer
R1 out 0 1k
.control
set wr_singlescale
tran 1p 100p
wrdata unknown_subckt.dat v(out)
.endc
.end
