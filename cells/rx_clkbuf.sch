v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each output of the CML line is AC coupled into an inverter whose input is biased, through two RC sections, from the last inverter of its own side, so the input settles at the average of that output. This holds the duty of each side near the trip point over vdd whatever the shape of the line's output, and the shunt keeps the signal at the input small against that swing. Above about 1 GHz a resistor across the inverter holds its input as before. Two more inverters on each side drive the sampler clock gates and the first divider, and a weak cross-coupled pair pulls the crossings of ck and ckb together. Every device is slvt, which halves the delay change of these inverters on a 5% supply drop at ss against lvt.} -300 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -220 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -300 -180 0 0 {name=p4 lab=ckb}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
T {from inp to ckb} -200 -100 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 0 0 0 {name=Ccouple_p value="\{3f*cfactor\}" m=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 lab=xp}
T {3 fF: with more the last CML stage lost half its swing at ss} -180 -20 0 0 0.15 0.15 {}
C {devices/res.sym} -200 160 0 0 {name=Rbias_p value="\{20k*rfactor\}" m=1}
C {devices/lab_pin.sym} -200 130 0 0 {name=l3 lab=xp}
C {devices/lab_pin.sym} -200 190 0 0 {name=l4 lab=fp}
T {20 kOhm: with Rfilt_p and Cfilt_p ahead of it, the square-wave ripple of ckb stays off xp; with one 40 kOhm resistor alone it made CK glitch once the couplers were smaller. With 40 kOhm here and in Rfilt_p one draw had not settled 9 ns after start-up at ss} -180 140 0 0 0.15 0.15 {}
C {devices/capa.sym} -400 0 0 0 {name=Cshunt_p value="\{1f*cfactor\}" m=1}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l89 lab=xp}
C {devices/lab_pin.sym} -400 30 0 0 {name=l90 lab=vss}
T {1 fF: with the 16-fin gate it halves the line's signal at xp, and with it the duty error that the bias leaves from the shape of that signal} -580 -60 0 0 0.15 0.15 {}
C {devices/res.sym} -400 160 0 0 {name=Rfilt_p value="\{20k*rfactor\}" m=1}
C {devices/lab_pin.sym} -400 130 0 0 {name=l91 lab=fp}
C {devices/lab_pin.sym} -400 190 0 0 {name=l92 lab=ckb}
T {bias taken from ckb, three inversions on, so that the squared output sets it} -580 200 0 0 0.15 0.15 {}
C {devices/capa.sym} -500 160 0 0 {name=Cfilt_p value="\{10f*cfactor\}" m=1}
C {devices/lab_pin.sym} -500 130 0 0 {name=l93 lab=fp}
C {devices/lab_pin.sym} -500 190 0 0 {name=l94 lab=vss}
T {10 fF: 0.2 ns with Rfilt_p} -580 240 0 0 0.15 0.15 {}
C {devices/capa.sym} -700 0 0 0 {name=Cac_p value="\{4f*cfactor\}" m=1}
C {devices/lab_pin.sym} -700 -30 0 0 {name=l105 lab=ap}
C {devices/lab_pin.sym} -700 30 0 0 {name=l106 lab=gp}
C {devices/res.sym} -700 160 0 0 {name=Rfast_p value="\{40k*rfactor\}" m=1}
C {devices/lab_pin.sym} -700 130 0 0 {name=l107 lab=gp}
C {devices/lab_pin.sym} -700 190 0 0 {name=l108 lab=xp}
T {4 fF and 40 kOhm across the inverter above about 1 GHz only: they hold xp against the dip of the line's output at a code edge in the last stage, as a bias resistor across it would, and leave its DC level to the bias from ckb} -880 220 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 0 0 0 {name=N1p model=pmos_slvt nfin=16 extra=""}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l6 lab=ap}
C {devices/lab_pin.sym} 20 0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l8 lab=vdd}
T {16 fins: the bias from ckb passes this inverter's trip offset on to the duty of its side in full, and with 4 fins one draw left ckb 2.6 ps early at ss; its gate is part of the load at xp} 40 -40 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 120 0 0 {name=N2p model=nmos_slvt nfin=16 extra=""}
C {devices/lab_pin.sym} -20 120 0 0 {name=l9 lab=xp}
C {devices/lab_pin.sym} 20 90 0 0 {name=l10 lab=ap}
C {devices/lab_pin.sym} 20 120 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l12 lab=vss}
T {16 fins: same as N1p} 40 80 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 200 0 0 0 {name=N3p model=pmos_slvt nfin=4 extra=""}
C {devices/lab_pin.sym} 180 0 0 0 {name=l13 lab=ap}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l14 lab=bp}
C {devices/lab_pin.sym} 220 0 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l16 lab=vdd}
T {4 fins: fan-out of 2} 240 -40 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 200 120 0 0 {name=N4p model=nmos_slvt nfin=4 extra=""}
C {devices/lab_pin.sym} 180 120 0 0 {name=l17 lab=ap}
C {devices/lab_pin.sym} 220 90 0 0 {name=l18 lab=bp}
C {devices/lab_pin.sym} 220 120 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 150 0 0 {name=l20 lab=vss}
T {4 fins: same as N3p} 240 80 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 400 0 0 0 {name=N5p model=pmos_slvt nfin=8 extra=""}
C {devices/lab_pin.sym} 380 0 0 0 {name=l21 lab=bp}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l22 lab=ckb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l24 lab=vdd}
T {8 fins: two sampler clock gates and a div2 input} 440 -40 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 400 120 0 0 {name=N6p model=nmos_slvt nfin=8 extra=""}
C {devices/lab_pin.sym} 380 120 0 0 {name=l25 lab=bp}
C {devices/lab_pin.sym} 420 90 0 0 {name=l26 lab=ckb}
C {devices/lab_pin.sym} 420 120 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l28 lab=vss}
T {8 fins: same as N5p} 440 80 0 0 0.15 0.15 {}
T {from inn to ck} -200 300 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 400 0 0 {name=Ccouple_n value="\{3f*cfactor\}" m=1}
C {devices/lab_pin.sym} -200 370 0 0 {name=l29 lab=inn}
C {devices/lab_pin.sym} -200 430 0 0 {name=l30 lab=xn}
T {same as Ccouple_p} -180 380 0 0 0.15 0.15 {}
C {devices/res.sym} -200 560 0 0 {name=Rbias_n value="\{20k*rfactor\}" m=1}
C {devices/lab_pin.sym} -200 530 0 0 {name=l31 lab=xn}
C {devices/lab_pin.sym} -200 590 0 0 {name=l32 lab=fn}
T {same as Rbias_p} -180 540 0 0 0.15 0.15 {}
C {devices/capa.sym} -400 400 0 0 {name=Cshunt_n value="\{1f*cfactor\}" m=1}
C {devices/lab_pin.sym} -400 370 0 0 {name=l95 lab=xn}
C {devices/lab_pin.sym} -400 430 0 0 {name=l96 lab=vss}
T {same as Cshunt_p} -580 340 0 0 0.15 0.15 {}
C {devices/res.sym} -400 560 0 0 {name=Rfilt_n value="\{20k*rfactor\}" m=1}
C {devices/lab_pin.sym} -400 530 0 0 {name=l97 lab=fn}
C {devices/lab_pin.sym} -400 590 0 0 {name=l98 lab=ck}
T {bias from ck, as the p side} -580 600 0 0 0.15 0.15 {}
C {devices/capa.sym} -500 560 0 0 {name=Cfilt_n value="\{10f*cfactor\}" m=1}
C {devices/lab_pin.sym} -500 530 0 0 {name=l99 lab=fn}
C {devices/lab_pin.sym} -500 590 0 0 {name=l100 lab=vss}
T {same as Cfilt_p} -580 640 0 0 0.15 0.15 {}
C {devices/capa.sym} -700 400 0 0 {name=Cac_n value="\{4f*cfactor\}" m=1}
C {devices/lab_pin.sym} -700 370 0 0 {name=l109 lab=an}
C {devices/lab_pin.sym} -700 430 0 0 {name=l110 lab=gn}
C {devices/res.sym} -700 560 0 0 {name=Rfast_n value="\{40k*rfactor\}" m=1}
C {devices/lab_pin.sym} -700 530 0 0 {name=l111 lab=gn}
C {devices/lab_pin.sym} -700 590 0 0 {name=l112 lab=xn}
T {same as Cac_p and Rfast_p} -880 620 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 400 0 0 {name=N1n model=pmos_slvt nfin=16 extra=""}
C {devices/lab_pin.sym} -20 400 0 0 {name=l33 lab=xn}
C {devices/lab_pin.sym} 20 370 0 0 {name=l34 lab=an}
C {devices/lab_pin.sym} 20 400 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 0 {name=l36 lab=vdd}
T {as the p side} 40 360 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 520 0 0 {name=N2n model=nmos_slvt nfin=16 extra=""}
C {devices/lab_pin.sym} -20 520 0 0 {name=l37 lab=xn}
C {devices/lab_pin.sym} 20 490 0 0 {name=l38 lab=an}
C {devices/lab_pin.sym} 20 520 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 550 0 0 {name=l40 lab=vss}
T {as the p side} 40 480 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 200 400 0 0 {name=N3n model=pmos_slvt nfin=4 extra=""}
C {devices/lab_pin.sym} 180 400 0 0 {name=l41 lab=an}
C {devices/lab_pin.sym} 220 370 0 0 {name=l42 lab=bn}
C {devices/lab_pin.sym} 220 400 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 0 {name=l44 lab=vdd}
T {as the p side} 240 360 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 200 520 0 0 {name=N4n model=nmos_slvt nfin=4 extra=""}
C {devices/lab_pin.sym} 180 520 0 0 {name=l45 lab=an}
C {devices/lab_pin.sym} 220 490 0 0 {name=l46 lab=bn}
C {devices/lab_pin.sym} 220 520 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 220 550 0 0 {name=l48 lab=vss}
T {as the p side} 240 480 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 400 400 0 0 {name=N5n model=pmos_slvt nfin=8 extra=""}
C {devices/lab_pin.sym} 380 400 0 0 {name=l49 lab=bn}
C {devices/lab_pin.sym} 420 370 0 0 {name=l50 lab=ck}
C {devices/lab_pin.sym} 420 400 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 420 430 0 0 {name=l52 lab=vdd}
T {as the p side} 440 360 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 400 520 0 0 {name=N6n model=nmos_slvt nfin=8 extra=""}
C {devices/lab_pin.sym} 380 520 0 0 {name=l53 lab=bn}
C {devices/lab_pin.sym} 420 490 0 0 {name=l54 lab=ck}
C {devices/lab_pin.sym} 420 520 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 550 0 0 {name=l56 lab=vss}
T {as the p side} 440 480 0 0 0.15 0.15 {}
T {crossing keeper} 600 -100 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 600 0 0 0 {name=Nkeep1 model=pmos_slvt nfin=2 extra=""}
C {devices/lab_pin.sym} 580 0 0 0 {name=l57 lab=ckb}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l58 lab=ck}
C {devices/lab_pin.sym} 620 0 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l60 lab=vdd}
T {2 fins: a quarter of the drivers, pulls the crossings together without fighting them} 640 -40 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 600 120 0 0 {name=Nkeep2 model=nmos_slvt nfin=2 extra=""}
C {devices/lab_pin.sym} 580 120 0 0 {name=l61 lab=ckb}
C {devices/lab_pin.sym} 620 90 0 0 {name=l62 lab=ck}
C {devices/lab_pin.sym} 620 120 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=l64 lab=vss}
T {same as Nkeep1} 640 80 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 600 300 0 0 {name=Nkeep3 model=pmos_slvt nfin=2 extra=""}
C {devices/lab_pin.sym} 580 300 0 0 {name=l65 lab=ck}
C {devices/lab_pin.sym} 620 270 0 0 {name=l66 lab=ckb}
C {devices/lab_pin.sym} 620 300 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 620 330 0 0 {name=l68 lab=vdd}
T {same as Nkeep1} 640 260 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 600 420 0 0 {name=Nkeep4 model=nmos_slvt nfin=2 extra=""}
C {devices/lab_pin.sym} 580 420 0 0 {name=l69 lab=ck}
C {devices/lab_pin.sym} 620 390 0 0 {name=l70 lab=ckb}
C {devices/lab_pin.sym} 620 420 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 620 450 0 0 {name=l72 lab=vss}
T {same as Nkeep1} 640 380 0 0 0.15 0.15 {}
T {wire load on every local net} 0 760 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 840 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 810 0 0 {name=l73 lab=xp}
C {devices/lab_pin.sym} 0 870 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 100 840 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 100 810 0 0 {name=l75 lab=ap}
C {devices/lab_pin.sym} 100 870 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 200 840 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 200 810 0 0 {name=l77 lab=bp}
C {devices/lab_pin.sym} 200 870 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 300 840 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 810 0 0 {name=l79 lab=xn}
C {devices/lab_pin.sym} 300 870 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 400 840 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 400 810 0 0 {name=l81 lab=an}
C {devices/lab_pin.sym} 400 870 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 500 840 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 500 810 0 0 {name=l83 lab=bn}
C {devices/lab_pin.sym} 500 870 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 600 840 0 0 {name=C7 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 810 0 0 {name=l85 lab=ck}
C {devices/lab_pin.sym} 600 870 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 700 840 0 0 {name=C8 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 700 810 0 0 {name=l87 lab=ckb}
C {devices/lab_pin.sym} 700 870 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 800 840 0 0 {name=C9 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 800 810 0 0 {name=l101 lab=fp}
C {devices/lab_pin.sym} 800 870 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 900 840 0 0 {name=C10 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 900 810 0 0 {name=l103 lab=fn}
C {devices/lab_pin.sym} 900 870 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 1000 840 0 0 {name=C11 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1000 810 0 0 {name=l113 lab=gp}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 1100 840 0 0 {name=C12 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1100 810 0 0 {name=l115 lab=gn}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l116 lab=vss}
