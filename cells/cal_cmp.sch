v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM: on falls first when inp > inn while ck is high, both precharge high while ck is low} 0 -340 0 0 0.25 0.25 {}
T {on and op see only equal inverters, both in the same state at every decision: a latch hung directly on them added its own state as hysteresis larger than 1 mV} 0 -300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {symbols/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt nfin=600 extra=""}
T {600 fins for a 1.44 mV pair sigma, slvt so that it still decides at 1/4 VDD common mode} 40 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=sn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=tail}
C {symbols/nfet.sym} 200 0 0 0 {name=N2 model=nmos_slvt nfin=600 extra=""}
T {600 fins: matches N1} 240 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=sp}
C {devices/lab_pin.sym} 220 0 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=tail}
C {symbols/nfet.sym} 100 150 0 0 {name=N3 model=nmos_lvt nfin=120 extra=""}
T {120 fins: decision in 40 ps at ss and 1/4 VDD} 140 110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 80 150 0 0 {name=l9 lab=ck}
C {devices/lab_pin.sym} 120 120 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 120 150 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 120 180 0 0 {name=l12 lab=vss}
C {symbols/nfet.sym} 0 -150 0 0 {name=N4 model=nmos_rvt nfin=128 extra=""}
T {128 fins: regeneration; the pair gains only about 8 ahead of it, so its offset is sized down like the pair} 40 -190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l13 lab=op}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l14 lab=on}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l16 lab=sn}
C {symbols/nfet.sym} 200 -150 0 0 {name=N5 model=nmos_rvt nfin=128 extra=""}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l17 lab=on}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l18 lab=op}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l20 lab=sp}
C {symbols/pfet.sym} 400 -150 0 0 {name=N6 model=pmos_rvt nfin=48 extra=""}
T {48 fins: regeneration, sized for offset as N4} 440 -190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l21 lab=op}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l22 lab=on}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l24 lab=vdd}
C {symbols/pfet.sym} 600 -150 0 0 {name=N7 model=pmos_rvt nfin=48 extra=""}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l25 lab=on}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l26 lab=op}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l28 lab=vdd}
C {symbols/pfet.sym} 400 0 0 0 {name=N8 model=pmos_lvt nfin=16 extra=""}
T {16 fins: precharge of the 128/48-fin latch within the low half of cal_ck} 440 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l29 lab=ck}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l30 lab=on}
C {devices/lab_pin.sym} 420 0 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l32 lab=vdd}
C {symbols/pfet.sym} 600 0 0 0 {name=N9 model=pmos_lvt nfin=16 extra=""}
C {devices/lab_pin.sym} 580 0 0 0 {name=l33 lab=ck}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l34 lab=op}
C {devices/lab_pin.sym} 620 0 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l36 lab=vdd}
C {symbols/pfet.sym} 400 150 0 0 {name=N10 model=pmos_lvt nfin=16 extra=""}
T {16 fins: precharge of the 600-fin drains} 440 110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 150 0 0 {name=l37 lab=ck}
C {devices/lab_pin.sym} 420 120 0 0 {name=l38 lab=sn}
C {devices/lab_pin.sym} 420 150 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 420 180 0 0 {name=l40 lab=vdd}
C {symbols/pfet.sym} 600 150 0 0 {name=N11 model=pmos_lvt nfin=16 extra=""}
C {devices/lab_pin.sym} 580 150 0 0 {name=l41 lab=ck}
C {devices/lab_pin.sym} 620 120 0 0 {name=l42 lab=sp}
C {devices/lab_pin.sym} 620 150 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 180 0 0 {name=l44 lab=vdd}
T {output buffers and NOR set-reset latch, 2 fins: static load, decisions held for the cycle} 800 -340 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 800 -150 0 0 {name=N12 model=pmos_rvt nfin=2 extra=""}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l45 lab=on}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l46 lab=set}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l48 lab=vdd}
C {symbols/nfet.sym} 800 0 0 0 {name=N13 model=nmos_rvt nfin=2 extra=""}
C {devices/lab_pin.sym} 780 0 0 0 {name=l49 lab=on}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l50 lab=set}
C {devices/lab_pin.sym} 820 0 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 30 0 0 {name=l52 lab=vss}
C {symbols/pfet.sym} 1000 -150 0 0 {name=N14 model=pmos_rvt nfin=2 extra=""}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l53 lab=op}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l54 lab=reset}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l56 lab=vdd}
C {symbols/nfet.sym} 1000 0 0 0 {name=N15 model=nmos_rvt nfin=2 extra=""}
C {devices/lab_pin.sym} 980 0 0 0 {name=l57 lab=op}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l58 lab=reset}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l60 lab=vss}
C {symbols/pfet.sym} 1200 -150 0 0 {name=N16 model=pmos_rvt nfin=4 extra=""}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l61 lab=reset}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l62 lab=nor_q}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l64 lab=vdd}
C {symbols/pfet.sym} 1200 -50 0 0 {name=N17 model=pmos_rvt nfin=4 extra=""}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l65 lab=qb}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l66 lab=q}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l68 lab=nor_q}
C {symbols/nfet.sym} 1200 70 0 0 {name=N18 model=nmos_rvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1180 70 0 0 {name=l69 lab=reset}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l70 lab=q}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l72 lab=vss}
C {symbols/nfet.sym} 1200 170 0 0 {name=N19 model=nmos_rvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l73 lab=qb}
C {devices/lab_pin.sym} 1220 140 0 0 {name=l74 lab=q}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l76 lab=vss}
C {symbols/pfet.sym} 1400 -150 0 0 {name=N20 model=pmos_rvt nfin=4 extra=""}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l77 lab=set}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l78 lab=nor_qb}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l80 lab=vdd}
C {symbols/pfet.sym} 1400 -50 0 0 {name=N21 model=pmos_rvt nfin=4 extra=""}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l82 lab=qb}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1420 -20 0 0 {name=l84 lab=nor_qb}
C {symbols/nfet.sym} 1400 70 0 0 {name=N22 model=nmos_rvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l85 lab=set}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l86 lab=qb}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l88 lab=vss}
C {symbols/nfet.sym} 1400 170 0 0 {name=N23 model=nmos_rvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1380 170 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 1420 140 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l92 lab=vss}
C {symbols/pfet.sym} 1600 -150 0 0 {name=N24 model=pmos_rvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l93 lab=qb}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l94 lab=out}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l96 lab=vdd}
C {symbols/nfet.sym} 1600 0 0 0 {name=N25 model=nmos_rvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l97 lab=qb}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l98 lab=out}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 1800 0 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l101 lab=tail}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 1880 0 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1880 -30 0 0 {name=l103 lab=sn}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 1960 0 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1960 -30 0 0 {name=l105 lab=sp}
C {devices/lab_pin.sym} 1960 30 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 2040 0 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l107 lab=on}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 2120 0 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l109 lab=op}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 2200 0 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l111 lab=set}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 2280 0 0 0 {name=C7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2280 -30 0 0 {name=l113 lab=reset}
C {devices/lab_pin.sym} 2280 30 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 2360 0 0 0 {name=C8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2360 -30 0 0 {name=l115 lab=nor_q}
C {devices/lab_pin.sym} 2360 30 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 2440 0 0 0 {name=C9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2440 -30 0 0 {name=l117 lab=nor_qb}
C {devices/lab_pin.sym} 2440 30 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 2520 0 0 0 {name=C10 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l119 lab=q}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 2600 0 0 0 {name=C11 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l121 lab=qb}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 2680 0 0 0 {name=C12 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2680 -30 0 0 {name=l123 lab=out}
C {devices/lab_pin.sym} 2680 30 0 0 {name=l124 lab=vss}
