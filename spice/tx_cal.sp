* tx_cal: calibration replica of the driver legs, ladder and comparators

.subckt tx_cal cal_pad rep_dir cal_ck cmp_hi cmp_lo rp5 rp4 rp3 rp2 rp1 rp0 rn5 rn4 rn3 rn2 rn1 rn0 vdd vss
xrep rep_dir cal_pad rp5 rp4 rp3 rp2 rp1 rp0 rn5 rn4 rn3 rn2 rn1 rn0 vdd vss tx_driver
xladder vhi vlo vdd vss cal_ladder

* The pad reaches each comparator through the ladder's own 750 ohm and 500 fF. With unequal
* source impedances the kickback of the input pair shifted the threshold by more than 2 mV.
rhi cal_pad pad_hi {750*rfactor}
chi pad_hi vss {500f*cfactor}
rlo cal_pad pad_lo {750*rfactor}
clo pad_lo vss {500f*cfactor}
cwhi pad_hi vss {cwire}
cwlo pad_lo vss {cwire}

* cmp_hi: pad above 3/4 VDD, pull-up stronger than 50 ohm. PMOS pair, because an NMOS pair
* at this common mode leaves the offset to the latch.
xhi pad_hi vhi cal_ck cmp_hi vdd vss cal_cmp_p

* cmp_lo: pad above 1/4 VDD, pull-down weaker than 50 ohm
xlo pad_lo vlo cal_ck cmp_lo vdd vss cal_cmp
.ends
