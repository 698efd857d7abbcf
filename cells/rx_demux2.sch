v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qa path: flop on rising ck (a1, a2) and a latch open while ckb is high, so qa changes at rising ckb} 0 -160 0 0 0.25 0.25 {}
T {qb path: flop on rising ckb (b1, qb); both outputs change together after rising ckb, half a cycle from the edge that the next divider toggles on} 0 -120 0 0 0.25 0.25 {}
T {every latch: clocked inverter in, inverter out, clocked 1-fin inverter back} 0 -80 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ckb}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=qa}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
T {latch a1, open while ck is low} -200 -20 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a1_p1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: 2 GHz and 4 GHz stages pass data in 20 ps at ss} 60 -60 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=a1_m}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=a1_p1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {2 fins: in series with N1} 360 -60 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=a1_m}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=a1_n1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {2 fins: in series with N4} 660 -60 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 900 0 0 0 {name=N4 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=a1_n1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {2 fins: matches N1} 960 -60 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1200 0 0 0 {name=N5 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=a1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=a1_m}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {2 fins: drives the next latch} 1260 -60 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1500 0 0 0 {name=N6 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=a1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=a1_m}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {2 fins: with N5} 1560 -60 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1800 0 0 0 {name=N7 model=pmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=a1_p2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=a1}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {1 fin RVT: holding only} 1860 -60 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2100 0 0 0 {name=N8 model=pmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=a1_m}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=ckb}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=a1_p2}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {1 fin RVT: holding only} 2160 -60 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2400 0 0 0 {name=N9 model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l33 lab=a1_m}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l34 lab=ck}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l35 lab=a1_n2}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l36 lab=vss}
T {1 fin RVT: holding only} 2460 -60 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2700 0 0 0 {name=N10 model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l37 lab=a1_n2}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l38 lab=a1}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l40 lab=vss}
T {1 fin RVT: holding only} 2760 -60 0 0 0.15 0.15 {}
T {latch a2, open while ck is high} -200 280 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 300 0 0 {name=N11 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 20 270 0 0 {name=l41 lab=a2_p1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l42 lab=a1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l44 lab=vdd}
T {2 fins: as N1} 60 240 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 300 300 0 0 {name=N12 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 320 270 0 0 {name=l45 lab=a2_m}
C {devices/lab_pin.sym} 280 300 0 0 {name=l46 lab=ckb}
C {devices/lab_pin.sym} 320 330 0 0 {name=l47 lab=a2_p1}
C {devices/lab_pin.sym} 320 300 0 0 {name=l48 lab=vdd}
T {2 fins: as N2} 360 240 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 600 300 0 0 {name=N13 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 620 270 0 0 {name=l49 lab=a2_m}
C {devices/lab_pin.sym} 580 300 0 0 {name=l50 lab=ck}
C {devices/lab_pin.sym} 620 330 0 0 {name=l51 lab=a2_n1}
C {devices/lab_pin.sym} 620 300 0 0 {name=l52 lab=vss}
T {2 fins: as N3} 660 240 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 900 300 0 0 {name=N14 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 920 270 0 0 {name=l53 lab=a2_n1}
C {devices/lab_pin.sym} 880 300 0 0 {name=l54 lab=a1}
C {devices/lab_pin.sym} 920 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 920 300 0 0 {name=l56 lab=vss}
T {2 fins: as N4} 960 240 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1200 300 0 0 {name=N15 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l57 lab=a2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l58 lab=a2_m}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l60 lab=vdd}
T {2 fins: as N5} 1260 240 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1500 300 0 0 {name=N16 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l61 lab=a2}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l62 lab=a2_m}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l64 lab=vss}
T {2 fins: as N6} 1560 240 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1800 300 0 0 {name=N17 model=pmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l65 lab=a2_p2}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l66 lab=a2}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l68 lab=vdd}
T {1 fin RVT: holding only} 1860 240 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2100 300 0 0 {name=N18 model=pmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l69 lab=a2_m}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l70 lab=ck}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l71 lab=a2_p2}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l72 lab=vdd}
T {1 fin RVT: holding only} 2160 240 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2400 300 0 0 {name=N19 model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l73 lab=a2_m}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l74 lab=ckb}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l75 lab=a2_n2}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l76 lab=vss}
T {1 fin RVT: holding only} 2460 240 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2700 300 0 0 {name=N20 model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l77 lab=a2_n2}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l78 lab=a2}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l80 lab=vss}
T {1 fin RVT: holding only} 2760 240 0 0 0.15 0.15 {}
T {latch a3, open while ck is low} -200 580 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 600 0 0 {name=N21 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 20 570 0 0 {name=l81 lab=a3_p1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l82 lab=a2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l84 lab=vdd}
T {2 fins: as N1} 60 540 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 300 600 0 0 {name=N22 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 320 570 0 0 {name=l85 lab=a3_m}
C {devices/lab_pin.sym} 280 600 0 0 {name=l86 lab=ck}
C {devices/lab_pin.sym} 320 630 0 0 {name=l87 lab=a3_p1}
C {devices/lab_pin.sym} 320 600 0 0 {name=l88 lab=vdd}
T {2 fins: as N2} 360 540 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 600 600 0 0 {name=N23 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 620 570 0 0 {name=l89 lab=a3_m}
C {devices/lab_pin.sym} 580 600 0 0 {name=l90 lab=ckb}
C {devices/lab_pin.sym} 620 630 0 0 {name=l91 lab=a3_n1}
C {devices/lab_pin.sym} 620 600 0 0 {name=l92 lab=vss}
T {2 fins: as N3} 660 540 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 900 600 0 0 {name=N24 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 920 570 0 0 {name=l93 lab=a3_n1}
C {devices/lab_pin.sym} 880 600 0 0 {name=l94 lab=a2}
C {devices/lab_pin.sym} 920 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=l96 lab=vss}
T {2 fins: as N4} 960 540 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1200 600 0 0 {name=N25 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l97 lab=qa}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l98 lab=a3_m}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l100 lab=vdd}
T {2 fins: a kit flop D pin or one latch, 10 ps at ss} 1260 540 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1500 600 0 0 {name=N26 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l101 lab=qa}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l102 lab=a3_m}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l104 lab=vss}
T {2 fins: with N25} 1560 540 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1800 600 0 0 {name=N27 model=pmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l105 lab=a3_p2}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l106 lab=qa}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l108 lab=vdd}
T {1 fin RVT: holding only} 1860 540 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2100 600 0 0 {name=N28 model=pmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l109 lab=a3_m}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l110 lab=ckb}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l111 lab=a3_p2}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l112 lab=vdd}
T {1 fin RVT: holding only} 2160 540 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2400 600 0 0 {name=N29 model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l113 lab=a3_m}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l114 lab=ck}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l115 lab=a3_n2}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l116 lab=vss}
T {1 fin RVT: holding only} 2460 540 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2700 600 0 0 {name=N30 model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l117 lab=a3_n2}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l118 lab=qa}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l120 lab=vss}
T {1 fin RVT: holding only} 2760 540 0 0 0.15 0.15 {}
T {latch b1, open while ck is high} -200 880 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 900 0 0 {name=N31 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 20 870 0 0 {name=l121 lab=b1_p1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l122 lab=d}
C {devices/lab_pin.sym} 20 930 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 0 {name=l124 lab=vdd}
T {2 fins: as N1, the same load on d as latch a1} 60 840 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 300 900 0 0 {name=N32 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 320 870 0 0 {name=l125 lab=b1_m}
C {devices/lab_pin.sym} 280 900 0 0 {name=l126 lab=ckb}
C {devices/lab_pin.sym} 320 930 0 0 {name=l127 lab=b1_p1}
C {devices/lab_pin.sym} 320 900 0 0 {name=l128 lab=vdd}
T {2 fins: as N2} 360 840 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 600 900 0 0 {name=N33 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 620 870 0 0 {name=l129 lab=b1_m}
C {devices/lab_pin.sym} 580 900 0 0 {name=l130 lab=ck}
C {devices/lab_pin.sym} 620 930 0 0 {name=l131 lab=b1_n1}
C {devices/lab_pin.sym} 620 900 0 0 {name=l132 lab=vss}
T {2 fins: as N3} 660 840 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 900 900 0 0 {name=N34 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 920 870 0 0 {name=l133 lab=b1_n1}
C {devices/lab_pin.sym} 880 900 0 0 {name=l134 lab=d}
C {devices/lab_pin.sym} 920 930 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 920 900 0 0 {name=l136 lab=vss}
T {2 fins: as N4} 960 840 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1200 900 0 0 {name=N35 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l137 lab=b1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l138 lab=b1_m}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l140 lab=vdd}
T {2 fins: as N5} 1260 840 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1500 900 0 0 {name=N36 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l141 lab=b1}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l142 lab=b1_m}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l144 lab=vss}
T {2 fins: as N6} 1560 840 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1800 900 0 0 {name=N37 model=pmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l145 lab=b1_p2}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l146 lab=b1}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l148 lab=vdd}
T {1 fin RVT: holding only} 1860 840 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2100 900 0 0 {name=N38 model=pmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l149 lab=b1_m}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l150 lab=ck}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l151 lab=b1_p2}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l152 lab=vdd}
T {1 fin RVT: holding only} 2160 840 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2400 900 0 0 {name=N39 model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l153 lab=b1_m}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l154 lab=ckb}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l155 lab=b1_n2}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l156 lab=vss}
T {1 fin RVT: holding only} 2460 840 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2700 900 0 0 {name=N40 model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 2720 870 0 0 {name=l157 lab=b1_n2}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l158 lab=b1}
C {devices/lab_pin.sym} 2720 930 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2720 900 0 0 {name=l160 lab=vss}
T {1 fin RVT: holding only} 2760 840 0 0 0.15 0.15 {}
T {latch b2, open while ck is low} -200 1180 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 1200 0 0 {name=N41 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l161 lab=b2_p1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l162 lab=b1}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l164 lab=vdd}
T {2 fins: as N1} 60 1140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 300 1200 0 0 {name=N42 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l165 lab=b2_m}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l166 lab=ck}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l167 lab=b2_p1}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l168 lab=vdd}
T {2 fins: as N2} 360 1140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 600 1200 0 0 {name=N43 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l169 lab=b2_m}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l170 lab=ckb}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l171 lab=b2_n1}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l172 lab=vss}
T {2 fins: as N3} 660 1140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 900 1200 0 0 {name=N44 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l173 lab=b2_n1}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l174 lab=b1}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l176 lab=vss}
T {2 fins: as N4} 960 1140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1200 1200 0 0 {name=N45 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l177 lab=qb}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l178 lab=b2_m}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l180 lab=vdd}
T {2 fins: as N25} 1260 1140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1500 1200 0 0 {name=N46 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l181 lab=qb}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l182 lab=b2_m}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l184 lab=vss}
T {2 fins: as N26} 1560 1140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1800 1200 0 0 {name=N47 model=pmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l185 lab=b2_p2}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l186 lab=qb}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l188 lab=vdd}
T {1 fin RVT: holding only} 1860 1140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2100 1200 0 0 {name=N48 model=pmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l189 lab=b2_m}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l190 lab=ckb}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l191 lab=b2_p2}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l192 lab=vdd}
T {1 fin RVT: holding only} 2160 1140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2400 1200 0 0 {name=N49 model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l193 lab=b2_m}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l194 lab=ck}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l195 lab=b2_n2}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l196 lab=vss}
T {1 fin RVT: holding only} 2460 1140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2700 1200 0 0 {name=N50 model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 2720 1170 0 0 {name=l197 lab=b2_n2}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l198 lab=qb}
C {devices/lab_pin.sym} 2720 1230 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=l200 lab=vss}
T {1 fin RVT: holding only} 2760 1140 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1500 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l201 lab=a1_p1}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l202 lab=vss}
C {devices/capa.sym} 150 1500 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 150 1470 0 0 {name=l203 lab=a1_m}
C {devices/lab_pin.sym} 150 1530 0 0 {name=l204 lab=vss}
C {devices/capa.sym} 300 1500 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l205 lab=a1_n1}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l206 lab=vss}
C {devices/capa.sym} 450 1500 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 450 1470 0 0 {name=l207 lab=a1}
C {devices/lab_pin.sym} 450 1530 0 0 {name=l208 lab=vss}
C {devices/capa.sym} 600 1500 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l209 lab=a1_p2}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 750 1500 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 750 1470 0 0 {name=l211 lab=a1_n2}
C {devices/lab_pin.sym} 750 1530 0 0 {name=l212 lab=vss}
C {devices/capa.sym} 900 1500 0 0 {name=C7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l213 lab=a2_p1}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 1050 1500 0 0 {name=C8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1050 1470 0 0 {name=l215 lab=a2_m}
C {devices/lab_pin.sym} 1050 1530 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 1200 1500 0 0 {name=C9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l217 lab=a2_n1}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 1350 1500 0 0 {name=C10 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1350 1470 0 0 {name=l219 lab=a2}
C {devices/lab_pin.sym} 1350 1530 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 1500 1500 0 0 {name=C11 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l221 lab=a2_p2}
C {devices/lab_pin.sym} 1500 1530 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 1650 1500 0 0 {name=C12 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1650 1470 0 0 {name=l223 lab=a2_n2}
C {devices/lab_pin.sym} 1650 1530 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 1800 1500 0 0 {name=C13 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l225 lab=a3_p1}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l226 lab=vss}
C {devices/capa.sym} 1950 1500 0 0 {name=C14 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1950 1470 0 0 {name=l227 lab=a3_m}
C {devices/lab_pin.sym} 1950 1530 0 0 {name=l228 lab=vss}
C {devices/capa.sym} 2100 1500 0 0 {name=C15 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2100 1470 0 0 {name=l229 lab=a3_n1}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 0 1700 0 0 {name=C16 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l231 lab=qa}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l232 lab=vss}
C {devices/capa.sym} 150 1700 0 0 {name=C17 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 150 1670 0 0 {name=l233 lab=a3_p2}
C {devices/lab_pin.sym} 150 1730 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 300 1700 0 0 {name=C18 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 1670 0 0 {name=l235 lab=a3_n2}
C {devices/lab_pin.sym} 300 1730 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 450 1700 0 0 {name=C19 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 450 1670 0 0 {name=l237 lab=b1_p1}
C {devices/lab_pin.sym} 450 1730 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 600 1700 0 0 {name=C20 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 1670 0 0 {name=l239 lab=b1_m}
C {devices/lab_pin.sym} 600 1730 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 750 1700 0 0 {name=C21 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 750 1670 0 0 {name=l241 lab=b1_n1}
C {devices/lab_pin.sym} 750 1730 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 900 1700 0 0 {name=C22 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 900 1670 0 0 {name=l243 lab=b1}
C {devices/lab_pin.sym} 900 1730 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 1050 1700 0 0 {name=C23 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1050 1670 0 0 {name=l245 lab=b1_p2}
C {devices/lab_pin.sym} 1050 1730 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 1200 1700 0 0 {name=C24 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 1670 0 0 {name=l247 lab=b1_n2}
C {devices/lab_pin.sym} 1200 1730 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 1350 1700 0 0 {name=C25 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1350 1670 0 0 {name=l249 lab=b2_p1}
C {devices/lab_pin.sym} 1350 1730 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 1500 1700 0 0 {name=C26 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1500 1670 0 0 {name=l251 lab=b2_m}
C {devices/lab_pin.sym} 1500 1730 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 1650 1700 0 0 {name=C27 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1650 1670 0 0 {name=l253 lab=b2_n1}
C {devices/lab_pin.sym} 1650 1730 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 1800 1700 0 0 {name=C28 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1800 1670 0 0 {name=l255 lab=qb}
C {devices/lab_pin.sym} 1800 1730 0 0 {name=l256 lab=vss}
C {devices/capa.sym} 1950 1700 0 0 {name=C29 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1950 1670 0 0 {name=l257 lab=b2_p2}
C {devices/lab_pin.sym} 1950 1730 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 2100 1700 0 0 {name=C30 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2100 1670 0 0 {name=l259 lab=b2_n2}
C {devices/lab_pin.sym} 2100 1730 0 0 {name=l260 lab=vss}
