* sastune transmitter die top: serializer, data and clock drivers, calibration replica and pads

.subckt sastune_tx ck8 rst d0 d1 d2 d3 d4 d5 d6 d7 pu5 pu4 pu3 pu2 pu1 pu0
+ pd5 pd4 pd3 pd2 pd1 pd0 code_ld rp5 rp4 rp3 rp2 rp1 rp0 rn5 rn4 rn3 rn2 rn1 rn0
+ rep_dir cal_ck txd_pad txc_pad cal_pad cmp_hi cmp_lo ck2 ck500 vdd vss

* data
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck8 rst dout ck8o ck8ob ck2 ck500 vdd vss tx_serializer
Xdrv_data dout txd_pad dpu5 dpu4 dpu3 dpu2 dpu1 dpu0 dpd5 dpd4 dpd3 dpd2 dpd1 dpd0 vdd vss tx_driver

* Each driver has its own code registers next to its segments, so that all six enables
* switch within a few ps of code_ld. The replica's codes are static during a search and
* stay unregistered.
Xreg_data_pu code_ld pu5 pu4 pu3 pu2 pu1 pu0 dpu5 dpu4 dpu3 dpu2 dpu1 dpu0 vdd vss tx_code_reg
Xreg_data_pd code_ld pd5 pd4 pd3 pd2 pd1 pd0 dpd5 dpd4 dpd3 dpd2 dpd1 dpd0 vdd vss tx_code_reg

* forwarded clock
* The same 2:1 mux with a held high and b held low toggles on every edge of its clock,
* so its edges leave at the same time as the data transitions.
Xmux_clock vdd vss ck8ob ck8o fwd vdd vss tx_mux2
Xdrv_clock fwd txc_pad cpu5 cpu4 cpu3 cpu2 cpu1 cpu0 cpd5 cpd4 cpd3 cpd2 cpd1 cpd0 vdd vss tx_driver
Xreg_clock_pu code_ld pu5 pu4 pu3 pu2 pu1 pu0 cpu5 cpu4 cpu3 cpu2 cpu1 cpu0 vdd vss tx_code_reg
Xreg_clock_pd code_ld pd5 pd4 pd3 pd2 pd1 pd0 cpd5 cpd4 cpd3 cpd2 cpd1 cpd0 vdd vss tx_code_reg

* calibration replica
Xcal cal_pad rep_dir cal_ck cmp_hi cmp_lo rp5 rp4 rp3 rp2 rp1 rp0 rn5 rn4 rn3 rn2 rn1 rn0
+ vdd vss tx_cal

* pads
Xpad_data txd_pad vss pad_esd
Xpad_clock txc_pad vss pad_esd
Xpad_cal cal_pad vss pad_esd

* wire load
Cdout dout vss {cwire}
Cfwd fwd vss {cwire}
Cdpu5 dpu5 vss {cwire}
Cdpu4 dpu4 vss {cwire}
Cdpu3 dpu3 vss {cwire}
Cdpu2 dpu2 vss {cwire}
Cdpu1 dpu1 vss {cwire}
Cdpu0 dpu0 vss {cwire}
Cdpd5 dpd5 vss {cwire}
Cdpd4 dpd4 vss {cwire}
Cdpd3 dpd3 vss {cwire}
Cdpd2 dpd2 vss {cwire}
Cdpd1 dpd1 vss {cwire}
Cdpd0 dpd0 vss {cwire}
Ccpu5 cpu5 vss {cwire}
Ccpu4 cpu4 vss {cwire}
Ccpu3 cpu3 vss {cwire}
Ccpu2 cpu2 vss {cwire}
Ccpu1 cpu1 vss {cwire}
Ccpu0 cpu0 vss {cwire}
Ccpd5 cpd5 vss {cwire}
Ccpd4 cpd4 vss {cwire}
Ccpd3 cpd3 vss {cwire}
Ccpd2 cpd2 vss {cwire}
Ccpd1 cpd1 vss {cwire}
Ccpd0 cpd0 vss {cwire}
.ends
