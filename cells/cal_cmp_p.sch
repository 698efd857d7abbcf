v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input StrongARM: outp rises first when inp > inn while ck is high; every latch node is held low while ck is low} 0 -720 0 0 0.25 0.25 {}
T {The PMOS pair keeps gain ahead of the latch with 3/4 VDD on its gates, where an NMOS pair gave none} 0 -680 0 0 0.2 0.2 {}
T {output buffers and NAND set-reset latch, 2 fins: static load, decisions held for the cycle; the buffers give outn and outp equal loads} 1200 -640 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -500 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -460 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -420 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -300 -380 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -300 -340 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=vss}
C {symbols/pfet.sym} 0 -500 0 0 {name=N1 model=pmos_rvt nfin=8 extra=""}
T {8/6 fins: clock inverter for the 160-fin tail and the reset devices} 60 -540 0 0 0.15 0.15 {}
N -20 -500 -40 -500 {lab=ck}
C {devices/lab_pin.sym} -40 -500 0 0 {name=l1 lab=ck}
N 20 -530 20 -550 {lab=ckb}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l2 lab=ckb}
N 20 -470 20 -450 {lab=vdd}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l3 lab=vdd}
N 20 -500 40 -500 {lab=vdd}
C {devices/lab_pin.sym} 40 -500 0 1 {name=l4 lab=vdd}
C {symbols/nfet.sym} 0 -380 0 0 {name=N2 model=nmos_rvt nfin=6 extra=""}
N -20 -380 -40 -380 {lab=ck}
C {devices/lab_pin.sym} -40 -380 0 0 {name=l5 lab=ck}
N 20 -410 20 -430 {lab=ckb}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l6 lab=ckb}
N 20 -350 20 -330 {lab=vss}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l7 lab=vss}
N 20 -380 40 -380 {lab=vss}
C {devices/lab_pin.sym} 40 -380 0 1 {name=l8 lab=vss}
C {symbols/pfet.sym} 300 -500 0 0 {name=N3 model=pmos_lvt nfin=160 extra=""}
T {160 fins: tail, decision within 80 ps at ss} 360 -540 0 0 0.15 0.15 {}
N 280 -500 260 -500 {lab=ckb}
C {devices/lab_pin.sym} 260 -500 0 0 {name=l9 lab=ckb}
N 320 -530 320 -550 {lab=tail}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l10 lab=tail}
N 320 -470 320 -450 {lab=vdd}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l11 lab=vdd}
N 320 -500 340 -500 {lab=vdd}
C {devices/lab_pin.sym} 340 -500 0 1 {name=l12 lab=vdd}
C {symbols/pfet.sym} 200 -360 0 0 {name=N4 model=pmos_slvt nfin=800 extra=""}
T {800 fins: 1.25 mV pair sigma; slvt so the pair still conducts with 3/4 VDD on its gates} 260 -400 0 0 0.15 0.15 {}
N 180 -360 160 -360 {lab=inp}
C {devices/lab_pin.sym} 160 -360 0 0 {name=l13 lab=inp}
N 220 -390 220 -410 {lab=dn}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l14 lab=dn}
N 220 -330 220 -310 {lab=tail}
C {devices/lab_pin.sym} 220 -310 0 1 {name=l15 lab=tail}
N 220 -360 240 -360 {lab=vdd}
C {devices/lab_pin.sym} 240 -360 0 1 {name=l16 lab=vdd}
C {symbols/pfet.sym} 400 -360 0 0 {name=N5 model=pmos_slvt nfin=800 extra=""}
T {800 fins: matches N4} 460 -400 0 0 0.15 0.15 {}
N 380 -360 360 -360 {lab=inn}
C {devices/lab_pin.sym} 360 -360 0 0 {name=l17 lab=inn}
N 420 -390 420 -410 {lab=dp}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l18 lab=dp}
N 420 -330 420 -310 {lab=tail}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l19 lab=tail}
N 420 -360 440 -360 {lab=vdd}
C {devices/lab_pin.sym} 440 -360 0 1 {name=l20 lab=vdd}
C {symbols/pfet.sym} 200 -220 0 0 {name=N6 model=pmos_rvt nfin=192 extra=""}
T {192 fins: latch, its offset is divided by only about 6, so it is large} 260 -260 0 0 0.15 0.15 {}
N 180 -220 160 -220 {lab=outp}
C {devices/lab_pin.sym} 160 -220 0 0 {name=l21 lab=outp}
N 220 -250 220 -270 {lab=outn}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l22 lab=outn}
N 220 -190 220 -170 {lab=dn}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l23 lab=dn}
N 220 -220 240 -220 {lab=vdd}
C {devices/lab_pin.sym} 240 -220 0 1 {name=l24 lab=vdd}
C {symbols/pfet.sym} 400 -220 0 0 {name=N7 model=pmos_rvt nfin=192 extra=""}
T {192 fins: matches N6} 460 -260 0 0 0.15 0.15 {}
N 380 -220 360 -220 {lab=outn}
C {devices/lab_pin.sym} 360 -220 0 0 {name=l25 lab=outn}
N 420 -250 420 -270 {lab=outp}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l26 lab=outp}
N 420 -190 420 -170 {lab=dp}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l27 lab=dp}
N 420 -220 440 -220 {lab=vdd}
C {devices/lab_pin.sym} 440 -220 0 1 {name=l28 lab=vdd}
C {symbols/nfet.sym} 200 -80 0 0 {name=N8 model=nmos_rvt nfin=128 extra=""}
T {128 fins: latch, sized for offset like N6} 260 -120 0 0 0.15 0.15 {}
N 180 -80 160 -80 {lab=outp}
C {devices/lab_pin.sym} 160 -80 0 0 {name=l29 lab=outp}
N 220 -110 220 -130 {lab=outn}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l30 lab=outn}
N 220 -50 220 -30 {lab=vss}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l31 lab=vss}
N 220 -80 240 -80 {lab=vss}
C {devices/lab_pin.sym} 240 -80 0 1 {name=l32 lab=vss}
C {symbols/nfet.sym} 400 -80 0 0 {name=N9 model=nmos_rvt nfin=128 extra=""}
T {128 fins: matches N8} 460 -120 0 0 0.15 0.15 {}
N 380 -80 360 -80 {lab=outn}
C {devices/lab_pin.sym} 360 -80 0 0 {name=l33 lab=outn}
N 420 -110 420 -130 {lab=outp}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l34 lab=outp}
N 420 -50 420 -30 {lab=vss}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l35 lab=vss}
N 420 -80 440 -80 {lab=vss}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l36 lab=vss}
C {symbols/nfet.sym} 700 -220 0 0 {name=N10 model=nmos_lvt nfin=16 extra=""}
T {16 fins: reset of the 192/128-fin latch nodes within the low half of ck} 760 -260 0 0 0.15 0.15 {}
N 680 -220 660 -220 {lab=ckb}
C {devices/lab_pin.sym} 660 -220 0 0 {name=l37 lab=ckb}
N 720 -250 720 -270 {lab=outn}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l38 lab=outn}
N 720 -190 720 -170 {lab=vss}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l39 lab=vss}
N 720 -220 740 -220 {lab=vss}
C {devices/lab_pin.sym} 740 -220 0 1 {name=l40 lab=vss}
C {symbols/nfet.sym} 900 -220 0 0 {name=N11 model=nmos_lvt nfin=16 extra=""}
N 880 -220 860 -220 {lab=ckb}
C {devices/lab_pin.sym} 860 -220 0 0 {name=l41 lab=ckb}
N 920 -250 920 -270 {lab=outp}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l42 lab=outp}
N 920 -190 920 -170 {lab=vss}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l43 lab=vss}
N 920 -220 940 -220 {lab=vss}
C {devices/lab_pin.sym} 940 -220 0 1 {name=l44 lab=vss}
C {symbols/nfet.sym} 700 -80 0 0 {name=N12 model=nmos_lvt nfin=16 extra=""}
T {16 fins: reset of the pair drains} 760 -120 0 0 0.15 0.15 {}
N 680 -80 660 -80 {lab=ckb}
C {devices/lab_pin.sym} 660 -80 0 0 {name=l45 lab=ckb}
N 720 -110 720 -130 {lab=dn}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l46 lab=dn}
N 720 -50 720 -30 {lab=vss}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l47 lab=vss}
N 720 -80 740 -80 {lab=vss}
C {devices/lab_pin.sym} 740 -80 0 1 {name=l48 lab=vss}
C {symbols/nfet.sym} 900 -80 0 0 {name=N13 model=nmos_lvt nfin=16 extra=""}
N 880 -80 860 -80 {lab=ckb}
C {devices/lab_pin.sym} 860 -80 0 0 {name=l49 lab=ckb}
N 920 -110 920 -130 {lab=dp}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l50 lab=dp}
N 920 -50 920 -30 {lab=vss}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l51 lab=vss}
N 920 -80 940 -80 {lab=vss}
C {devices/lab_pin.sym} 940 -80 0 1 {name=l52 lab=vss}
C {symbols/pfet.sym} 1200 -220 0 0 {name=N14 model=pmos_rvt nfin=2 extra=""}
N 1180 -220 1160 -220 {lab=outp}
C {devices/lab_pin.sym} 1160 -220 0 0 {name=l53 lab=outp}
N 1220 -250 1220 -270 {lab=setb}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l54 lab=setb}
N 1220 -190 1220 -170 {lab=vdd}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l55 lab=vdd}
N 1220 -220 1240 -220 {lab=vdd}
C {devices/lab_pin.sym} 1240 -220 0 1 {name=l56 lab=vdd}
C {symbols/nfet.sym} 1200 -80 0 0 {name=N15 model=nmos_rvt nfin=2 extra=""}
N 1180 -80 1160 -80 {lab=outp}
C {devices/lab_pin.sym} 1160 -80 0 0 {name=l57 lab=outp}
N 1220 -110 1220 -130 {lab=setb}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l58 lab=setb}
N 1220 -50 1220 -30 {lab=vss}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l59 lab=vss}
N 1220 -80 1240 -80 {lab=vss}
C {devices/lab_pin.sym} 1240 -80 0 1 {name=l60 lab=vss}
C {symbols/pfet.sym} 1400 -220 0 0 {name=N16 model=pmos_rvt nfin=2 extra=""}
N 1380 -220 1360 -220 {lab=outn}
C {devices/lab_pin.sym} 1360 -220 0 0 {name=l61 lab=outn}
N 1420 -250 1420 -270 {lab=resetb}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l62 lab=resetb}
N 1420 -190 1420 -170 {lab=vdd}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l63 lab=vdd}
N 1420 -220 1440 -220 {lab=vdd}
C {devices/lab_pin.sym} 1440 -220 0 1 {name=l64 lab=vdd}
C {symbols/nfet.sym} 1400 -80 0 0 {name=N17 model=nmos_rvt nfin=2 extra=""}
N 1380 -80 1360 -80 {lab=outn}
C {devices/lab_pin.sym} 1360 -80 0 0 {name=l65 lab=outn}
N 1420 -110 1420 -130 {lab=resetb}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l66 lab=resetb}
N 1420 -50 1420 -30 {lab=vss}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l67 lab=vss}
N 1420 -80 1440 -80 {lab=vss}
C {devices/lab_pin.sym} 1440 -80 0 1 {name=l68 lab=vss}
C {symbols/pfet.sym} 1700 -360 0 0 {name=N18 model=pmos_rvt nfin=2 extra=""}
N 1680 -360 1660 -360 {lab=setb}
C {devices/lab_pin.sym} 1660 -360 0 0 {name=l69 lab=setb}
N 1720 -390 1720 -410 {lab=q}
C {devices/lab_pin.sym} 1720 -410 0 1 {name=l70 lab=q}
N 1720 -330 1720 -310 {lab=vdd}
C {devices/lab_pin.sym} 1720 -310 0 1 {name=l71 lab=vdd}
N 1720 -360 1740 -360 {lab=vdd}
C {devices/lab_pin.sym} 1740 -360 0 1 {name=l72 lab=vdd}
C {symbols/pfet.sym} 1900 -360 0 0 {name=N19 model=pmos_rvt nfin=2 extra=""}
N 1880 -360 1860 -360 {lab=qb}
C {devices/lab_pin.sym} 1860 -360 0 0 {name=l73 lab=qb}
N 1920 -390 1920 -410 {lab=q}
C {devices/lab_pin.sym} 1920 -410 0 1 {name=l74 lab=q}
N 1920 -330 1920 -310 {lab=vdd}
C {devices/lab_pin.sym} 1920 -310 0 1 {name=l75 lab=vdd}
N 1920 -360 1940 -360 {lab=vdd}
C {devices/lab_pin.sym} 1940 -360 0 1 {name=l76 lab=vdd}
C {symbols/nfet.sym} 1700 -220 0 0 {name=N20 model=nmos_rvt nfin=4 extra=""}
T {4 fins: two in series} 1760 -260 0 0 0.15 0.15 {}
N 1680 -220 1660 -220 {lab=setb}
C {devices/lab_pin.sym} 1660 -220 0 0 {name=l77 lab=setb}
N 1720 -250 1720 -270 {lab=q}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l78 lab=q}
N 1720 -190 1720 -170 {lab=nq}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l79 lab=nq}
N 1720 -220 1740 -220 {lab=vss}
C {devices/lab_pin.sym} 1740 -220 0 1 {name=l80 lab=vss}
C {symbols/nfet.sym} 1700 -80 0 0 {name=N21 model=nmos_rvt nfin=4 extra=""}
N 1680 -80 1660 -80 {lab=qb}
C {devices/lab_pin.sym} 1660 -80 0 0 {name=l81 lab=qb}
N 1720 -110 1720 -130 {lab=nq}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l82 lab=nq}
N 1720 -50 1720 -30 {lab=vss}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l83 lab=vss}
N 1720 -80 1740 -80 {lab=vss}
C {devices/lab_pin.sym} 1740 -80 0 1 {name=l84 lab=vss}
C {symbols/pfet.sym} 2200 -360 0 0 {name=N22 model=pmos_rvt nfin=2 extra=""}
N 2180 -360 2160 -360 {lab=resetb}
C {devices/lab_pin.sym} 2160 -360 0 0 {name=l85 lab=resetb}
N 2220 -390 2220 -410 {lab=qb}
C {devices/lab_pin.sym} 2220 -410 0 1 {name=l86 lab=qb}
N 2220 -330 2220 -310 {lab=vdd}
C {devices/lab_pin.sym} 2220 -310 0 1 {name=l87 lab=vdd}
N 2220 -360 2240 -360 {lab=vdd}
C {devices/lab_pin.sym} 2240 -360 0 1 {name=l88 lab=vdd}
C {symbols/pfet.sym} 2400 -360 0 0 {name=N23 model=pmos_rvt nfin=2 extra=""}
N 2380 -360 2360 -360 {lab=q}
C {devices/lab_pin.sym} 2360 -360 0 0 {name=l89 lab=q}
N 2420 -390 2420 -410 {lab=qb}
C {devices/lab_pin.sym} 2420 -410 0 1 {name=l90 lab=qb}
N 2420 -330 2420 -310 {lab=vdd}
C {devices/lab_pin.sym} 2420 -310 0 1 {name=l91 lab=vdd}
N 2420 -360 2440 -360 {lab=vdd}
C {devices/lab_pin.sym} 2440 -360 0 1 {name=l92 lab=vdd}
C {symbols/nfet.sym} 2200 -220 0 0 {name=N24 model=nmos_rvt nfin=4 extra=""}
N 2180 -220 2160 -220 {lab=resetb}
C {devices/lab_pin.sym} 2160 -220 0 0 {name=l93 lab=resetb}
N 2220 -250 2220 -270 {lab=qb}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l94 lab=qb}
N 2220 -190 2220 -170 {lab=nqb}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l95 lab=nqb}
N 2220 -220 2240 -220 {lab=vss}
C {devices/lab_pin.sym} 2240 -220 0 1 {name=l96 lab=vss}
C {symbols/nfet.sym} 2200 -80 0 0 {name=N25 model=nmos_rvt nfin=4 extra=""}
N 2180 -80 2160 -80 {lab=q}
C {devices/lab_pin.sym} 2160 -80 0 0 {name=l97 lab=q}
N 2220 -110 2220 -130 {lab=nqb}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l98 lab=nqb}
N 2220 -50 2220 -30 {lab=vss}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l99 lab=vss}
N 2220 -80 2240 -80 {lab=vss}
C {devices/lab_pin.sym} 2240 -80 0 1 {name=l100 lab=vss}
C {symbols/pfet.sym} 2700 -220 0 0 {name=N26 model=pmos_rvt nfin=2 extra=""}
N 2680 -220 2660 -220 {lab=qb}
C {devices/lab_pin.sym} 2660 -220 0 0 {name=l101 lab=qb}
N 2720 -250 2720 -270 {lab=out}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l102 lab=out}
N 2720 -190 2720 -170 {lab=vdd}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l103 lab=vdd}
N 2720 -220 2740 -220 {lab=vdd}
C {devices/lab_pin.sym} 2740 -220 0 1 {name=l104 lab=vdd}
C {symbols/nfet.sym} 2700 -80 0 0 {name=N27 model=nmos_rvt nfin=2 extra=""}
N 2680 -80 2660 -80 {lab=qb}
C {devices/lab_pin.sym} 2660 -80 0 0 {name=l105 lab=qb}
N 2720 -110 2720 -130 {lab=out}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l106 lab=out}
N 2720 -50 2720 -30 {lab=vss}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l107 lab=vss}
N 2720 -80 2740 -80 {lab=vss}
C {devices/lab_pin.sym} 2740 -80 0 1 {name=l108 lab=vss}
C {devices/capa.sym} 200 200 0 0 {name=C1 value="\{cwire\}" m=1}
N 200 170 200 150 {lab=ckb}
C {devices/lab_pin.sym} 200 150 0 0 {name=l109 lab=ckb}
N 200 230 200 250 {lab=vss}
C {devices/lab_pin.sym} 200 250 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 300 200 0 0 {name=C2 value="\{cwire\}" m=1}
N 300 170 300 150 {lab=tail}
C {devices/lab_pin.sym} 300 150 0 0 {name=l111 lab=tail}
N 300 230 300 250 {lab=vss}
C {devices/lab_pin.sym} 300 250 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 400 200 0 0 {name=C3 value="\{cwire\}" m=1}
N 400 170 400 150 {lab=dn}
C {devices/lab_pin.sym} 400 150 0 0 {name=l113 lab=dn}
N 400 230 400 250 {lab=vss}
C {devices/lab_pin.sym} 400 250 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 500 200 0 0 {name=C4 value="\{cwire\}" m=1}
N 500 170 500 150 {lab=dp}
C {devices/lab_pin.sym} 500 150 0 0 {name=l115 lab=dp}
N 500 230 500 250 {lab=vss}
C {devices/lab_pin.sym} 500 250 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 600 200 0 0 {name=C5 value="\{cwire\}" m=1}
N 600 170 600 150 {lab=outn}
C {devices/lab_pin.sym} 600 150 0 0 {name=l117 lab=outn}
N 600 230 600 250 {lab=vss}
C {devices/lab_pin.sym} 600 250 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 700 200 0 0 {name=C6 value="\{cwire\}" m=1}
N 700 170 700 150 {lab=outp}
C {devices/lab_pin.sym} 700 150 0 0 {name=l119 lab=outp}
N 700 230 700 250 {lab=vss}
C {devices/lab_pin.sym} 700 250 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 800 200 0 0 {name=C7 value="\{cwire\}" m=1}
N 800 170 800 150 {lab=setb}
C {devices/lab_pin.sym} 800 150 0 0 {name=l121 lab=setb}
N 800 230 800 250 {lab=vss}
C {devices/lab_pin.sym} 800 250 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 900 200 0 0 {name=C8 value="\{cwire\}" m=1}
N 900 170 900 150 {lab=resetb}
C {devices/lab_pin.sym} 900 150 0 0 {name=l123 lab=resetb}
N 900 230 900 250 {lab=vss}
C {devices/lab_pin.sym} 900 250 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 1000 200 0 0 {name=C9 value="\{cwire\}" m=1}
N 1000 170 1000 150 {lab=q}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l125 lab=q}
N 1000 230 1000 250 {lab=vss}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 1100 200 0 0 {name=C10 value="\{cwire\}" m=1}
N 1100 170 1100 150 {lab=qb}
C {devices/lab_pin.sym} 1100 150 0 0 {name=l127 lab=qb}
N 1100 230 1100 250 {lab=vss}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 1200 200 0 0 {name=C11 value="\{cwire\}" m=1}
N 1200 170 1200 150 {lab=nq}
C {devices/lab_pin.sym} 1200 150 0 0 {name=l129 lab=nq}
N 1200 230 1200 250 {lab=vss}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 1300 200 0 0 {name=C12 value="\{cwire\}" m=1}
N 1300 170 1300 150 {lab=nqb}
C {devices/lab_pin.sym} 1300 150 0 0 {name=l131 lab=nqb}
N 1300 230 1300 250 {lab=vss}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 1400 200 0 0 {name=C13 value="\{cwire\}" m=1}
N 1400 170 1400 150 {lab=out}
C {devices/lab_pin.sym} 1400 150 0 0 {name=l133 lab=out}
N 1400 230 1400 250 {lab=vss}
C {devices/lab_pin.sym} 1400 250 0 0 {name=l134 lab=vss}
