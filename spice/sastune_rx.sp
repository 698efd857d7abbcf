* sastune receiver die top: pads, termination, samplers, clock path and 2:8 demux

.subckt sastune_rx rxd_pad rxc_pad rst term_en tpu5 tpu4 tpu3 tpu2 tpu1 tpu0
+ tpd5 tpd4 tpd3 tpd2 tpd1 tpd0 dly5 dly4 dly3 dly2 dly1 dly0
+ q0 q1 q2 q3 q4 q5 q6 q7 ck2 ck500 vdd vss

* pads and termination
Xpad_data rxd_pad vss pad_esd
Xpad_clock rxc_pad vss pad_esd
Xterm_data rxd_pad term_en tpu5 tpu4 tpu3 tpu2 tpu1 tpu0 tpd5 tpd4 tpd3 tpd2 tpd1 tpd0
+ vdd vss rx_term
Xterm_clock rxc_pad term_en tpu5 tpu4 tpu3 tpu2 tpu1 tpu0 tpd5 tpd4 tpd3 tpd2 tpd1 tpd0
+ vdd vss rx_term

* sampler input
Rroute rxd_pad din {10*rfactor} $ pad to sampler wire
Cdin din vss {cwire}

* samplers
Xvref vref vdd vss rx_vref
Xsample_ck din vref ck even evenb vdd vss rx_sampler
Xsample_ckb din vref ckb odd oddb vdd vss rx_sampler

* The even bit changes right at the 4 GHz edges, since both follow rising ck, so it is
* moved to rising ckb by a sampler comparing its own q and qb. The dummy on ck loads ck
* as the retiming sampler loads ckb, to keep the two phases matched.
Xretime even evenb ckb even_late even_lateb vdd vss rx_sampler
Xdummy vdd vss ck dummy_q dummy_qb vdd vss rx_sampler

* clock path
Xclkrx rxc_pad ck_received vdd vss rx_clkrx
Xdelay ck_received ck_delayed dly5 dly4 dly3 dly2 dly1 dly0 vdd vss rx_delay
Xclkbuf ck_delayed ck ckb vdd vss rx_clkbuf

* dividers
Xdiv4 ck ckb rst ck4 ck4b vdd vss div2
Xdiv2 ck4 ck4b rst ck2_div ck2_divb vdd vss div2
Xdiv1 ck2_div ck2_divb rst ck1 ck1b vdd vss div2
Xdiv500 ck1 ck1b rst ck500 ck500b vdd vss div2

* demux 2:4 at 4 GHz, both streams change after rising ckb
Xdemux_even even_late ck4 ck4b word0 word2 vdd vss rx_demux2
Xdemux_odd odd ck4 ck4b word1 word3 vdd vss rx_demux2

* demux 4:8 at 2 GHz, outputs change after falling ck2, half a cycle from the capture edge
Xdemux_0 word0 ck2_div ck2_divb q0 q4 vdd vss rx_demux2
Xdemux_1 word1 ck2_div ck2_divb q1 q5 vdd vss rx_demux2
Xdemux_2 word2 ck2_div ck2_divb q2 q6 vdd vss rx_demux2
Xdemux_3 word3 ck2_div ck2_divb q3 q7 vdd vss rx_demux2

* ck2 buffer for the word flops
Nck2_p1 ck2_mid ck2_div vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt(2)} $ 2 fins: light load on the divider
Nck2_n1 ck2_mid ck2_div vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Nck2_p2 ck2 ck2_mid vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch_vt(6)} $ 6 fins: fan-out of 3, then the 8 flop clock pins
Nck2_n2 ck2 ck2_mid vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch_vt(6)}

* wire load
Cw1 vref vss {cwire}
Cw2 even vss {cwire}
Cw3 evenb vss {cwire}
Cw4 odd vss {cwire}
Cw5 oddb vss {cwire}
Cw6 even_late vss {cwire}
Cw7 even_lateb vss {cwire}
Cw8 dummy_q vss {cwire}
Cw9 dummy_qb vss {cwire}
Cw10 ck_received vss {cwire}
Cw11 ck_delayed vss {cwire}
Cw12 ck vss {cwire}
Cw13 ckb vss {cwire}
Cw14 ck4 vss {cwire}
Cw15 ck4b vss {cwire}
Cw16 ck2_div vss {cwire}
Cw17 ck2_divb vss {cwire}
Cw18 ck1 vss {cwire}
Cw19 ck1b vss {cwire}
Cw20 ck500b vss {cwire}
Cw21 word0 vss {cwire}
Cw22 word1 vss {cwire}
Cw23 word2 vss {cwire}
Cw24 word3 vss {cwire}
Cw25 ck2_mid vss {cwire}
Cw26 ck2 vss {cwire}
Cw27 ck500 vss {cwire}
.ends
