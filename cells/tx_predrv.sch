v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit template="weight=1"}
V {}
S {}
E {}
T {NAND to the pull-up leg gate: gp low when din and en_pu are high} -40 -260 0 0 0.25 0.25 {}
T {NOR to the pull-down leg gate: gn high when din is low and en_pd is high} 460 -260 0 0 0.25 0.25 {}
T {din sits next to the output in both stacks because en_pu and en_pd are static} -40 320 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=din}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=en_pu}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=en_pd}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=gp}
C {devices/opin.sym} -300 -40 0 0 {name=p5 lab=gn}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p7 lab=vss}
C {symbols/pfet.sym} 0 -160 0 0 {name=N1 model=pmos_rvt nfin="2*weight" extra=""}
T {2 fins per unit of weight: drives the 18-fin leg gate, pad edges 10 to 12 ps at ss} 40 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l1 lab=din}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l4 lab=vdd}
C {symbols/pfet.sym} 200 -160 0 0 {name=N2 model=pmos_rvt nfin="1*weight" extra=""}
T {1 fin per unit of weight: static enable} 240 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l5 lab=en_pu}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l6 lab=gp}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l8 lab=vdd}
C {symbols/nfet.sym} 0 0 0 0 {name=N3 model=nmos_rvt nfin="3*weight" extra=""}
T {3 fins per unit of weight: two in series, so gp falls with gn (1.8 ps apart at tt)} 40 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=din}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l10 lab=gp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 30 0 0 {name=l12 lab=nand_mid}
C {symbols/nfet.sym} 0 120 0 0 {name=N4 model=nmos_rvt nfin="3*weight" extra=""}
T {3 fins per unit of weight: same as the din device} 40 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 120 0 0 {name=l13 lab=en_pu}
C {devices/lab_pin.sym} 20 90 0 0 {name=l14 lab=nand_mid}
C {devices/lab_pin.sym} 20 120 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l16 lab=vss}
C {symbols/pfet.sym} 500 -160 0 0 {name=N5 model=pmos_rvt nfin="4*weight" extra=""}
T {4 fins per unit of weight: two in series against the NAND's single 2-fin rise} 540 -200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l17 lab=enb}
C {devices/lab_pin.sym} 520 -190 0 0 {name=l18 lab=nor_mid}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l20 lab=vdd}
C {symbols/pfet.sym} 500 -40 0 0 {name=N6 model=pmos_rvt nfin="4*weight" extra=""}
T {4 fins per unit of weight: same as the enable device} 540 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l21 lab=din}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l22 lab=gn}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l24 lab=nor_mid}
C {symbols/nfet.sym} 500 100 0 0 {name=N7 model=nmos_rvt nfin="2*weight" extra=""}
T {2 fins per unit of weight: drives the 14-fin leg gate} 540 60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 100 0 0 {name=l25 lab=din}
C {devices/lab_pin.sym} 520 70 0 0 {name=l26 lab=gn}
C {devices/lab_pin.sym} 520 100 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 130 0 0 {name=l28 lab=vss}
C {symbols/nfet.sym} 700 100 0 0 {name=N8 model=nmos_rvt nfin="1*weight" extra=""}
T {1 fin per unit of weight: static enable} 740 60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 100 0 0 {name=l29 lab=enb}
C {devices/lab_pin.sym} 720 70 0 0 {name=l30 lab=gn}
C {devices/lab_pin.sym} 720 100 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 130 0 0 {name=l32 lab=vss}
C {symbols/pfet.sym} 900 -40 0 0 {name=N9 model=pmos_rvt nfin="1*weight" extra=""}
T {1 fin per unit of weight: en_pd inverter, static} 940 -80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 -40 0 0 {name=l33 lab=en_pd}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l34 lab=enb}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 920 -10 0 0 {name=l36 lab=vdd}
C {symbols/nfet.sym} 900 100 0 0 {name=N10 model=nmos_rvt nfin="1*weight" extra=""}
C {devices/lab_pin.sym} 880 100 0 0 {name=l37 lab=en_pd}
C {devices/lab_pin.sym} 920 70 0 0 {name=l38 lab=enb}
C {devices/lab_pin.sym} 920 100 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 130 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 1100 0 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l41 lab=gp}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 1180 0 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l43 lab=gn}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 1260 0 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l45 lab=nand_mid}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l46 lab=vss}
C {devices/capa.sym} 1340 0 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1340 -30 0 0 {name=l47 lab=nor_mid}
C {devices/lab_pin.sym} 1340 30 0 0 {name=l48 lab=vss}
C {devices/capa.sym} 1420 0 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l49 lab=enb}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l50 lab=vss}
