* chan_short: 1.8 mm trace of the long channel's cross-section, no neighbours

* Plain values, the same at every corner, as in chan_long. With no neighbours the mutual
* capacitance of the long victim goes to ground, so C is unchanged.

* one 0.1 mm section
.subckt chan_short_section tx rx vss
R0 tx n1 0.518
L0 n1 n2 27.8p
R1 n2 n3 0.157
L1 n2 n3 6.24p
R2 n3 n4 0.0991
L2 n3 n4 1.31p
R3 n4 n5 0.492
L3 n4 n5 2.17p
R4 n5 rx 1.03
L4 n5 rx 1.51p
C0 rx vss 12.7f
Rd rx nd 10.2k
Cd nd vss 0.78f
.ends chan_short_section

.subckt chan_short tx rx vss
X1 tx n1 vss chan_short_section
X2 n1 n2 vss chan_short_section
X3 n2 n3 vss chan_short_section
X4 n3 n4 vss chan_short_section
X5 n4 n5 vss chan_short_section
X6 n5 n6 vss chan_short_section
X7 n6 n7 vss chan_short_section
X8 n7 n8 vss chan_short_section
X9 n8 n9 vss chan_short_section
X10 n9 n10 vss chan_short_section
X11 n10 n11 vss chan_short_section
X12 n11 n12 vss chan_short_section
X13 n12 n13 vss chan_short_section
X14 n13 n14 vss chan_short_section
X15 n14 n15 vss chan_short_section
X16 n15 n16 vss chan_short_section
X17 n16 n17 vss chan_short_section
X18 n17 rx vss chan_short_section
.ends chan_short
