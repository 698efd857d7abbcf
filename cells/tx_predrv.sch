v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit template="weight=1"}
V {}
S {}
E {}
T {NAND to the pull-up leg gate: gp low when din and en_pu are high} -40 -300 0 0 0.25 0.25 {}
T {NOR to the pull-down leg gate: gn high when din is low and en_pd is high} 560 -300 0 0 0.25 0.25 {}
T {Break before make. Each gate leaves its leg's on level at once but reaches it only when dd, din delayed by two inverters,} -40 480 0 0 0.2 0.2 {}
T {releases its keeper (N11 or N12). The delay comes from din alone, so it holds between segments with different enables too.} -40 510 0 0 0.2 0.2 {}
T {The keepers agree with the gates in steady state and only fight them during the hand-over.} -40 540 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=din}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=en_pu}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=en_pd}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=gp}
C {devices/opin.sym} -300 -40 0 0 {name=p5 lab=gn}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=vss}
C {symbols/pfet.sym} 0 -160 0 0 {name=N1 model=pmos_rvt nfin="5*weight" extra=""}
T {5 fins per unit: gp rises fast, so the pull-up leg is off before the pull-down turns on} 40 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l1 lab=din}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l4 lab=vdd}
C {symbols/pfet.sym} 200 -160 0 0 {name=N2 model=pmos_rvt nfin="1*weight" extra=""}
T {1 fin per unit: static enable} 240 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l5 lab=en_pu}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l6 lab=gp}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l8 lab=vdd}
C {symbols/nfet.sym} 0 0 0 0 {name=N3 model=nmos_rvt nfin="4*weight" extra=""}
T {4 fins per unit: overcomes the keeper once dd is high and pulls the 18-fin leg gate down} 40 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=din}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l10 lab=gp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 30 0 0 {name=l12 lab=nand_mid}
C {symbols/nfet.sym} 0 120 0 0 {name=N4 model=nmos_rvt nfin="4*weight" extra=""}
T {4 fins per unit: as N3, in series} 40 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 120 0 0 {name=l13 lab=en_pu}
C {devices/lab_pin.sym} 20 90 0 0 {name=l14 lab=nand_mid}
C {devices/lab_pin.sym} 20 120 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l16 lab=vss}
C {symbols/pfet.sym} 200 0 0 0 {name=N11 model=pmos_rvt nfin="5*weight" extra=""}
T {5 fins per unit: keeper, holds gp above the pull-up threshold until dd rises} 240 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 0 0 0 {name=l17 lab=dd}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l18 lab=gp}
C {devices/lab_pin.sym} 220 0 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l20 lab=vdd}
C {symbols/pfet.sym} 600 -160 0 0 {name=N5 model=pmos_rvt nfin="5*max(weight,16)" extra=""}
T {5 fins per unit, 80 at least: with N6 in series, the 14-fin leg turns on fast once the keeper lets go. Below weight 16 the floor loads enb with gates rather than wire, which holds the small segments back at both wire loads} 640 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l21 lab=enb}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l22 lab=nor_mid}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l24 lab=vdd}
C {symbols/pfet.sym} 600 -40 0 0 {name=N6 model=pmos_rvt nfin="5*weight" extra=""}
T {5 fins per unit: in series with N5} 640 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l25 lab=din}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l26 lab=gn}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l28 lab=nor_mid}
C {symbols/nfet.sym} 600 100 0 0 {name=N7 model=nmos_rvt nfin="3*weight" extra=""}
T {3 fins per unit: gn falls fast, so the pull-down leg is off before the pull-up turns on} 640 60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 100 0 0 {name=l29 lab=din}
C {devices/lab_pin.sym} 620 70 0 0 {name=l30 lab=gn}
C {devices/lab_pin.sym} 620 100 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 130 0 0 {name=l32 lab=vss}
C {symbols/nfet.sym} 800 100 0 0 {name=N8 model=nmos_rvt nfin="max(3*weight,4)" extra=""}
T {3 fins per unit, 4 at least: static enable, turns the leg off about as fast as N5 and N6 turn it on} 840 60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 100 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} 820 70 0 0 {name=l34 lab=gn}
C {devices/lab_pin.sym} 820 100 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 130 0 0 {name=l36 lab=vss}
C {symbols/nfet.sym} 1000 100 0 0 {name=N12 model=nmos_rvt nfin="5*weight" extra=""}
T {5 fins per unit: keeper, holds gn below the pull-down threshold until dd falls} 1040 60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 100 0 0 {name=l37 lab=dd}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l38 lab=gn}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l40 lab=vss}
C {symbols/pfet.sym} 0 300 0 0 {name=N13 model=pmos_rvt nfin="1*weight" extra=""}
T {1 fin per unit: first delay inverter, a light load on din} 40 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 300 0 0 {name=l41 lab=din}
C {devices/lab_pin.sym} 20 270 0 0 {name=l42 lab=di}
C {devices/lab_pin.sym} 20 300 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l44 lab=vdd}
C {symbols/nfet.sym} 0 420 0 0 {name=N14 model=nmos_rvt nfin="1*weight" extra=""}
C {devices/lab_pin.sym} -20 420 0 0 {name=l45 lab=din}
C {devices/lab_pin.sym} 20 390 0 0 {name=l46 lab=di}
C {devices/lab_pin.sym} 20 420 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 450 0 0 {name=l48 lab=vss}
C {symbols/pfet.sym} 200 300 0 0 {name=N15 model=pmos_rvt nfin="1*weight" extra=""}
T {1 fin per unit: dd rises slowly into 10 keeper fins, which delays the pull-up leg more at ss, as the din buffer's slow pmos delays the falling edge} 240 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 300 0 0 {name=l49 lab=di}
C {devices/lab_pin.sym} 220 270 0 0 {name=l50 lab=dd}
C {devices/lab_pin.sym} 220 300 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 220 330 0 0 {name=l52 lab=vdd}
C {symbols/nfet.sym} 200 420 0 0 {name=N16 model=nmos_rvt nfin="2*weight" extra=""}
T {2 fins per unit: dd falls sooner than it rises, balancing the pad edges} 240 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 420 0 0 {name=l53 lab=di}
C {devices/lab_pin.sym} 220 390 0 0 {name=l54 lab=dd}
C {devices/lab_pin.sym} 220 420 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 450 0 0 {name=l56 lab=vss}
C {symbols/pfet.sym} 1200 -40 0 0 {name=N9 model=pmos_rvt nfin="max(1*weight,10)" extra=""}
T {1 fin per unit, 10 and 6 at least: en_pd inverter, static. A 1-fin enb edge moved several ps with its wire load} 1240 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l57 lab=en_pd}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l58 lab=enb}
C {devices/lab_pin.sym} 1220 -40 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l60 lab=vdd}
C {symbols/nfet.sym} 1200 100 0 0 {name=N10 model=nmos_rvt nfin="max(1*weight,6)" extra=""}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l61 lab=en_pd}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l62 lab=enb}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l64 lab=vss}
T {wire loads} 1400 -100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 0 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l65 lab=gp}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 1480 0 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l67 lab=gn}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 1560 0 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l69 lab=nand_mid}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 1640 0 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1640 -30 0 0 {name=l71 lab=nor_mid}
C {devices/lab_pin.sym} 1640 30 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 1720 0 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l73 lab=enb}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 1800 0 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l75 lab=di}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 1880 0 0 0 {name=C7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1880 -30 0 0 {name=l77 lab=dd}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l78 lab=vss}
