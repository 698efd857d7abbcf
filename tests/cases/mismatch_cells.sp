* stand-in clock path, die and kit cell for the mismatch draw

.subckt toy_delay in out vdd vss
Npair_p[1] out in vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch_vt(4)}
Nbias out in vdd vdd pmos_rvt l=20n nfin={2*1} delvtrand={mismatch_vt(2)}
.ends

.subckt toy_rx in out vdd vss
xdelay in out vdd vss toy_delay
.ends

.subckt toy_kit in out vdd vss
Nk out in vss vss nmos_rvt l=20n nfin=2
.ends
