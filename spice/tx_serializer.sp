* tx_serializer: 8 GHz clock buffers, divider chain and the 8:1 mux tree

.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 ck8 rst dout ck8o ck8ob ck2 ck500 vdd vss

* clock input buffers
* One buffer each for the dividers, the data mux and the forwarded clock. The data mux
* and the forwarded-clock mux then see the same buffer and the same load.
Xbuf_div ck8 c8 c8b vdd vss tx_clkbuf
Xbuf_mux ck8 m8 m8b vdd vss tx_clkbuf
Xbuf_fwd ck8 ck8o ck8ob vdd vss tx_clkbuf

* dividers, 8 to 0.5 GHz
Xdiv4 c8 c8b rst c4 c4b vdd vss div2
Xdiv2 c4 c4b rst c2 c2b vdd vss div2
Xdiv1 c2 c2b rst c1 c1b vdd vss div2
Xdiv500 c1 c1b rst c500 c500b vdd vss div2

* ck2 buffer
Nck2_1p k2 c2 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt(3)} $ 3 fins: fanout 3 into the output stage
Nck2_1n k2 c2 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt(3)}
Nck2_2p ck2 k2 vdd vdd pmos_lvt l=20n nfin=10 delvtrand={mismatch_vt(10)} $ 10 fins: eight flop clock pins and their wire
Nck2_2n ck2 k2 vss vss nmos_lvt l=20n nfin=10 delvtrand={mismatch_vt(10)}
Ck2 k2 vss {cwire}
Cck2 ck2 vss {cwire}

* ck500 buffer
N500_1p k500 c500 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch_vt(2)} $ 2 fins: word clock, no timing path here
N500_1n k500 c500 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
N500_2p ck500 k500 vdd vdd pmos_rvt l=20n nfin=6 delvtrand={mismatch_vt(6)} $ 6 fins: a few gate loads in the logic
N500_2n ck500 k500 vss vss nmos_rvt l=20n nfin=6 delvtrand={mismatch_vt(6)}
Ck500 k500 vss {cwire}
Cck500 ck500 vss {cwire}

* 8:4 at 2 GHz
* The launch flops change d0..d7 just after rising ck2, so this stage captures on falling
* c2 (ck pin on c2b), a quarter word clock away from either edge of the data.
Xmux84_0 d0 d4 c2b c2 s0 vdd vss ser_mux2
Xmux84_1 d2 d6 c2b c2 s1 vdd vss ser_mux2
Xmux84_2 d1 d5 c2b c2 s2 vdd vss ser_mux2
Xmux84_3 d3 d7 c2b c2 s3 vdd vss ser_mux2

* 4:2 at 4 GHz
* s0..s3 change on both edges of c2, that is just after rising c4, so capture on falling c4.
Xmux42_even s0 s1 c4b c4 even vdd vss ser_mux2
Xmux42_odd s2 s3 c4b c4 odd vdd vss ser_mux2

* 2:1 at 8 GHz
* even and odd change about 30 to 55 ps after rising m8, and tx_mux2 latches them on
* falling ck at its pin, so its ck pin takes m8b and the latches close on the next rising m8.
Xmux21 even odd m8b m8 dout vdd vss tx_mux2

Cs0 s0 vss {cwire}
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
Ceven even vss {cwire}
Codd odd vss {cwire}
.ends
