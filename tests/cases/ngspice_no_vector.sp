* divider written out under a misspelt node name
V1 in 0 dc 0.7
R1 in out 1k
R2 out 0 1k
.control
set wr_singlescale
tran 1p 100p
wrdata no_vector.dat v(outt)
.endc
.end
