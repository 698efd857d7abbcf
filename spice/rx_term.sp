* rx_term: receiver termination from the driver's legs at half strength

* Leg gate drivers. At a carry step about half of one side's legs swap, and near mid-swing both
* halves conduct little, so the legs turning on must lead by about 2 to 3 ps at VDD/2 or the pad
* dips. Each stage grows with its leg, and the rising code edge, which leaves tx_code_reg 7 to
* 15 ps after the falling one, takes the fast side of every stage. The bits are trimmed one by
* one against the register's spread of up to 4 ps between bits.

* pull-up: NAND, then two inverters, so the leg gate is low when the bit and term_en are high
.subckt rx_term_gate_pu code term_en g vdd vss na=3 pa=2 nb=3 pb=8 nc=11 pc=3
Np1 a code vdd vdd pmos_rvt l=20n nfin={pa} delvtrand={mismatch_vt(pa)}
Np2 a term_en vdd vdd pmos_rvt l=20n nfin={pa} delvtrand={mismatch_vt(pa)}
Nn1 a code mid vss nmos_rvt l=20n nfin={na} delvtrand={mismatch_vt(na)}
Nn2 mid term_en vss vss nmos_rvt l=20n nfin={na} delvtrand={mismatch_vt(na)}
Np3 b a vdd vdd pmos_rvt l=20n nfin={pb} delvtrand={mismatch_vt(pb)}
Nn3 b a vss vss nmos_rvt l=20n nfin={nb} delvtrand={mismatch_vt(nb)}
Np4 g b vdd vdd pmos_rvt l=20n nfin={pc} delvtrand={mismatch_vt(pc)}
Nn4 g b vss vss nmos_rvt l=20n nfin={nc} delvtrand={mismatch_vt(nc)}
Ca a vss {cwire}
Cb b vss {cwire}
Cg g vss {cwire}
Cmid mid vss {cwire}
.ends

* pull-down: NAND, then one inverter, so the leg gate is high when the bit and term_en are high
.subckt rx_term_gate_pd code term_en g vdd vss na=2 pa=2 nc=1 pc=5
Np1 a code vdd vdd pmos_rvt l=20n nfin={pa} delvtrand={mismatch_vt(pa)}
Np2 a term_en vdd vdd pmos_rvt l=20n nfin={pa} delvtrand={mismatch_vt(pa)}
Nn1 a code mid vss nmos_rvt l=20n nfin={na} delvtrand={mismatch_vt(na)}
Nn2 mid term_en vss vss nmos_rvt l=20n nfin={na} delvtrand={mismatch_vt(na)}
Np3 g a vdd vdd pmos_rvt l=20n nfin={pc} delvtrand={mismatch_vt(pc)}
Nn3 g a vss vss nmos_rvt l=20n nfin={nc} delvtrand={mismatch_vt(nc)}
Ca a vss {cwire}
Cg g vss {cwire}
Cmid mid vss {cwire}
.ends

.subckt rx_term pad term_en tpu5 tpu4 tpu3 tpu2 tpu1 tpu0 tpd5 tpd4 tpd3 tpd2 tpd1 tpd0 vdd vss

* pull-up gate drivers, about 17, 8.5, 4.5, 2, 1 and 2 times bit 1, as their legs. The two
* inverters are half as large again as the NAND's scale, for leg gate edges of 3 to 8 ps at tt
* bit 5: the last stage's off side stronger, so the big leg leaves no more than 3 ps late
xgu5 tpu5 term_en gu5 vdd vss rx_term_gate_pu na=34 pa=17 nb=26 pb=77 nc=102 pc=63
* bits 4 and 3: NAND PMOS under scale, which holds back their turn-off
xgu4 tpu4 term_en gu4 vdd vss rx_term_gate_pu na=17 pa=7 nb=14 pb=39 nc=51 pc=26
xgu3 tpu3 term_en gu3 vdd vss rx_term_gate_pu na=9 pa=4 nb=8 pb=21 nc=27 pc=14
* bit 2: NAND PMOS over scale, its turn-off was 2 ps behind bits 4 and 3
xgu2 tpu2 term_en gu2 vdd vss rx_term_gate_pu na=4 pa=3 nb=3 pb=9 nc=12 pc=6
* bit 1: wire load weighs most here, so the inner stages are sized up from one fin
xgu1 tpu1 term_en gu1 vdd vss rx_term_gate_pu
* bit 0: its register output falls first, so the off side is sized as bit 1's
xgu0 tpu0 term_en gu0 vdd vss rx_term_gate_pu na=3 pa=2 nb=3 pb=9 nc=14 pc=5

* pull-down gate drivers, the same scale
* bit 5: off side sized up, the big leg turned off about 2 ps late at ff
xgd5 tpd5 term_en gd5 vdd vss rx_term_gate_pd na=34 pa=17 nc=19 pc=56
xgd4 tpd4 term_en gd4 vdd vss rx_term_gate_pd na=17 pa=9 nc=9 pc=26
* bits 3 and 2: on side a little under scale, they turned on first
xgd3 tpd3 term_en gd3 vdd vss rx_term_gate_pd na=9 pa=5 nc=5 pc=13
xgd2 tpd2 term_en gd2 vdd vss rx_term_gate_pd na=4 pa=2 nc=2 pc=4
xgd1 tpd1 term_en gd1 vdd vss rx_term_gate_pd
xgd0 tpd0 term_en gd0 vdd vss rx_term_gate_pd na=4 pa=2 nc=2 pc=5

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
