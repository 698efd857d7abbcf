v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a and b are captured together at rising ck; y shows a while ck is low, then b while ck is high, so a goes first} -300 -460 0 0 0.25 0.25 {}
T {b waits in a latch for half a cycle. Both flops and the latch run on kd and kdb, two inverters behind ck and ckb, so their outputs change well after the select edge has passed} -300 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=ckb}
C {devices/opin.sym} -300 -140 0 0 {name=p5 lab=y}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=vss}
T {delayed local clocks} 0 -100 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=2 extra=""}
T {2 fins: one of two delay stages} 40 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=j0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=vdd}
C {symbols/nfet.sym} 0 120 0 0 {name=N2 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N1} 40 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 120 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 20 90 0 0 {name=l6 lab=j0}
C {devices/lab_pin.sym} 20 120 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
C {symbols/pfet.sym} 200 0 0 0 {name=N3 model=pmos_rvt nfin=2 extra=""}
T {2 fins: as N1} 240 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=ckb}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l10 lab=jb0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l12 lab=vdd}
C {symbols/nfet.sym} 200 120 0 0 {name=N4 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N1} 240 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 120 0 0 {name=l13 lab=ckb}
C {devices/lab_pin.sym} 220 90 0 0 {name=l14 lab=jb0}
C {devices/lab_pin.sym} 220 120 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 150 0 0 {name=l16 lab=vss}
C {symbols/pfet.sym} 400 0 0 0 {name=N5 model=pmos_rvt nfin=2 extra=""}
T {2 fins: kd drives 12 fins of pass gates} 440 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 lab=j0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l18 lab=kd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l20 lab=vdd}
C {symbols/nfet.sym} 400 120 0 0 {name=N6 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N5} 440 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 120 0 0 {name=l21 lab=j0}
C {devices/lab_pin.sym} 420 90 0 0 {name=l22 lab=kd}
C {devices/lab_pin.sym} 420 120 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l24 lab=vss}
C {symbols/pfet.sym} 600 0 0 0 {name=N7 model=pmos_rvt nfin=2 extra=""}
T {2 fins: as N5} 640 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 lab=jb0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l26 lab=kdb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l28 lab=vdd}
C {symbols/nfet.sym} 600 120 0 0 {name=N8 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N5} 640 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 120 0 0 {name=l29 lab=jb0}
C {devices/lab_pin.sym} 620 90 0 0 {name=l30 lab=kdb}
C {devices/lab_pin.sym} 620 120 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=l32 lab=vss}
T {flop on a, master transparent while kd is low} 0 260 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 360 0 0 {name=N9 model=pmos_rvt nfin=2 extra=""}
T {2 fins: input pass gate} 40 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 360 0 0 {name=l33 lab=kd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l34 lab=am1}
C {devices/lab_pin.sym} 20 360 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 390 0 0 {name=l36 lab=a}
C {symbols/nfet.sym} 0 480 0 0 {name=N10 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N9} 40 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 480 0 0 {name=l37 lab=kdb}
C {devices/lab_pin.sym} 20 450 0 0 {name=l38 lab=am1}
C {devices/lab_pin.sym} 20 480 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 510 0 0 {name=l40 lab=a}
C {symbols/pfet.sym} 200 360 0 0 {name=N11 model=pmos_rvt nfin=2 extra=""}
T {2 fins: drives the slave pass gate} 240 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 360 0 0 {name=l41 lab=am1}
C {devices/lab_pin.sym} 220 330 0 0 {name=l42 lab=am2}
C {devices/lab_pin.sym} 220 360 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 220 390 0 0 {name=l44 lab=vdd}
C {symbols/nfet.sym} 200 480 0 0 {name=N12 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N11} 240 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 480 0 0 {name=l45 lab=am1}
C {devices/lab_pin.sym} 220 450 0 0 {name=l46 lab=am2}
C {devices/lab_pin.sym} 220 480 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 220 510 0 0 {name=l48 lab=vss}
C {symbols/pfet.sym} 400 360 0 0 {name=N13 model=pmos_rvt nfin=1 extra=""}
T {1 fin: keeper inverter} 440 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 360 0 0 {name=l49 lab=am2}
C {devices/lab_pin.sym} 420 330 0 0 {name=l50 lab=am3}
C {devices/lab_pin.sym} 420 360 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 420 390 0 0 {name=l52 lab=vdd}
C {symbols/nfet.sym} 400 480 0 0 {name=N14 model=nmos_rvt nfin=1 extra=""}
T {1 fin: as N13} 440 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 480 0 0 {name=l53 lab=am2}
C {devices/lab_pin.sym} 420 450 0 0 {name=l54 lab=am3}
C {devices/lab_pin.sym} 420 480 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 510 0 0 {name=l56 lab=vss}
C {symbols/pfet.sym} 600 360 0 0 {name=N15 model=pmos_rvt nfin=1 extra=""}
T {1 fin: keeper gate, closed while kd is high} 640 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 360 0 0 {name=l57 lab=kdb}
C {devices/lab_pin.sym} 620 330 0 0 {name=l58 lab=am1}
C {devices/lab_pin.sym} 620 360 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 620 390 0 0 {name=l60 lab=am3}
C {symbols/nfet.sym} 600 480 0 0 {name=N16 model=nmos_rvt nfin=1 extra=""}
T {1 fin: as N15} 640 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 480 0 0 {name=l61 lab=kd}
C {devices/lab_pin.sym} 620 450 0 0 {name=l62 lab=am1}
C {devices/lab_pin.sym} 620 480 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 510 0 0 {name=l64 lab=am3}
C {symbols/pfet.sym} 800 360 0 0 {name=N17 model=pmos_rvt nfin=2 extra=""}
T {2 fins: slave pass gate, open while kd is high} 840 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 360 0 0 {name=l65 lab=kdb}
C {devices/lab_pin.sym} 820 330 0 0 {name=l66 lab=as1}
C {devices/lab_pin.sym} 820 360 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 820 390 0 0 {name=l68 lab=am2}
C {symbols/nfet.sym} 800 480 0 0 {name=N18 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N17} 840 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 480 0 0 {name=l69 lab=kd}
C {devices/lab_pin.sym} 820 450 0 0 {name=l70 lab=as1}
C {devices/lab_pin.sym} 820 480 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 510 0 0 {name=l72 lab=am2}
C {symbols/pfet.sym} 1000 360 0 0 {name=N19 model=pmos_rvt nfin=2 extra=""}
T {2 fins: as2 drives the a half of the select stage} 1040 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 360 0 0 {name=l73 lab=as1}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l74 lab=as2}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1020 390 0 0 {name=l76 lab=vdd}
C {symbols/nfet.sym} 1000 480 0 0 {name=N20 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N19} 1040 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 480 0 0 {name=l77 lab=as1}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l78 lab=as2}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l80 lab=vss}
C {symbols/pfet.sym} 1200 360 0 0 {name=N21 model=pmos_rvt nfin=1 extra=""}
T {1 fin: keeper inverter} 1240 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l81 lab=as2}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l82 lab=as3}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l84 lab=vdd}
C {symbols/nfet.sym} 1200 480 0 0 {name=N22 model=nmos_rvt nfin=1 extra=""}
T {1 fin: as N21} 1240 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l85 lab=as2}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l86 lab=as3}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l88 lab=vss}
C {symbols/pfet.sym} 1400 360 0 0 {name=N23 model=pmos_rvt nfin=1 extra=""}
T {1 fin: keeper gate, closed while kd is low} 1440 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l89 lab=kd}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l90 lab=as1}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l92 lab=as3}
C {symbols/nfet.sym} 1400 480 0 0 {name=N24 model=nmos_rvt nfin=1 extra=""}
T {1 fin: as N23} 1440 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l93 lab=kdb}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l94 lab=as1}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1420 510 0 0 {name=l96 lab=as3}
T {flop on b, as the flop on a} 0 620 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 720 0 0 {name=N25 model=pmos_rvt nfin=2 extra=""}
T {2 fins: as N9} 40 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 720 0 0 {name=l97 lab=kd}
C {devices/lab_pin.sym} 20 690 0 0 {name=l98 lab=bm1}
C {devices/lab_pin.sym} 20 720 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l100 lab=b}
C {symbols/nfet.sym} 0 840 0 0 {name=N26 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N9} 40 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 840 0 0 {name=l101 lab=kdb}
C {devices/lab_pin.sym} 20 810 0 0 {name=l102 lab=bm1}
C {devices/lab_pin.sym} 20 840 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 20 870 0 0 {name=l104 lab=b}
C {symbols/pfet.sym} 200 720 0 0 {name=N27 model=pmos_rvt nfin=2 extra=""}
T {2 fins: as N11} 240 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 720 0 0 {name=l105 lab=bm1}
C {devices/lab_pin.sym} 220 690 0 0 {name=l106 lab=bm2}
C {devices/lab_pin.sym} 220 720 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 220 750 0 0 {name=l108 lab=vdd}
C {symbols/nfet.sym} 200 840 0 0 {name=N28 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N11} 240 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 840 0 0 {name=l109 lab=bm1}
C {devices/lab_pin.sym} 220 810 0 0 {name=l110 lab=bm2}
C {devices/lab_pin.sym} 220 840 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 220 870 0 0 {name=l112 lab=vss}
C {symbols/pfet.sym} 400 720 0 0 {name=N29 model=pmos_rvt nfin=1 extra=""}
T {1 fin: as N13} 440 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 720 0 0 {name=l113 lab=bm2}
C {devices/lab_pin.sym} 420 690 0 0 {name=l114 lab=bm3}
C {devices/lab_pin.sym} 420 720 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 420 750 0 0 {name=l116 lab=vdd}
C {symbols/nfet.sym} 400 840 0 0 {name=N30 model=nmos_rvt nfin=1 extra=""}
T {1 fin: as N13} 440 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 840 0 0 {name=l117 lab=bm2}
C {devices/lab_pin.sym} 420 810 0 0 {name=l118 lab=bm3}
C {devices/lab_pin.sym} 420 840 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 420 870 0 0 {name=l120 lab=vss}
C {symbols/pfet.sym} 600 720 0 0 {name=N31 model=pmos_rvt nfin=1 extra=""}
T {1 fin: as N15} 640 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 720 0 0 {name=l121 lab=kdb}
C {devices/lab_pin.sym} 620 690 0 0 {name=l122 lab=bm1}
C {devices/lab_pin.sym} 620 720 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 620 750 0 0 {name=l124 lab=bm3}
C {symbols/nfet.sym} 600 840 0 0 {name=N32 model=nmos_rvt nfin=1 extra=""}
T {1 fin: as N15} 640 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 840 0 0 {name=l125 lab=kd}
C {devices/lab_pin.sym} 620 810 0 0 {name=l126 lab=bm1}
C {devices/lab_pin.sym} 620 840 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 620 870 0 0 {name=l128 lab=bm3}
C {symbols/pfet.sym} 800 720 0 0 {name=N33 model=pmos_rvt nfin=2 extra=""}
T {2 fins: as N17} 840 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 720 0 0 {name=l129 lab=kdb}
C {devices/lab_pin.sym} 820 690 0 0 {name=l130 lab=bs1}
C {devices/lab_pin.sym} 820 720 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 820 750 0 0 {name=l132 lab=bm2}
C {symbols/nfet.sym} 800 840 0 0 {name=N34 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N17} 840 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 840 0 0 {name=l133 lab=kd}
C {devices/lab_pin.sym} 820 810 0 0 {name=l134 lab=bs1}
C {devices/lab_pin.sym} 820 840 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 820 870 0 0 {name=l136 lab=bm2}
C {symbols/pfet.sym} 1000 720 0 0 {name=N35 model=pmos_rvt nfin=2 extra=""}
T {2 fins: bs2 drives the latch input} 1040 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 720 0 0 {name=l137 lab=bs1}
C {devices/lab_pin.sym} 1020 690 0 0 {name=l138 lab=bs2}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l140 lab=vdd}
C {symbols/nfet.sym} 1000 840 0 0 {name=N36 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N35} 1040 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 840 0 0 {name=l141 lab=bs1}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l142 lab=bs2}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l144 lab=vss}
C {symbols/pfet.sym} 1200 720 0 0 {name=N37 model=pmos_rvt nfin=1 extra=""}
T {1 fin: as N21} 1240 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l145 lab=bs2}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l146 lab=bs3}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l148 lab=vdd}
C {symbols/nfet.sym} 1200 840 0 0 {name=N38 model=nmos_rvt nfin=1 extra=""}
T {1 fin: as N21} 1240 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 840 0 0 {name=l149 lab=bs2}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l150 lab=bs3}
C {devices/lab_pin.sym} 1220 840 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l152 lab=vss}
C {symbols/pfet.sym} 1400 720 0 0 {name=N39 model=pmos_rvt nfin=1 extra=""}
T {1 fin: as N23} 1440 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l153 lab=kd}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l154 lab=bs1}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l156 lab=bs3}
C {symbols/nfet.sym} 1400 840 0 0 {name=N40 model=nmos_rvt nfin=1 extra=""}
T {1 fin: as N23} 1440 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 840 0 0 {name=l157 lab=kdb}
C {devices/lab_pin.sym} 1420 810 0 0 {name=l158 lab=bs1}
C {devices/lab_pin.sym} 1420 840 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l160 lab=bs3}
T {half-cycle latch on b, transparent while kd is low} 0 980 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 1080 0 0 {name=N41 model=pmos_rvt nfin=2 extra=""}
T {2 fins: input pass gate} 40 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l161 lab=kd}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l162 lab=bl1}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l164 lab=bs2}
C {symbols/nfet.sym} 0 1200 0 0 {name=N42 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N41} 40 1160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l165 lab=kdb}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l166 lab=bl1}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l168 lab=bs2}
C {symbols/pfet.sym} 200 1080 0 0 {name=N43 model=pmos_rvt nfin=2 extra=""}
T {2 fins: drives bl3} 240 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 1080 0 0 {name=l169 lab=bl1}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l170 lab=bl2}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l172 lab=vdd}
C {symbols/nfet.sym} 200 1200 0 0 {name=N44 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N43} 240 1160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l173 lab=bl1}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l174 lab=bl2}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l176 lab=vss}
C {symbols/pfet.sym} 400 1080 0 0 {name=N45 model=pmos_rvt nfin=2 extra=""}
T {2 fins: bl3 is both the keeper and the b input of the select stage} 440 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 1080 0 0 {name=l177 lab=bl2}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l178 lab=bl3}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 420 1110 0 0 {name=l180 lab=vdd}
C {symbols/nfet.sym} 400 1200 0 0 {name=N46 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N45} 440 1160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l181 lab=bl2}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l182 lab=bl3}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l184 lab=vss}
C {symbols/pfet.sym} 600 1080 0 0 {name=N47 model=pmos_rvt nfin=1 extra=""}
T {1 fin: keeper gate, closed while kd is high} 640 1040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l185 lab=kdb}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l186 lab=bl1}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 620 1110 0 0 {name=l188 lab=bl3}
C {symbols/nfet.sym} 600 1200 0 0 {name=N48 model=nmos_rvt nfin=1 extra=""}
T {1 fin: as N47} 640 1160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l189 lab=kd}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l190 lab=bl1}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l192 lab=bl3}
T {select stage, two clocked inverters on yn; the clock devices sit next to yn} 0 1340 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 0 1440 0 0 {name=N49 model=pmos_rvt nfin=2 extra=""}
T {2 fins: yn into the 4-fin output inverter} 40 1400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l193 lab=as2}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l194 lab=pa}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l196 lab=vdd}
C {symbols/pfet.sym} 200 1440 0 0 {name=N50 model=pmos_rvt nfin=2 extra=""}
T {2 fins: a selected while ck is low} 240 1400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 1440 0 0 {name=l197 lab=ck}
C {devices/lab_pin.sym} 220 1410 0 0 {name=l198 lab=yn}
C {devices/lab_pin.sym} 220 1440 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l200 lab=pa}
C {symbols/nfet.sym} 200 1560 0 0 {name=N51 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N50} 240 1520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l201 lab=ckb}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l202 lab=yn}
C {devices/lab_pin.sym} 220 1560 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 220 1590 0 0 {name=l204 lab=na}
C {symbols/nfet.sym} 0 1560 0 0 {name=N52 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N49} 40 1520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l205 lab=as2}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l206 lab=na}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l208 lab=vss}
C {symbols/pfet.sym} 400 1440 0 0 {name=N53 model=pmos_rvt nfin=2 extra=""}
T {2 fins: as N49} 440 1400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l209 lab=bl3}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l210 lab=pb}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l212 lab=vdd}
C {symbols/pfet.sym} 600 1440 0 0 {name=N54 model=pmos_rvt nfin=2 extra=""}
T {2 fins: b selected while ck is high} 640 1400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l213 lab=ckb}
C {devices/lab_pin.sym} 620 1410 0 0 {name=l214 lab=yn}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l216 lab=pb}
C {symbols/nfet.sym} 600 1560 0 0 {name=N55 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N54} 640 1520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l217 lab=ck}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l218 lab=yn}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l220 lab=nb}
C {symbols/nfet.sym} 400 1560 0 0 {name=N56 model=nmos_rvt nfin=2 extra=""}
T {2 fins: as N49} 440 1520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l221 lab=bl3}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l222 lab=nb}
C {devices/lab_pin.sym} 420 1560 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l224 lab=vss}
C {symbols/pfet.sym} 800 1440 0 0 {name=N57 model=pmos_rvt nfin=4 extra=""}
T {4 fins: y into the next mux input gate and wire} 840 1400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 1440 0 0 {name=l225 lab=yn}
C {devices/lab_pin.sym} 820 1410 0 0 {name=l226 lab=y}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l228 lab=vdd}
C {symbols/nfet.sym} 800 1560 0 0 {name=N58 model=nmos_rvt nfin=4 extra=""}
T {4 fins: as N57} 840 1520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 1560 0 0 {name=l229 lab=yn}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l230 lab=y}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 820 1590 0 0 {name=l232 lab=vss}
T {wire loads} 0 1700 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1800 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l233 lab=j0}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 100 1800 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 100 1770 0 0 {name=l235 lab=jb0}
C {devices/lab_pin.sym} 100 1830 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 200 1800 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l237 lab=kd}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 300 1800 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l239 lab=kdb}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 400 1800 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l241 lab=am1}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 500 1800 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l243 lab=am2}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 600 1800 0 0 {name=C7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l245 lab=am3}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 700 1800 0 0 {name=C8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 700 1770 0 0 {name=l247 lab=as1}
C {devices/lab_pin.sym} 700 1830 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 800 1800 0 0 {name=C9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l249 lab=as2}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 900 1800 0 0 {name=C10 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l251 lab=as3}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 1000 1800 0 0 {name=C11 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1000 1770 0 0 {name=l253 lab=bm1}
C {devices/lab_pin.sym} 1000 1830 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 1100 1800 0 0 {name=C12 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1100 1770 0 0 {name=l255 lab=bm2}
C {devices/lab_pin.sym} 1100 1830 0 0 {name=l256 lab=vss}
C {devices/capa.sym} 1200 1800 0 0 {name=C13 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l257 lab=bm3}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 0 1920 0 0 {name=C14 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 1890 0 0 {name=l259 lab=bs1}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l260 lab=vss}
C {devices/capa.sym} 100 1920 0 0 {name=C15 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 100 1890 0 0 {name=l261 lab=bs2}
C {devices/lab_pin.sym} 100 1950 0 0 {name=l262 lab=vss}
C {devices/capa.sym} 200 1920 0 0 {name=C16 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 200 1890 0 0 {name=l263 lab=bs3}
C {devices/lab_pin.sym} 200 1950 0 0 {name=l264 lab=vss}
C {devices/capa.sym} 300 1920 0 0 {name=C17 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 1890 0 0 {name=l265 lab=bl1}
C {devices/lab_pin.sym} 300 1950 0 0 {name=l266 lab=vss}
C {devices/capa.sym} 400 1920 0 0 {name=C18 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 400 1890 0 0 {name=l267 lab=bl2}
C {devices/lab_pin.sym} 400 1950 0 0 {name=l268 lab=vss}
C {devices/capa.sym} 500 1920 0 0 {name=C19 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 500 1890 0 0 {name=l269 lab=bl3}
C {devices/lab_pin.sym} 500 1950 0 0 {name=l270 lab=vss}
C {devices/capa.sym} 600 1920 0 0 {name=C20 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 1890 0 0 {name=l271 lab=pa}
C {devices/lab_pin.sym} 600 1950 0 0 {name=l272 lab=vss}
C {devices/capa.sym} 700 1920 0 0 {name=C21 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 700 1890 0 0 {name=l273 lab=na}
C {devices/lab_pin.sym} 700 1950 0 0 {name=l274 lab=vss}
C {devices/capa.sym} 800 1920 0 0 {name=C22 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 800 1890 0 0 {name=l275 lab=pb}
C {devices/lab_pin.sym} 800 1950 0 0 {name=l276 lab=vss}
C {devices/capa.sym} 900 1920 0 0 {name=C23 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 900 1890 0 0 {name=l277 lab=nb}
C {devices/lab_pin.sym} 900 1950 0 0 {name=l278 lab=vss}
C {devices/capa.sym} 1000 1920 0 0 {name=C24 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1000 1890 0 0 {name=l279 lab=yn}
C {devices/lab_pin.sym} 1000 1950 0 0 {name=l280 lab=vss}
C {devices/capa.sym} 1100 1920 0 0 {name=C25 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1100 1890 0 0 {name=l281 lab=y}
C {devices/lab_pin.sym} 1100 1950 0 0 {name=l282 lab=vss}
