* sastune receiver die top: pads, termination, samplers, clock path and 2:8 demux

.subckt sastune_rx rxd_pad rxc_pad rst term_en tpu5 tpu4 tpu3 tpu2 tpu1 tpu0
+ tpd5 tpd4 tpd3 tpd2 tpd1 tpd0 term_ld
+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9 dly10 dly11 dly12 dly13 dly14 dly15
+ dly16 dly17 dly18 dly19 dly20 dly21 dly22 dly23 dly24 dly25 dly26 dly27 dly28 dly29 dly30 dly31
+ dly32 dly33 dly34 dly35 dly36 dly37 dly38 dly39 dly40 dly41 dly42 dly43 dly44 dly45 dly46 dly47
+ dly48 dly49 dly50 dly51 dly52 dly53 dly54 dly55 dly56 dly57 dly58 dly59 dly60 dly61 dly62 dly63
+ dly64 dly65 dly66 dly67 dly68 dly69 dly70 dly71 dly72 dly73 dly74 dly75 dly76 dly77 dly78 dly79
+ dly80 dly81 dly82 dly83 dly84 dly85 dly86 dly87 dly88 dly89 dly90 dly91 dly92 dly93 dly94 dly95
+ dly96 dly97 dly98 dly99 dly100 dly101 dly102 dly103 dly104 dly105 dly106 dly107 dly108 dly109 dly110 dly111
+ dly112 dly113 dly114 dly115 dly116 dly117 dly118 dly119 dly120 dly121 dly122 dly123 dly124 dly125 dly126
+ mon_dly0 mon_dly1 mon_dly2 mon_dly3 mon_dly4 mon_dly5 mon_dly6 mon_dly7 mon_dly8 mon_dly9 mon_dly10 mon_dly11 mon_dly12 mon_dly13 mon_dly14 mon_dly15
+ mon_dly16 mon_dly17 mon_dly18 mon_dly19 mon_dly20 mon_dly21 mon_dly22 mon_dly23 mon_dly24 mon_dly25 mon_dly26 mon_dly27 mon_dly28 mon_dly29 mon_dly30 mon_dly31
+ mon_dly32 mon_dly33 mon_dly34 mon_dly35 mon_dly36 mon_dly37 mon_dly38 mon_dly39 mon_dly40 mon_dly41 mon_dly42 mon_dly43 mon_dly44 mon_dly45 mon_dly46 mon_dly47
+ mon_dly48 mon_dly49 mon_dly50 mon_dly51 mon_dly52 mon_dly53 mon_dly54 mon_dly55 mon_dly56 mon_dly57 mon_dly58 mon_dly59 mon_dly60 mon_dly61 mon_dly62 mon_dly63
+ mon_dly64 mon_dly65 mon_dly66 mon_dly67 mon_dly68 mon_dly69 mon_dly70 mon_dly71 mon_dly72 mon_dly73 mon_dly74 mon_dly75 mon_dly76 mon_dly77 mon_dly78 mon_dly79
+ mon_dly80 mon_dly81 mon_dly82 mon_dly83 mon_dly84 mon_dly85 mon_dly86 mon_dly87 mon_dly88 mon_dly89 mon_dly90 mon_dly91 mon_dly92 mon_dly93 mon_dly94 mon_dly95
+ mon_dly96 mon_dly97 mon_dly98 mon_dly99 mon_dly100 mon_dly101 mon_dly102 mon_dly103 mon_dly104 mon_dly105 mon_dly106 mon_dly107 mon_dly108 mon_dly109 mon_dly110 mon_dly111
+ mon_dly112 mon_dly113 mon_dly114 mon_dly115 mon_dly116 mon_dly117 mon_dly118 mon_dly119 mon_dly120 mon_dly121 mon_dly122 mon_dly123 mon_dly124 mon_dly125 mon_dly126
+ q0 q1 q2 q3 q4 q5 q6 q7 ck2 ck500 mon_q vdd vss

* pads
Xpad_data rxd_pad vss pad_esd
Xpad_clock rxc_pad vss pad_esd

* termination code registers, loaded on term_ld in the RX's predicted update slot. They have their
* own cell, because rx_term's gate drivers are trimmed against its output buffers.
Xreg_term_data_pu term_ld tpu5 tpu4 tpu3 tpu2 tpu1 tpu0 dtpu5 dtpu4 dtpu3 dtpu2 dtpu1 dtpu0 vdd vss rx_code_reg
Xreg_term_data_pd term_ld tpd5 tpd4 tpd3 tpd2 tpd1 tpd0 dtpd5 dtpd4 dtpd3 dtpd2 dtpd1 dtpd0 vdd vss rx_code_reg
Xreg_term_clock_pu term_ld tpu5 tpu4 tpu3 tpu2 tpu1 tpu0 ctpu5 ctpu4 ctpu3 ctpu2 ctpu1 ctpu0 vdd vss rx_code_reg
Xreg_term_clock_pd term_ld tpd5 tpd4 tpd3 tpd2 tpd1 tpd0 ctpd5 ctpd4 ctpd3 ctpd2 ctpd1 ctpd0 vdd vss rx_code_reg

* termination
Xterm_data rxd_pad term_en dtpu5 dtpu4 dtpu3 dtpu2 dtpu1 dtpu0 dtpd5 dtpd4 dtpd3 dtpd2 dtpd1 dtpd0
+ vdd vss rx_term
Xterm_clock rxc_pad term_en ctpu5 ctpu4 ctpu3 ctpu2 ctpu1 ctpu0 ctpd5 ctpd4 ctpd3 ctpd2 ctpd1 ctpd0
+ vdd vss rx_term

* sampler input
Rroute rxd_pad din {10*rfactor} $ pad to sampler wire
Cdin din vss {cwire}

* sampler clock gates, the twins of the monitor's gate with their enable tied high; ck and
* ckb are the sampler clock pins, and the dividers run on the buffer's outputs
Xgate_ck ck_buffer vdd ck vdd vss rx_clkgate
Xgate_dummy ck_buffer vdd ck_dummy vdd vss rx_clkgate
Xgate_ckb ckb_buffer vdd ckb vdd vss rx_clkgate
Xgate_retime ckb_buffer vdd ckb_retime vdd vss rx_clkgate

* samplers
Xvref vref vdd vss rx_vref
Xsample_ck din vref ck even evenb vdd vss rx_sampler
Xsample_ckb din vref ckb odd oddb vdd vss rx_sampler

* The even bit changes right at the 4 GHz edges, since both follow rising ck, so it is
* moved to rising ckb by a sampler comparing its own q and qb. The dummy on ck loads ck
* as the retiming sampler loads ckb, to keep the two phases matched.
Xretime even evenb ckb_retime even_late even_lateb vdd vss rx_sampler
Xdummy vdd vss ck_dummy dummy_q dummy_qb vdd vss rx_sampler

* clock path; rx_delay takes vdd and vss first, because ngspice turns a node named
* vdd into the parameter on an instance line of about a hundred nodes
Xclkrx rxc_pad ck_received ck_receivedb vdd vss rx_clkrx
Xdelay vdd vss ck_received ck_receivedb ck_delayed ck_delayedb
+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9 dly10 dly11 dly12 dly13 dly14 dly15
+ dly16 dly17 dly18 dly19 dly20 dly21 dly22 dly23 dly24 dly25 dly26 dly27 dly28 dly29 dly30 dly31
+ dly32 dly33 dly34 dly35 dly36 dly37 dly38 dly39 dly40 dly41 dly42 dly43 dly44 dly45 dly46 dly47
+ dly48 dly49 dly50 dly51 dly52 dly53 dly54 dly55 dly56 dly57 dly58 dly59 dly60 dly61 dly62 dly63
+ dly64 dly65 dly66 dly67 dly68 dly69 dly70 dly71 dly72 dly73 dly74 dly75 dly76 dly77 dly78 dly79
+ dly80 dly81 dly82 dly83 dly84 dly85 dly86 dly87 dly88 dly89 dly90 dly91 dly92 dly93 dly94 dly95
+ dly96 dly97 dly98 dly99 dly100 dly101 dly102 dly103 dly104 dly105 dly106 dly107 dly108 dly109 dly110 dly111
+ dly112 dly113 dly114 dly115 dly116 dly117 dly118 dly119 dly120 dly121 dly122 dly123 dly124 dly125 dly126
+ rx_delay
Xclkbuf ck_delayed ck_delayedb ck_buffer ckb_buffer vdd vss rx_clkbuf

* eye monitor: its own line from the received clock and a third sampler on din
Xmon_delay vdd vss ck_received ck_receivedb mon_delayed mon_delayedb
+ mon_dly0 mon_dly1 mon_dly2 mon_dly3 mon_dly4 mon_dly5 mon_dly6 mon_dly7 mon_dly8 mon_dly9 mon_dly10 mon_dly11 mon_dly12 mon_dly13 mon_dly14 mon_dly15
+ mon_dly16 mon_dly17 mon_dly18 mon_dly19 mon_dly20 mon_dly21 mon_dly22 mon_dly23 mon_dly24 mon_dly25 mon_dly26 mon_dly27 mon_dly28 mon_dly29 mon_dly30 mon_dly31
+ mon_dly32 mon_dly33 mon_dly34 mon_dly35 mon_dly36 mon_dly37 mon_dly38 mon_dly39 mon_dly40 mon_dly41 mon_dly42 mon_dly43 mon_dly44 mon_dly45 mon_dly46 mon_dly47
+ mon_dly48 mon_dly49 mon_dly50 mon_dly51 mon_dly52 mon_dly53 mon_dly54 mon_dly55 mon_dly56 mon_dly57 mon_dly58 mon_dly59 mon_dly60 mon_dly61 mon_dly62 mon_dly63
+ mon_dly64 mon_dly65 mon_dly66 mon_dly67 mon_dly68 mon_dly69 mon_dly70 mon_dly71 mon_dly72 mon_dly73 mon_dly74 mon_dly75 mon_dly76 mon_dly77 mon_dly78 mon_dly79
+ mon_dly80 mon_dly81 mon_dly82 mon_dly83 mon_dly84 mon_dly85 mon_dly86 mon_dly87 mon_dly88 mon_dly89 mon_dly90 mon_dly91 mon_dly92 mon_dly93 mon_dly94 mon_dly95
+ mon_dly96 mon_dly97 mon_dly98 mon_dly99 mon_dly100 mon_dly101 mon_dly102 mon_dly103 mon_dly104 mon_dly105 mon_dly106 mon_dly107 mon_dly108 mon_dly109 mon_dly110 mon_dly111
+ mon_dly112 mon_dly113 mon_dly114 mon_dly115 mon_dly116 mon_dly117 mon_dly118 mon_dly119 mon_dly120 mon_dly121 mon_dly122 mon_dly123 mon_dly124 mon_dly125 mon_dly126
+ rx_delay
Xmon_clkbuf mon_delayed mon_delayedb mon_ck mon_ckb vdd vss rx_clkbuf

* The monitor samples once a word. The enable is high for one 8 GHz period, the low half
* of ck4 while ck2, ck1 and ck500 are high, and a latch open while mon_ck is low passes it, so
* one whole mon_ck pulse a word reaches the sampler at any phase between the two lines.
Nmon_en_p1 mon_enb ck4b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch_vt(1)} $ 1 fin: light load on the dividers
Nmon_en_p2 mon_enb ck2_div vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch_vt(1)}
Nmon_en_p3 mon_enb ck1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch_vt(1)}
Nmon_en_p4 mon_enb ck500 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch_vt(1)}
Nmon_en_n1 mon_enb ck4b mon_en_s1 vss nmos_rvt l=20n nfin=4 delvtrand={mismatch_vt(4)} $ 4 fins: four in series
Nmon_en_n2 mon_en_s1 ck2_div mon_en_s2 vss nmos_rvt l=20n nfin=4 delvtrand={mismatch_vt(4)}
Nmon_en_n3 mon_en_s2 ck1 mon_en_s3 vss nmos_rvt l=20n nfin=4 delvtrand={mismatch_vt(4)}
Nmon_en_n4 mon_en_s3 ck500 vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch_vt(4)}
Nmon_pass_n mon_enb mon_ckb mon_latchb vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt(1)} $ 1 fin: latch open while mon_ck is low
Nmon_pass_p mon_enb mon_ck mon_latchb vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt(1)}
Nmon_latch_p mon_latch mon_latchb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt(2)} $ 2 fins: latch output
Nmon_latch_n mon_latch mon_latchb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Nmon_keep_p mon_keep mon_latch vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch_vt(1)} $ 1 fin: keeper, closed only while mon_ck is high
Nmon_keep_n mon_keep mon_latch vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch_vt(1)}
Nmon_hold_n mon_keep mon_ck mon_latchb vss nmos_rvt l=20n nfin=1 delvtrand={mismatch_vt(1)}
Nmon_hold_p mon_keep mon_ckb mon_latchb vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch_vt(1)}
Xmon_gate mon_ck mon_latch mon_clk vdd vss rx_clkgate

* Loads on mon_ck and mon_ckb to match ck_buffer and ckb_buffer, which also drive a second clock gate
* each and the first divider: one gate on mon_ck and two on mon_ckb, all enabled so that
* their inputs see the same Miller load, and FinFET gates for what the divider's pass
* devices and the latch above do not already match.
Xmon_load_ck mon_ck vdd mon_load_ck vdd vss rx_clkgate
Xmon_load_ckb1 mon_ckb vdd mon_load_ckb1 vdd vss rx_clkgate
Xmon_load_ckb2 mon_ckb vdd mon_load_ckb2 vdd vss rx_clkgate
Nmon_load_ck_p vdd mon_ck vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt(2)} $ 2 fins each: the divider's 6 fins on ck less the latch's 2
Nmon_load_ck_n vss mon_ck vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Nmon_load_ckb_p vdd mon_ckb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Nmon_load_ckb_n vss mon_ckb vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Xmon_sample din vref mon_clk mon_q mon_qb vdd vss rx_sampler

* dividers
Xdiv4 ck_buffer ckb_buffer rst ck4 ck4b vdd vss div2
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
Cw28 ck_receivedb vss {cwire}
Cw29 ck_delayedb vss {cwire}
Cw30 mon_delayed vss {cwire}
Cw31 mon_delayedb vss {cwire}
Cw32 mon_ck vss {cwire}
Cw33 mon_ckb vss {cwire}
Cw34 mon_enb vss {cwire}
Cw35 mon_en_s1 vss {cwire}
Cw36 mon_en_s2 vss {cwire}
Cw37 mon_en_s3 vss {cwire}
Cw38 mon_latchb vss {cwire}
Cw39 mon_latch vss {cwire}
Cw40 mon_load_ck vss {cwire}
Cw41 mon_load_ckb1 vss {cwire}
Cw42 mon_clk vss {cwire}
Cw43 mon_q vss {cwire}
Cw44 mon_qb vss {cwire}
Cw45 mon_keep vss {cwire}
Cw46 mon_load_ckb2 vss {cwire}
Cw47 ck_buffer vss {cwire}
Cw48 ck_dummy vss {cwire}
Cw49 ckb_buffer vss {cwire}
Cw50 ckb_retime vss {cwire}
* code register outputs
Cw_dtpu0 dtpu0 vss {cwire}
Cw_dtpu1 dtpu1 vss {cwire}
Cw_dtpu2 dtpu2 vss {cwire}
Cw_dtpu3 dtpu3 vss {cwire}
Cw_dtpu4 dtpu4 vss {cwire}
Cw_dtpu5 dtpu5 vss {cwire}
Cw_dtpd0 dtpd0 vss {cwire}
Cw_dtpd1 dtpd1 vss {cwire}
Cw_dtpd2 dtpd2 vss {cwire}
Cw_dtpd3 dtpd3 vss {cwire}
Cw_dtpd4 dtpd4 vss {cwire}
Cw_dtpd5 dtpd5 vss {cwire}
Cw_ctpu0 ctpu0 vss {cwire}
Cw_ctpu1 ctpu1 vss {cwire}
Cw_ctpu2 ctpu2 vss {cwire}
Cw_ctpu3 ctpu3 vss {cwire}
Cw_ctpu4 ctpu4 vss {cwire}
Cw_ctpu5 ctpu5 vss {cwire}
Cw_ctpd0 ctpd0 vss {cwire}
Cw_ctpd1 ctpd1 vss {cwire}
Cw_ctpd2 ctpd2 vss {cwire}
Cw_ctpd3 ctpd3 vss {cwire}
Cw_ctpd4 ctpd4 vss {cwire}
Cw_ctpd5 ctpd5 vss {cwire}
.ends
