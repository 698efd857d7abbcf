v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master transparent while ck is low, slave while ck is high, so q toggles on rising ck} -300 -420 0 0 0.25 0.25 {}
T {rst enters both NOR gates, so it holds q low even when the clock of this stage is stopped by the stage before} -300 -380 0 0 0.25 0.25 {}
T {qb goes through a pass gate so that q and qb each take two stages from s2} -300 -340 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -260 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -300 -220 0 0 {name=p2 lab=ckb}
C {devices/ipin.sym} -300 -180 0 0 {name=p3 lab=rst}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=q}
C {devices/opin.sym} -300 -100 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -300 -60 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -20 0 0 {name=p7 lab=vss}
T {master} 0 -100 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 extra=""}
T {2 fins: input gate, twice the keeper so it overdrives it} 40 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=m1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=sf}
C {symbols/nfet.sym} 0 120 0 0 {name=N2 model=nmos_lvt nfin=2 extra=""}
T {2 fins: as N1} 40 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 120 0 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 20 90 0 0 {name=l6 lab=m1}
C {devices/lab_pin.sym} 20 120 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=sf}
C {symbols/pfet.sym} 200 0 0 0 {name=N3 model=pmos_lvt nfin=4 extra=""}
T {4 fins: two in series against 2 NMOS fins} 240 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=rst}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l10 lab=mr}
C {devices/lab_pin.sym} 220 0 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l12 lab=vdd}
C {symbols/pfet.sym} 400 0 0 0 {name=N4 model=pmos_lvt nfin=4 extra=""}
T {4 fins: as N3} 440 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l13 lab=m1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l14 lab=m2}
C {devices/lab_pin.sym} 420 0 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l16 lab=mr}
C {symbols/nfet.sym} 200 120 0 0 {name=N5 model=nmos_lvt nfin=2 extra=""}
T {2 fins: reset pull-down} 240 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 120 0 0 {name=l17 lab=rst}
C {devices/lab_pin.sym} 220 90 0 0 {name=l18 lab=m2}
C {devices/lab_pin.sym} 220 120 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 150 0 0 {name=l20 lab=vss}
C {symbols/nfet.sym} 400 120 0 0 {name=N6 model=nmos_lvt nfin=2 extra=""}
T {2 fins: drives m2 and the slave gate} 440 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 120 0 0 {name=l21 lab=m1}
C {devices/lab_pin.sym} 420 90 0 0 {name=l22 lab=m2}
C {devices/lab_pin.sym} 420 120 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l24 lab=vss}
C {symbols/pfet.sym} 600 0 0 0 {name=N7 model=pmos_lvt nfin=1 extra=""}
T {1 fin: keeper inverter, overdriven by N1 and N2} 640 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 lab=m2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l26 lab=mf}
C {devices/lab_pin.sym} 620 0 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l28 lab=vdd}
C {symbols/nfet.sym} 600 120 0 0 {name=N8 model=nmos_lvt nfin=1 extra=""}
T {1 fin: as N7} 640 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 120 0 0 {name=l29 lab=m2}
C {devices/lab_pin.sym} 620 90 0 0 {name=l30 lab=mf}
C {devices/lab_pin.sym} 620 120 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=l32 lab=vss}
C {symbols/pfet.sym} 800 0 0 0 {name=N9 model=pmos_lvt nfin=1 extra=""}
T {1 fin: keeper gate, closed while ck is high} 840 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 0 0 0 {name=l33 lab=ckb}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l34 lab=m1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l36 lab=mf}
C {symbols/nfet.sym} 800 120 0 0 {name=N10 model=nmos_lvt nfin=1 extra=""}
T {1 fin: as N9} 840 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 120 0 0 {name=l37 lab=ck}
C {devices/lab_pin.sym} 820 90 0 0 {name=l38 lab=m1}
C {devices/lab_pin.sym} 820 120 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 150 0 0 {name=l40 lab=mf}
T {slave} 0 260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 360 0 0 {name=N11 model=pmos_lvt nfin=2 extra=""}
T {2 fins: as N1} 40 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 360 0 0 {name=l41 lab=ckb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l42 lab=s1}
C {devices/lab_pin.sym} 20 360 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 390 0 0 {name=l44 lab=m2}
C {symbols/nfet.sym} 0 480 0 0 {name=N12 model=nmos_lvt nfin=2 extra=""}
T {2 fins: as N1} 40 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 480 0 0 {name=l45 lab=ck}
C {devices/lab_pin.sym} 20 450 0 0 {name=l46 lab=s1}
C {devices/lab_pin.sym} 20 480 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 510 0 0 {name=l48 lab=m2}
C {symbols/pfet.sym} 200 360 0 0 {name=N13 model=pmos_lvt nfin=4 extra=""}
T {4 fins: as N3} 240 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 360 0 0 {name=l49 lab=rst}
C {devices/lab_pin.sym} 220 330 0 0 {name=l50 lab=sr}
C {devices/lab_pin.sym} 220 360 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 220 390 0 0 {name=l52 lab=vdd}
C {symbols/pfet.sym} 400 360 0 0 {name=N14 model=pmos_lvt nfin=4 extra=""}
T {4 fins: as N3} 440 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 360 0 0 {name=l53 lab=s1}
C {devices/lab_pin.sym} 420 330 0 0 {name=l54 lab=s2}
C {devices/lab_pin.sym} 420 360 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 420 390 0 0 {name=l56 lab=sr}
C {symbols/nfet.sym} 200 480 0 0 {name=N15 model=nmos_lvt nfin=2 extra=""}
T {2 fins: reset pull-down} 240 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 480 0 0 {name=l57 lab=rst}
C {devices/lab_pin.sym} 220 450 0 0 {name=l58 lab=s2}
C {devices/lab_pin.sym} 220 480 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 220 510 0 0 {name=l60 lab=vss}
C {symbols/nfet.sym} 400 480 0 0 {name=N16 model=nmos_lvt nfin=2 extra=""}
T {2 fins: as N6} 440 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 480 0 0 {name=l61 lab=s1}
C {devices/lab_pin.sym} 420 450 0 0 {name=l62 lab=s2}
C {devices/lab_pin.sym} 420 480 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 420 510 0 0 {name=l64 lab=vss}
C {symbols/pfet.sym} 600 360 0 0 {name=N17 model=pmos_lvt nfin=2 extra=""}
T {2 fins: sf feeds the master input, the keeper and q} 640 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 360 0 0 {name=l65 lab=s2}
C {devices/lab_pin.sym} 620 330 0 0 {name=l66 lab=sf}
C {devices/lab_pin.sym} 620 360 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 620 390 0 0 {name=l68 lab=vdd}
C {symbols/nfet.sym} 600 480 0 0 {name=N18 model=nmos_lvt nfin=2 extra=""}
T {2 fins: as N17} 640 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 480 0 0 {name=l69 lab=s2}
C {devices/lab_pin.sym} 620 450 0 0 {name=l70 lab=sf}
C {devices/lab_pin.sym} 620 480 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 620 510 0 0 {name=l72 lab=vss}
C {symbols/pfet.sym} 800 360 0 0 {name=N19 model=pmos_lvt nfin=1 extra=""}
T {1 fin: keeper gate, closed while ck is low} 840 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 360 0 0 {name=l73 lab=ck}
C {devices/lab_pin.sym} 820 330 0 0 {name=l74 lab=s1}
C {devices/lab_pin.sym} 820 360 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 820 390 0 0 {name=l76 lab=sf}
C {symbols/nfet.sym} 800 480 0 0 {name=N20 model=nmos_lvt nfin=1 extra=""}
T {1 fin: as N19} 840 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 480 0 0 {name=l77 lab=ckb}
C {devices/lab_pin.sym} 820 450 0 0 {name=l78 lab=s1}
C {devices/lab_pin.sym} 820 480 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 820 510 0 0 {name=l80 lab=sf}
T {outputs} 0 620 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 720 0 0 {name=N21 model=pmos_lvt nfin=4 extra=""}
T {4 fins: q clocks the next divider, two muxes and a buffer} 40 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 720 0 0 {name=l81 lab=sf}
C {devices/lab_pin.sym} 20 690 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 20 720 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l84 lab=vdd}
C {symbols/nfet.sym} 0 840 0 0 {name=N22 model=nmos_lvt nfin=4 extra=""}
T {4 fins: as N21} 40 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 840 0 0 {name=l85 lab=sf}
C {devices/lab_pin.sym} 20 810 0 0 {name=l86 lab=q}
C {devices/lab_pin.sym} 20 840 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 870 0 0 {name=l88 lab=vss}
C {symbols/pfet.sym} 200 720 0 0 {name=N23 model=pmos_lvt nfin=2 extra=""}
T {2 fins: pass gate tied on, matches the delay of N17 and N18} 240 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 720 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 220 690 0 0 {name=l90 lab=t1}
C {devices/lab_pin.sym} 220 720 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 220 750 0 0 {name=l92 lab=s2}
C {symbols/nfet.sym} 200 840 0 0 {name=N24 model=nmos_lvt nfin=2 extra=""}
T {2 fins: as N23} 240 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 840 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 220 810 0 0 {name=l94 lab=t1}
C {devices/lab_pin.sym} 220 840 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 220 870 0 0 {name=l96 lab=s2}
C {symbols/pfet.sym} 400 720 0 0 {name=N25 model=pmos_lvt nfin=4 extra=""}
T {4 fins: same load as q} 440 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 720 0 0 {name=l97 lab=t1}
C {devices/lab_pin.sym} 420 690 0 0 {name=l98 lab=qb}
C {devices/lab_pin.sym} 420 720 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 420 750 0 0 {name=l100 lab=vdd}
C {symbols/nfet.sym} 400 840 0 0 {name=N26 model=nmos_lvt nfin=4 extra=""}
T {4 fins: as N25} 440 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 840 0 0 {name=l101 lab=t1}
C {devices/lab_pin.sym} 420 810 0 0 {name=l102 lab=qb}
C {devices/lab_pin.sym} 420 840 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 420 870 0 0 {name=l104 lab=vss}
C {symbols/pfet.sym} 600 720 0 0 {name=N27 model=pmos_lvt nfin=1 extra=""}
T {1 fin: weak cross-coupled pair pulls the q and qb crossings together} 640 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 720 0 0 {name=l105 lab=q}
C {devices/lab_pin.sym} 620 690 0 0 {name=l106 lab=qb}
C {devices/lab_pin.sym} 620 720 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 620 750 0 0 {name=l108 lab=vdd}
C {symbols/nfet.sym} 600 840 0 0 {name=N28 model=nmos_lvt nfin=1 extra=""}
T {1 fin: as N27} 640 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 840 0 0 {name=l109 lab=q}
C {devices/lab_pin.sym} 620 810 0 0 {name=l110 lab=qb}
C {devices/lab_pin.sym} 620 840 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 620 870 0 0 {name=l112 lab=vss}
C {symbols/pfet.sym} 800 720 0 0 {name=N29 model=pmos_lvt nfin=1 extra=""}
T {1 fin: as N27} 840 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 720 0 0 {name=l113 lab=qb}
C {devices/lab_pin.sym} 820 690 0 0 {name=l114 lab=q}
C {devices/lab_pin.sym} 820 720 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 820 750 0 0 {name=l116 lab=vdd}
C {symbols/nfet.sym} 800 840 0 0 {name=N30 model=nmos_lvt nfin=1 extra=""}
T {1 fin: as N27} 840 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 840 0 0 {name=l117 lab=qb}
C {devices/lab_pin.sym} 820 810 0 0 {name=l118 lab=q}
C {devices/lab_pin.sym} 820 840 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 820 870 0 0 {name=l120 lab=vss}
T {wire loads} 0 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1080 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 1050 0 0 {name=l121 lab=m1}
C {devices/lab_pin.sym} 0 1110 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 100 1080 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 100 1050 0 0 {name=l123 lab=m2}
C {devices/lab_pin.sym} 100 1110 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 200 1080 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 200 1050 0 0 {name=l125 lab=mr}
C {devices/lab_pin.sym} 200 1110 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 300 1080 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 1050 0 0 {name=l127 lab=mf}
C {devices/lab_pin.sym} 300 1110 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 400 1080 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 400 1050 0 0 {name=l129 lab=s1}
C {devices/lab_pin.sym} 400 1110 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 500 1080 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 500 1050 0 0 {name=l131 lab=s2}
C {devices/lab_pin.sym} 500 1110 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 600 1080 0 0 {name=C7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 1050 0 0 {name=l133 lab=sr}
C {devices/lab_pin.sym} 600 1110 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 700 1080 0 0 {name=C8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 700 1050 0 0 {name=l135 lab=sf}
C {devices/lab_pin.sym} 700 1110 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 800 1080 0 0 {name=C9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 800 1050 0 0 {name=l137 lab=t1}
C {devices/lab_pin.sym} 800 1110 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 900 1080 0 0 {name=C10 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 900 1050 0 0 {name=l139 lab=q}
C {devices/lab_pin.sym} 900 1110 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 1000 1080 0 0 {name=C11 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1000 1050 0 0 {name=l141 lab=qb}
C {devices/lab_pin.sym} 1000 1110 0 0 {name=l142 lab=vss}
