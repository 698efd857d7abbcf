* tx_driver: binary-weighted voltage-mode driver with merged termination

* unit segment, weight 1
.subckt tx_seg1 din en_pu en_pd pad vdd vss
xpre din en_pu en_pd gp gn vdd vss tx_predrv
xpu gp pad vdd tx_leg_pu
xpd gn pad vss tx_leg_pd
.ends

* binary weights, two copies of the weight below
.subckt tx_seg2 din en_pu en_pd pad vdd vss
xa din en_pu en_pd pad vdd vss tx_seg1
xb din en_pu en_pd pad vdd vss tx_seg1
.ends

.subckt tx_seg4 din en_pu en_pd pad vdd vss
xa din en_pu en_pd pad vdd vss tx_seg2
xb din en_pu en_pd pad vdd vss tx_seg2
.ends

.subckt tx_seg8 din en_pu en_pd pad vdd vss
xa din en_pu en_pd pad vdd vss tx_seg4
xb din en_pu en_pd pad vdd vss tx_seg4
.ends

.subckt tx_seg16 din en_pu en_pd pad vdd vss
xa din en_pu en_pd pad vdd vss tx_seg8
xb din en_pu en_pd pad vdd vss tx_seg8
.ends

.subckt tx_seg32 din en_pu en_pd pad vdd vss
xa din en_pu en_pd pad vdd vss tx_seg16
xb din en_pu en_pd pad vdd vss tx_seg16
.ends

.subckt tx_driver din pad pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 vdd vss

* din buffer, four inverters tapering by about 3 into 63 pre-drivers of 11 input fins each
* 2 fins: light load on the mux output
Nb1p b1 din vdd vdd pmos_rvt l=20n nfin=2
Nb1n b1 din vss vss nmos_rvt l=20n nfin=2
* 8/6 fins: fanout 3.5 from the first stage
Nb2p b2 b1 vdd vdd pmos_rvt l=20n nfin=8
Nb2n b2 b1 vss vss nmos_rvt l=20n nfin=6
* 24/18 fins: fanout 3
Nb3p b3 b2 vdd vdd pmos_rvt l=20n nfin=24
Nb3n b3 b2 vss vss nmos_rvt l=20n nfin=18
* 80/60 fins: fanout 5 into about 700 fins, pad edges 10 to 12 ps at ss
Nb4p dbuf b3 vdd vdd pmos_rvt l=20n nfin=80
Nb4n dbuf b3 vss vss nmos_rvt l=20n nfin=60
Cb1 b1 vss {cwire}
Cb2 b2 vss {cwire}
Cb3 b3 vss {cwire}
Cbuf dbuf vss {cwire}

* segments, bit 5 is the MSB
x32 dbuf pu5 pd5 pad vdd vss tx_seg32
x16 dbuf pu4 pd4 pad vdd vss tx_seg16
x8 dbuf pu3 pd3 pad vdd vss tx_seg8
x4 dbuf pu2 pd2 pad vdd vss tx_seg4
x2 dbuf pu1 pd1 pad vdd vss tx_seg2
x1 dbuf pu0 pd0 pad vdd vss tx_seg1
.ends
