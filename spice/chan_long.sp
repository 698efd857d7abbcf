* chan_long: 5 mm victim with one coupled aggressor on each side

* The traces are the specification's channel at every corner, so their values are plain
* numbers with no rfactor, cfactor or cwire.
*
* Per mm: Rdc 5.18 Ohm, R rising as Rdc*sqrt(1 + f/10 GHz) from four R||L skin branches
* (corners 4, 12, 36 and 108 GHz), L 335 pH and C 134 fF at 8 GHz (50 Ohm, 6.7 ps/mm),
* tan delta 0.02 at 8 GHz from one Debye G-C branch at 20 GHz. Neighbours couple by
* k = 0.148 on the outer inductance and 4% of C as mutual capacitance.

* one 0.1 mm section of the three lines
.subckt chan_long_section tx rx a1tx a1rx a2tx a2rx vss

* victim
Rv0 tx v1 0.518
Lv v1 v2 27.8p
Rv1 v2 v3 0.157
Lv1 v2 v3 6.24p
Rv2 v3 v4 0.0991
Lv2 v3 v4 1.31p
Rv3 v4 v5 0.492
Lv3 v4 v5 2.17p
Rv4 v5 rx 1.03
Lv4 v5 rx 1.51p
Cv rx vss 11.7f
Rvd rx vd 10.2k
Cvd vd vss 0.78f

* aggressor 1
Ra0 a1tx a1 0.518
La a1 a2 27.8p
Ra1 a2 a3 0.157
La1 a2 a3 6.24p
Ra2 a3 a4 0.0991
La2 a3 a4 1.31p
Ra3 a4 a5 0.492
La3 a4 a5 2.17p
Ra4 a5 a1rx 1.03
La4 a5 a1rx 1.51p
Ca a1rx vss 12.2f
Rad a1rx ad 10.2k
Cad ad vss 0.78f

* aggressor 2
Rb0 a2tx b1 0.518
Lb b1 b2 27.8p
Rb1 b2 b3 0.157
Lb1 b2 b3 6.24p
Rb2 b3 b4 0.0991
Lb2 b3 b4 1.31p
Rb3 b4 b5 0.492
Lb3 b4 b5 2.17p
Rb4 b5 a2rx 1.03
Lb4 b5 a2rx 1.51p
Cb a2rx vss 12.2f
Rbd a2rx bd 10.2k
Cbd bd vss 0.78f

* coupling to the victim
Ka Lv La 0.148
Kb Lv Lb 0.148
Cma rx a1rx 0.5f
Cmb rx a2rx 0.5f
.ends chan_long_section

* 1 mm
.subckt chan_long_mm tx rx a1tx a1rx a2tx a2rx vss
X1 tx v1 a1tx a1 a2tx b1 vss chan_long_section
X2 v1 v2 a1 a2 b1 b2 vss chan_long_section
X3 v2 v3 a2 a3 b2 b3 vss chan_long_section
X4 v3 v4 a3 a4 b3 b4 vss chan_long_section
X5 v4 v5 a4 a5 b4 b5 vss chan_long_section
X6 v5 v6 a5 a6 b5 b6 vss chan_long_section
X7 v6 v7 a6 a7 b6 b7 vss chan_long_section
X8 v7 v8 a7 a8 b7 b8 vss chan_long_section
X9 v8 v9 a8 a9 b8 b9 vss chan_long_section
X10 v9 rx a9 a1rx b9 a2rx vss chan_long_section
.ends chan_long_mm

.subckt chan_long tx rx a1tx a1rx a2tx a2rx vss
X1 tx v1 a1tx a1 a2tx b1 vss chan_long_mm
X2 v1 v2 a1 a2 b1 b2 vss chan_long_mm
X3 v2 v3 a2 a3 b2 b3 vss chan_long_mm
X4 v3 v4 a3 a4 b3 b4 vss chan_long_mm
X5 v4 rx a4 a1rx b4 a2rx vss chan_long_mm
.ends chan_long
