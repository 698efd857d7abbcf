v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM: evaluates while ck is high, resets both sides to vdd while ck is low} 0 -160 0 0 0.25 0.25 {}
T {output latch: outn low pulls q up, outp low pulls q down through rn; the keeper holds q during reset} 0 440 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=din}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=q}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {symbols/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=12 extra=""}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {12 fins: tail current resolves 10 mV in 23 ps at ss} 60 -60 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 300 0 0 0 {name=N2 model=nmos_slvt nfin=32 extra=""}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=x1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=din}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {32 fins SLVT: pair sigma 6.3 mV, 8 mV with the latch, full gm at VDD/2} 360 -60 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 600 0 0 0 {name=N3 model=nmos_slvt nfin=32 extra=""}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=x2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=vref}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {32 fins SLVT: matches N2} 660 -60 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 900 0 0 0 {name=N4 model=nmos_lvt nfin=8 extra=""}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=x1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {8 fins: regeneration gm, and a smaller latch share of the offset} 960 -60 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt nfin=8 extra=""}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=x2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {8 fins: matches N4} 1260 -60 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 200 0 0 {name=N6 model=pmos_lvt nfin=4 extra=""}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l24 lab=vdd}
T {4 fins: restores the losing side to vdd quickly} 60 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 300 200 0 0 {name=N7 model=pmos_lvt nfin=4 extra=""}
C {devices/lab_pin.sym} 320 170 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=outn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 320 200 0 0 {name=l28 lab=vdd}
T {4 fins: matches N6} 360 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 600 200 0 0 {name=N8 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 620 170 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 620 230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 620 200 0 0 {name=l32 lab=vdd}
T {2 fins: outn back at vdd well inside the 62.5 ps reset at ss} 660 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 900 200 0 0 {name=N9 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 920 170 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=ck}
C {devices/lab_pin.sym} 920 230 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 920 200 0 0 {name=l36 lab=vdd}
T {2 fins: matches N8} 960 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1200 200 0 0 {name=N10 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 lab=x1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=ck}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vdd}
T {2 fins: precharges x1 so no charge of the last bit is left} 1260 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1500 200 0 0 {name=N11 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l41 lab=x2}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l42 lab=ck}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l44 lab=vdd}
T {2 fins: matches N10} 1560 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 600 0 0 {name=N12 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 20 570 0 0 {name=l45 lab=rp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l46 lab=outn}
C {devices/lab_pin.sym} 20 630 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l48 lab=vdd}
T {2 fins: small equal load on outn and outp} 60 540 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 800 0 0 {name=N13 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 20 770 0 0 {name=l49 lab=rp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 lab=outn}
C {devices/lab_pin.sym} 20 830 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l52 lab=vss}
T {2 fins: with N12} 60 740 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 300 600 0 0 {name=N14 model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 320 570 0 0 {name=l53 lab=rn}
C {devices/lab_pin.sym} 280 600 0 0 {name=l54 lab=outp}
C {devices/lab_pin.sym} 320 630 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 320 600 0 0 {name=l56 lab=vdd}
T {2 fins: matches N12} 360 540 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 300 800 0 0 {name=N15 model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 320 770 0 0 {name=l57 lab=rn}
C {devices/lab_pin.sym} 280 800 0 0 {name=l58 lab=outp}
C {devices/lab_pin.sym} 320 830 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 320 800 0 0 {name=l60 lab=vss}
T {2 fins: matches N13} 360 740 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 600 600 0 0 {name=N16 model=pmos_lvt nfin=4 extra=""}
C {devices/lab_pin.sym} 620 570 0 0 {name=l61 lab=q}
C {devices/lab_pin.sym} 580 600 0 0 {name=l62 lab=outn}
C {devices/lab_pin.sym} 620 630 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l64 lab=vdd}
T {4 fins: q up in one step from outn, over the keeper} 660 540 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 600 800 0 0 {name=N17 model=nmos_lvt nfin=4 extra=""}
C {devices/lab_pin.sym} 620 770 0 0 {name=l65 lab=q}
C {devices/lab_pin.sym} 580 800 0 0 {name=l66 lab=rn}
C {devices/lab_pin.sym} 620 830 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 620 800 0 0 {name=l68 lab=vss}
T {4 fins: q down from rn, over the keeper} 660 740 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 900 600 0 0 {name=N18 model=pmos_lvt nfin=4 extra=""}
C {devices/lab_pin.sym} 920 570 0 0 {name=l69 lab=qb}
C {devices/lab_pin.sym} 880 600 0 0 {name=l70 lab=outp}
C {devices/lab_pin.sym} 920 630 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l72 lab=vdd}
T {4 fins: matches N16} 960 540 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 900 800 0 0 {name=N19 model=nmos_lvt nfin=4 extra=""}
C {devices/lab_pin.sym} 920 770 0 0 {name=l73 lab=qb}
C {devices/lab_pin.sym} 880 800 0 0 {name=l74 lab=rp}
C {devices/lab_pin.sym} 920 830 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 920 800 0 0 {name=l76 lab=vss}
T {4 fins: matches N17} 960 740 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1200 600 0 0 {name=N20 model=pmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l77 lab=q}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=qb}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l80 lab=vdd}
T {1 fin RVT keeper: weak enough to lose to the 4-fin drivers} 1260 540 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1200 800 0 0 {name=N21 model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l82 lab=qb}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l84 lab=vss}
T {1 fin RVT keeper} 1260 740 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1500 600 0 0 {name=N22 model=pmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l85 lab=qb}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l86 lab=q}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l88 lab=vdd}
T {1 fin RVT keeper} 1560 540 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1500 800 0 0 {name=N23 model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l89 lab=qb}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l90 lab=q}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l92 lab=vss}
T {1 fin RVT keeper} 1560 740 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1100 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l93 lab=tail}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 150 1100 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 150 1070 0 0 {name=l95 lab=x1}
C {devices/lab_pin.sym} 150 1130 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 300 1100 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l97 lab=x2}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 450 1100 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 450 1070 0 0 {name=l99 lab=outp}
C {devices/lab_pin.sym} 450 1130 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 600 1100 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l101 lab=outn}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 750 1100 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 750 1070 0 0 {name=l103 lab=rp}
C {devices/lab_pin.sym} 750 1130 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 900 1100 0 0 {name=C7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l105 lab=rn}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 1050 1100 0 0 {name=C8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1050 1070 0 0 {name=l107 lab=q}
C {devices/lab_pin.sym} 1050 1130 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 1200 1100 0 0 {name=C9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l109 lab=qb}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l110 lab=vss}
