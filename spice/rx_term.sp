* rx_term: receiver termination from the driver's legs at half strength

* code gate, pull-up: leg gate low when the bit and term_en are both high
.subckt rx_term_gate_pu code term_en g vdd vss
Np1 g code vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Np2 g term_en vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Nn1 g code mid vss nmos_rvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Nn2 mid term_en vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Cg g vss {cwire}
Cmid mid vss {cwire}
.ends

* code gate, pull-down: leg gate high when the bit and term_en are both high
.subckt rx_term_gate_pd code term_en g vdd vss
Np1 gb code vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Np2 gb term_en vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Nn1 gb code mid vss nmos_rvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Nn2 mid term_en vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Np3 g gb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Nn3 g gb vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch_vt(2)}
Cgb gb vss {cwire}
Cg g vss {cwire}
Cmid mid vss {cwire}
.ends

.subckt rx_term pad term_en tpu5 tpu4 tpu3 tpu2 tpu1 tpu0 tpd5 tpd4 tpd3 tpd2 tpd1 tpd0 vdd vss

* gated codes, static, so 2-fin gates suffice
xgu5 tpu5 term_en gu5 vdd vss rx_term_gate_pu
xgu4 tpu4 term_en gu4 vdd vss rx_term_gate_pu
xgu3 tpu3 term_en gu3 vdd vss rx_term_gate_pu
xgu2 tpu2 term_en gu2 vdd vss rx_term_gate_pu
xgu1 tpu1 term_en gu1 vdd vss rx_term_gate_pu
xgu0 tpu0 term_en gu0 vdd vss rx_term_gate_pu
xgd5 tpd5 term_en gd5 vdd vss rx_term_gate_pd
xgd4 tpd4 term_en gd4 vdd vss rx_term_gate_pd
xgd3 tpd3 term_en gd3 vdd vss rx_term_gate_pd
xgd2 tpd2 term_en gd2 vdd vss rx_term_gate_pd
xgd1 tpd1 term_en gd1 vdd vss rx_term_gate_pd
xgd0 tpd0 term_en gd0 vdd vss rx_term_gate_pd

* pull-up legs at about half the driver weight. At mid-rail each leg's FinFET sees twice the
* drain voltage it sees in the driver at 3/4 VDD, so exact half weights read 52.7 to 54.6 ohm at
* the calibrated codes. Bits 5 to 3 carry 6 to 12% more, in half units so that every leg keeps
* a whole number of fins.
xu5 gu5 pad vdd tx_leg_pu weight=17
xu4 gu4 pad vdd tx_leg_pu weight=8.5
xu3 gu3 pad vdd tx_leg_pu weight=4.5
xu2 gu2 pad vdd tx_leg_pu weight=2
xu1 gu1 pad vdd tx_leg_pu

* The LSB is half a leg, two unit legs in series. The second leg's transistor has its source
* at the midpoint and so less gate drive, which matters little at 1/64 of the current.
xu0a gu0 umid vdd tx_leg_pu
xu0b gu0 pad umid tx_leg_pu

* pull-down legs, the same weights
xd5 gd5 pad vss tx_leg_pd weight=17
xd4 gd4 pad vss tx_leg_pd weight=8.5
xd3 gd3 pad vss tx_leg_pd weight=4.5
xd2 gd2 pad vss tx_leg_pd weight=2
xd1 gd1 pad vss tx_leg_pd
xd0a gd0 dmid vss tx_leg_pd
xd0b gd0 pad dmid tx_leg_pd
Cumid umid vss {cwire}
Cdmid dmid vss {cwire}
.ends
