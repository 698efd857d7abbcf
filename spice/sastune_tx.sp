* sastune transmitter die top: serializer, data and clock drivers, calibration replica and pads

.subckt sastune_tx ck8 rst d0 d1 d2 d3 d4 d5 d6 d7 pu5 pu4 pu3 pu2 pu1 pu0
+ pd5 pd4 pd3 pd2 pd1 pd0 rp5 rp4 rp3 rp2 rp1 rp0 rn5 rn4 rn3 rn2 rn1 rn0
+ rep_dir cal_ck txd_pad txc_pad cal_pad cmp_hi cmp_lo ck2 ck500 vdd vss

* data
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck8 rst dout ck8o ck8ob ck2 ck500 vdd vss tx_serializer
Xdrv_data dout txd_pad pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 vdd vss tx_driver

* forwarded clock
* The same 2:1 mux with a held high and b held low toggles on every edge of its clock,
* so its edges leave at the same time as the data transitions.
Xmux_clock vdd vss ck8ob ck8o fwd vdd vss tx_mux2
Xdrv_clock fwd txc_pad pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 vdd vss tx_driver

* calibration replica
Xcal cal_pad rep_dir cal_ck cmp_hi cmp_lo rp5 rp4 rp3 rp2 rp1 rp0 rn5 rn4 rn3 rn2 rn1 rn0
+ vdd vss tx_cal

* pads
Xpad_data txd_pad vss pad_esd
Xpad_clock txc_pad vss pad_esd
Xpad_cal cal_pad vss pad_esd

Cdout dout vss {cwire}
Cfwd fwd vss {cwire}
.ends
