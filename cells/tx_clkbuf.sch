v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ckin is AC coupled and the first inverter biased at its own trip point by R1, so the duty cycle follows the crossing of the bench clock about its mean, not the source's DC level} -300 -380 0 0 0.25 0.25 {}
T {ck takes two inverters from n2 and ckb a pass gate and one inverter, and a weak cross-coupled pair pulls the two crossings together} -300 -340 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -260 0 0 {name=p1 lab=ckin}
C {devices/opin.sym} -300 -220 0 0 {name=p2 lab=ck}
C {devices/opin.sym} -300 -180 0 0 {name=p3 lab=ckb}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p5 lab=vss}
C {devices/capa.sym} -200 0 0 0 {name=C1 value="\{40f*cfactor\}" m=1}
T {40 fF: about 35 times the gate load, so the swing at x loses little} -180 -20 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 lab=ckin}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 lab=x}
C {devices/res.sym} -200 160 0 0 {name=R1 value="\{20k*rfactor\}" m=1}
T {20 kOhm: 0.8 ns with C1, slow against 62.5 ps yet settled within a few ns of clock start} -180 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -200 130 0 0 {name=l3 lab=x}
C {devices/lab_pin.sym} -200 190 0 0 {name=l4 lab=n1}
C {symbols/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=3 extra=""}
T {3 fins: fast edges on n1, so the duty set by the bias loop moves little with R1 and the corner (2 fins gave 6 ps of UI asymmetry at ss with R and C at -20%)} 40 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l8 lab=vdd}
C {symbols/nfet.sym} 0 120 0 0 {name=N2 model=nmos_lvt nfin=3 extra=""}
T {3 fins: equal to the PMOS, trip near mid-rail} 40 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 120 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 20 90 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 20 120 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l12 lab=vss}
C {symbols/pfet.sym} 200 0 0 0 {name=N3 model=pmos_lvt nfin=4 extra=""}
T {4 fins: squares up the slow edge of n1} 240 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 0 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l14 lab=n2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l16 lab=vdd}
C {symbols/nfet.sym} 200 120 0 0 {name=N4 model=nmos_lvt nfin=4 extra=""}
T {4 fins: as N3} 240 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 120 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 220 90 0 0 {name=l18 lab=n2}
C {devices/lab_pin.sym} 220 120 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 150 0 0 {name=l20 lab=vss}
C {symbols/pfet.sym} 400 0 0 0 {name=N5 model=pmos_lvt nfin=4 extra=""}
T {4 fins: ck branch, first inverter} 440 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l22 lab=x1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l24 lab=vdd}
C {symbols/nfet.sym} 400 120 0 0 {name=N6 model=nmos_lvt nfin=4 extra=""}
T {4 fins: as N5} 440 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 120 0 0 {name=l25 lab=n2}
C {devices/lab_pin.sym} 420 90 0 0 {name=l26 lab=x1}
C {devices/lab_pin.sym} 420 120 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l28 lab=vss}
C {symbols/pfet.sym} 600 0 0 0 {name=N7 model=pmos_lvt nfin=4 extra=""}
T {4 fins: ckb pass gate, gate tied on, same delay as the N5 inverter} 640 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 0 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l30 lab=y1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l32 lab=n2}
C {symbols/nfet.sym} 600 120 0 0 {name=N8 model=nmos_lvt nfin=4 extra=""}
T {4 fins: as N7} 640 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 120 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 620 90 0 0 {name=l34 lab=y1}
C {devices/lab_pin.sym} 620 120 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=l36 lab=n2}
C {symbols/pfet.sym} 800 0 0 0 {name=N9 model=pmos_lvt nfin=1 extra=""}
T {1 fin: weak, aligns x1 and y1 without slowing them} 840 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 0 0 0 {name=l37 lab=x1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l38 lab=y1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l40 lab=vdd}
C {symbols/nfet.sym} 800 120 0 0 {name=N10 model=nmos_lvt nfin=1 extra=""}
T {1 fin: as N9} 840 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 120 0 0 {name=l41 lab=x1}
C {devices/lab_pin.sym} 820 90 0 0 {name=l42 lab=y1}
C {devices/lab_pin.sym} 820 120 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 150 0 0 {name=l44 lab=vss}
C {symbols/pfet.sym} 1000 0 0 0 {name=N11 model=pmos_lvt nfin=1 extra=""}
T {1 fin: other half of the pair} 1040 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 0 0 0 {name=l45 lab=y1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l46 lab=x1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l48 lab=vdd}
C {symbols/nfet.sym} 1000 120 0 0 {name=N12 model=nmos_lvt nfin=1 extra=""}
T {1 fin: as N11} 1040 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 120 0 0 {name=l49 lab=y1}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l50 lab=x1}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l52 lab=vss}
C {symbols/pfet.sym} 1200 0 0 0 {name=N13 model=pmos_lvt nfin=10 extra=""}
T {10 fins: ck into a divider or a mux, two fins more than N14 so that ck is high for half the period} 1240 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l53 lab=x1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l54 lab=ck}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l56 lab=vdd}
C {symbols/nfet.sym} 1200 120 0 0 {name=N14 model=nmos_lvt nfin=8 extra=""}
T {8 fins: ck falling} 1240 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l57 lab=x1}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l58 lab=ck}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l60 lab=vss}
C {symbols/pfet.sym} 1400 0 0 0 {name=N15 model=pmos_lvt nfin=7 extra=""}
T {7 fins: with N16, ckb high for half the period} 1440 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l61 lab=y1}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l62 lab=ckb}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l64 lab=vdd}
C {symbols/nfet.sym} 1400 120 0 0 {name=N16 model=nmos_lvt nfin=10 extra=""}
T {10 fins: see N15} 1440 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l65 lab=y1}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l66 lab=ckb}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l68 lab=vss}
T {wire loads} 0 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 400 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l69 lab=x}
C {devices/lab_pin.sym} 0 430 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 100 400 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 100 370 0 0 {name=l71 lab=n1}
C {devices/lab_pin.sym} 100 430 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 200 400 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l73 lab=n2}
C {devices/lab_pin.sym} 200 430 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 300 400 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l75 lab=x1}
C {devices/lab_pin.sym} 300 430 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 400 400 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l77 lab=y1}
C {devices/lab_pin.sym} 400 430 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 500 400 0 0 {name=C7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 500 370 0 0 {name=l79 lab=ck}
C {devices/lab_pin.sym} 500 430 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 600 400 0 0 {name=C8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l81 lab=ckb}
C {devices/lab_pin.sym} 600 430 0 0 {name=l82 lab=vss}
