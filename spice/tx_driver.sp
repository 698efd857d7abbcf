* tx_driver: binary-weighted voltage-mode driver with merged termination

* one segment: pre-driver and both legs, sized by weight
.subckt tx_seg din en_pu en_pd pad vdd vss weight=1
xpre din en_pu en_pd gp gn vdd vss tx_predrv weight={weight}
xpu gp pad vdd tx_leg_pu weight={weight}
xpd gn pad vss tx_leg_pd weight={weight}
.ends

.subckt tx_driver din pad pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 vdd vss

* din buffer, four inverters tapering by about 3 into the pre-drivers, 63 units of 11 input fins
* 2 fins: light load on the mux output
Nb1p b1 din vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Nb1n b1 din vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
* 8/6 fins: fanout 3.5 from the first stage
Nb2p b2 b1 vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch_vt(8)}
Nb2n b2 b1 vss vss nmos_rvt l=20n nfin=6 delvtrand={mismatch_vt(6)}
* 24/18 fins: fanout 3
Nb3p b3 b2 vdd vdd pmos_rvt l=20n nfin=24 delvtrand={mismatch_vt(24)}
Nb3n b3 b2 vss vss nmos_rvt l=20n nfin=18 delvtrand={mismatch_vt(18)}
* 80/60 fins: fanout 5 into about 700 fins, pad edges 10 to 12 ps at ss
Nb4p dbuf b3 vdd vdd pmos_rvt l=20n nfin=80 delvtrand={mismatch_vt(80)}
Nb4n dbuf b3 vss vss nmos_rvt l=20n nfin=60 delvtrand={mismatch_vt(60)}
Cb1 b1 vss {cwire}
Cb2 b2 vss {cwire}
Cb3 b3 vss {cwire}
Cbuf dbuf vss {cwire}

* segments, bit 5 is the MSB
x32 dbuf pu5 pd5 pad vdd vss tx_seg weight=32
x16 dbuf pu4 pd4 pad vdd vss tx_seg weight=16
x8 dbuf pu3 pd3 pad vdd vss tx_seg weight=8
x4 dbuf pu2 pd2 pad vdd vss tx_seg weight=4
x2 dbuf pu1 pd1 pad vdd vss tx_seg weight=2
x1 dbuf pu0 pd0 pad vdd vss tx_seg weight=1
.ends
