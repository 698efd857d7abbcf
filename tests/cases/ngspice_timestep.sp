* relaxation oscillator with an ideal comparator, no operating point
I1 0 cap 1m
C1 cap 0 1f
B1 fb 0 V = v(cap) > 0.5 ? 1 : 0
S1 cap 0 fb 0 sw1
.model sw1 sw vt=0.5 vh=0.1 ron=1m roff=1g
.control
set wr_singlescale
tran 1p 1n 0 1p uic
wrdata timestep.dat v(cap)
.endc
.end
