v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a and b are captured together at falling ck; y shows a while ck is low, then b while ck is high, so a goes first} -300 -460 0 0 0.25 0.25 {}
T {b is retimed half a cycle by a second latch. Each latch opens as its input to the select stage is deselected, so the select edges alone set the output edges} -300 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=ckb}
C {devices/opin.sym} -300 -140 0 0 {name=p5 lab=y}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=vss}
T {latch on a, transparent while ck is high} 0 -100 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 extra=""}
T {2 fins: input pass gate} 40 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ckb}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=al1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=a}
C {symbols/nfet.sym} 0 120 0 0 {name=N2 model=nmos_lvt nfin=2 extra=""}
T {2 fins: as N1} 40 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 120 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 20 90 0 0 {name=l6 lab=al1}
C {devices/lab_pin.sym} 20 120 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=a}
C {symbols/pfet.sym} 200 0 0 0 {name=N3 model=pmos_lvt nfin=2 extra=""}
T {2 fins: drives al3} 240 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=al1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l10 lab=al2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l12 lab=vdd}
C {symbols/nfet.sym} 200 120 0 0 {name=N4 model=nmos_lvt nfin=2 extra=""}
T {2 fins: as N3} 240 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 120 0 0 {name=l13 lab=al1}
C {devices/lab_pin.sym} 220 90 0 0 {name=l14 lab=al2}
C {devices/lab_pin.sym} 220 120 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 150 0 0 {name=l16 lab=vss}
C {symbols/pfet.sym} 400 0 0 0 {name=N5 model=pmos_lvt nfin=2 extra=""}
T {2 fins: al3 is the keeper and the a input of the 4-fin select stage} 440 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 lab=al2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l18 lab=al3}
C {devices/lab_pin.sym} 420 0 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l20 lab=vdd}
C {symbols/nfet.sym} 400 120 0 0 {name=N6 model=nmos_lvt nfin=2 extra=""}
T {2 fins: as N5} 440 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 120 0 0 {name=l21 lab=al2}
C {devices/lab_pin.sym} 420 90 0 0 {name=l22 lab=al3}
C {devices/lab_pin.sym} 420 120 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l24 lab=vss}
C {symbols/pfet.sym} 600 0 0 0 {name=N7 model=pmos_lvt nfin=1 extra=""}
T {1 fin: keeper gate, closed while ck is low} 640 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 lab=ck}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l26 lab=al1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l28 lab=al3}
C {symbols/nfet.sym} 600 120 0 0 {name=N8 model=nmos_lvt nfin=1 extra=""}
T {1 fin: as N7} 640 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 120 0 0 {name=l29 lab=ckb}
C {devices/lab_pin.sym} 620 90 0 0 {name=l30 lab=al1}
C {devices/lab_pin.sym} 620 120 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=l32 lab=al3}
T {first latch on b, transparent while ck is high} 0 260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 360 0 0 {name=N9 model=pmos_lvt nfin=2 extra=""}
T {2 fins: as N1} 40 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 360 0 0 {name=l33 lab=ckb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l34 lab=bm1}
C {devices/lab_pin.sym} 20 360 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 390 0 0 {name=l36 lab=b}
C {symbols/nfet.sym} 0 480 0 0 {name=N10 model=nmos_lvt nfin=2 extra=""}
T {2 fins: as N1} 40 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 480 0 0 {name=l37 lab=ck}
C {devices/lab_pin.sym} 20 450 0 0 {name=l38 lab=bm1}
C {devices/lab_pin.sym} 20 480 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 510 0 0 {name=l40 lab=b}
C {symbols/pfet.sym} 200 360 0 0 {name=N11 model=pmos_lvt nfin=2 extra=""}
T {2 fins: drives the second latch} 240 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 360 0 0 {name=l41 lab=bm1}
C {devices/lab_pin.sym} 220 330 0 0 {name=l42 lab=bm2}
C {devices/lab_pin.sym} 220 360 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 220 390 0 0 {name=l44 lab=vdd}
C {symbols/nfet.sym} 200 480 0 0 {name=N12 model=nmos_lvt nfin=2 extra=""}
T {2 fins: as N11} 240 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 480 0 0 {name=l45 lab=bm1}
C {devices/lab_pin.sym} 220 450 0 0 {name=l46 lab=bm2}
C {devices/lab_pin.sym} 220 480 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 220 510 0 0 {name=l48 lab=vss}
C {symbols/pfet.sym} 400 360 0 0 {name=N13 model=pmos_lvt nfin=1 extra=""}
T {1 fin: keeper inverter} 440 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 360 0 0 {name=l49 lab=bm2}
C {devices/lab_pin.sym} 420 330 0 0 {name=l50 lab=bm3}
C {devices/lab_pin.sym} 420 360 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 420 390 0 0 {name=l52 lab=vdd}
C {symbols/nfet.sym} 400 480 0 0 {name=N14 model=nmos_lvt nfin=1 extra=""}
T {1 fin: as N13} 440 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 480 0 0 {name=l53 lab=bm2}
C {devices/lab_pin.sym} 420 450 0 0 {name=l54 lab=bm3}
C {devices/lab_pin.sym} 420 480 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 510 0 0 {name=l56 lab=vss}
C {symbols/pfet.sym} 600 360 0 0 {name=N15 model=pmos_lvt nfin=1 extra=""}
T {1 fin: keeper gate, closed while ck is low} 640 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 360 0 0 {name=l57 lab=ck}
C {devices/lab_pin.sym} 620 330 0 0 {name=l58 lab=bm1}
C {devices/lab_pin.sym} 620 360 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 620 390 0 0 {name=l60 lab=bm3}
C {symbols/nfet.sym} 600 480 0 0 {name=N16 model=nmos_lvt nfin=1 extra=""}
T {1 fin: as N15} 640 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 480 0 0 {name=l61 lab=ckb}
C {devices/lab_pin.sym} 620 450 0 0 {name=l62 lab=bm1}
C {devices/lab_pin.sym} 620 480 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 510 0 0 {name=l64 lab=bm3}
T {second latch on b, transparent while ck is low} 0 620 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 720 0 0 {name=N17 model=pmos_lvt nfin=2 extra=""}
T {2 fins: as N1} 40 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 720 0 0 {name=l65 lab=ck}
C {devices/lab_pin.sym} 20 690 0 0 {name=l66 lab=bl1}
C {devices/lab_pin.sym} 20 720 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l68 lab=bm2}
C {symbols/nfet.sym} 0 840 0 0 {name=N18 model=nmos_lvt nfin=2 extra=""}
T {2 fins: as N1} 40 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 840 0 0 {name=l69 lab=ckb}
C {devices/lab_pin.sym} 20 810 0 0 {name=l70 lab=bl1}
C {devices/lab_pin.sym} 20 840 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 870 0 0 {name=l72 lab=bm2}
C {symbols/pfet.sym} 200 720 0 0 {name=N19 model=pmos_lvt nfin=2 extra=""}
T {2 fins: bl2 is the b input of the 4-fin select stage} 240 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 720 0 0 {name=l73 lab=bl1}
C {devices/lab_pin.sym} 220 690 0 0 {name=l74 lab=bl2}
C {devices/lab_pin.sym} 220 720 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 220 750 0 0 {name=l76 lab=vdd}
C {symbols/nfet.sym} 200 840 0 0 {name=N20 model=nmos_lvt nfin=2 extra=""}
T {2 fins: as N19} 240 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 840 0 0 {name=l77 lab=bl1}
C {devices/lab_pin.sym} 220 810 0 0 {name=l78 lab=bl2}
C {devices/lab_pin.sym} 220 840 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 220 870 0 0 {name=l80 lab=vss}
C {symbols/pfet.sym} 400 720 0 0 {name=N21 model=pmos_lvt nfin=1 extra=""}
T {1 fin: keeper inverter} 440 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 720 0 0 {name=l81 lab=bl2}
C {devices/lab_pin.sym} 420 690 0 0 {name=l82 lab=bl3}
C {devices/lab_pin.sym} 420 720 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 420 750 0 0 {name=l84 lab=vdd}
C {symbols/nfet.sym} 400 840 0 0 {name=N22 model=nmos_lvt nfin=1 extra=""}
T {1 fin: as N21} 440 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 840 0 0 {name=l85 lab=bl2}
C {devices/lab_pin.sym} 420 810 0 0 {name=l86 lab=bl3}
C {devices/lab_pin.sym} 420 840 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 420 870 0 0 {name=l88 lab=vss}
C {symbols/pfet.sym} 600 720 0 0 {name=N23 model=pmos_lvt nfin=1 extra=""}
T {1 fin: keeper gate, closed while ck is high} 640 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 720 0 0 {name=l89 lab=ckb}
C {devices/lab_pin.sym} 620 690 0 0 {name=l90 lab=bl1}
C {devices/lab_pin.sym} 620 720 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 620 750 0 0 {name=l92 lab=bl3}
C {symbols/nfet.sym} 600 840 0 0 {name=N24 model=nmos_lvt nfin=1 extra=""}
T {1 fin: as N23} 640 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 840 0 0 {name=l93 lab=ck}
C {devices/lab_pin.sym} 620 810 0 0 {name=l94 lab=bl1}
C {devices/lab_pin.sym} 620 840 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 620 870 0 0 {name=l96 lab=bl3}
T {select stage, two clocked inverters on yn; the clock devices sit next to yn} 0 980 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 1080 0 0 {name=N25 model=pmos_lvt nfin=5 extra=""}
T {5 fins: the pmos pair in series pulls yn up as fast as the 4-fin nmos pair pulls it down, at ss too} 40 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l97 lab=al3}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l98 lab=pa}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l100 lab=vdd}
C {symbols/pfet.sym} 200 1080 0 0 {name=N26 model=pmos_lvt nfin=5 extra=""}
T {5 fins: a selected while ck is low} 240 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 1080 0 0 {name=l101 lab=ck}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l102 lab=yn}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l104 lab=pa}
C {symbols/nfet.sym} 200 1200 0 0 {name=N27 model=nmos_lvt nfin=4 extra=""}
T {4 fins: n side of the a select} 240 1160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l105 lab=ckb}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l106 lab=yn}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l108 lab=na}
C {symbols/nfet.sym} 0 1200 0 0 {name=N28 model=nmos_lvt nfin=4 extra=""}
T {4 fins: a into the nmos pair} 40 1160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l109 lab=al3}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l110 lab=na}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l112 lab=vss}
C {symbols/pfet.sym} 400 1080 0 0 {name=N29 model=pmos_lvt nfin=5 extra=""}
T {5 fins: as N25} 440 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 1080 0 0 {name=l113 lab=bl2}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l114 lab=pb}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 420 1110 0 0 {name=l116 lab=vdd}
C {symbols/pfet.sym} 600 1080 0 0 {name=N30 model=pmos_lvt nfin=5 extra=""}
T {5 fins: b selected while ck is high} 640 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l117 lab=ckb}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l118 lab=yn}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 620 1110 0 0 {name=l120 lab=pb}
C {symbols/nfet.sym} 600 1200 0 0 {name=N31 model=nmos_lvt nfin=4 extra=""}
T {4 fins: as N27} 640 1160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l121 lab=ck}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l122 lab=yn}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l124 lab=nb}
C {symbols/nfet.sym} 400 1200 0 0 {name=N32 model=nmos_lvt nfin=4 extra=""}
T {4 fins: as N28} 440 1160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l125 lab=bl2}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l126 lab=nb}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l128 lab=vss}
C {symbols/pfet.sym} 800 1080 0 0 {name=N33 model=pmos_lvt nfin=8 extra=""}
T {8 fins: y into the driver's input buffer and its wire} 840 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 1080 0 0 {name=l129 lab=yn}
C {devices/lab_pin.sym} 820 1050 0 0 {name=l130 lab=y}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 820 1110 0 0 {name=l132 lab=vdd}
C {symbols/nfet.sym} 800 1200 0 0 {name=N34 model=nmos_lvt nfin=8 extra=""}
T {8 fins: as N33} 840 1160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l133 lab=yn}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l134 lab=y}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l136 lab=vss}
T {wire loads} 0 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1440 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l137 lab=al1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 100 1440 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 100 1410 0 0 {name=l139 lab=al2}
C {devices/lab_pin.sym} 100 1470 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 200 1440 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 200 1410 0 0 {name=l141 lab=al3}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l142 lab=vss}
C {devices/capa.sym} 300 1440 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 1410 0 0 {name=l143 lab=bm1}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l144 lab=vss}
C {devices/capa.sym} 400 1440 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 400 1410 0 0 {name=l145 lab=bm2}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l146 lab=vss}
C {devices/capa.sym} 500 1440 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 500 1410 0 0 {name=l147 lab=bm3}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l148 lab=vss}
C {devices/capa.sym} 600 1440 0 0 {name=C7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 1410 0 0 {name=l149 lab=bl1}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l150 lab=vss}
C {devices/capa.sym} 700 1440 0 0 {name=C8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 700 1410 0 0 {name=l151 lab=bl2}
C {devices/lab_pin.sym} 700 1470 0 0 {name=l152 lab=vss}
C {devices/capa.sym} 800 1440 0 0 {name=C9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l153 lab=bl3}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l154 lab=vss}
C {devices/capa.sym} 900 1440 0 0 {name=C10 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 900 1410 0 0 {name=l155 lab=pa}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l156 lab=vss}
C {devices/capa.sym} 1000 1440 0 0 {name=C11 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1000 1410 0 0 {name=l157 lab=na}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l158 lab=vss}
C {devices/capa.sym} 1100 1440 0 0 {name=C12 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1100 1410 0 0 {name=l159 lab=pb}
C {devices/lab_pin.sym} 1100 1470 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 1200 1440 0 0 {name=C13 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 1410 0 0 {name=l161 lab=nb}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l162 lab=vss}
C {devices/capa.sym} 1300 1440 0 0 {name=C14 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1300 1410 0 0 {name=l163 lab=yn}
C {devices/lab_pin.sym} 1300 1470 0 0 {name=l164 lab=vss}
C {devices/capa.sym} 1400 1440 0 0 {name=C15 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1400 1410 0 0 {name=l165 lab=y}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l166 lab=vss}
