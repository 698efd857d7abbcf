v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two inverters square up the slow edge from rx_delay. From b, ck takes two inverters and ckb a pass gate and one inverter, so both branches have the same depth, and a weak cross-coupled pair pulls their crossings together.} -300 -380 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -260 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -220 0 0 {name=p2 lab=ck}
C {devices/opin.sym} -300 -180 0 0 {name=p3 lab=ckb}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p5 lab=vss}
C {symbols/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=2 extra=""}
T {2 fins: small load on the last delay node} 40 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=vdd}
C {symbols/nfet.sym} 0 120 0 0 {name=N2 model=nmos_lvt nfin=2 extra=""}
T {2 fins: same as N1} 40 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 120 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 90 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 120 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
C {symbols/pfet.sym} 200 0 0 0 {name=N3 model=pmos_lvt nfin=4 extra=""}
T {4 fins: drives both branches} 240 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l12 lab=vdd}
C {symbols/nfet.sym} 200 120 0 0 {name=N4 model=nmos_lvt nfin=4 extra=""}
T {4 fins: same as N3} 240 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 120 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 220 90 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 220 120 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 150 0 0 {name=l16 lab=vss}
C {symbols/pfet.sym} 400 0 0 0 {name=N5 model=pmos_lvt nfin=4 extra=""}
T {4 fins: delay matched to the pass gate} 440 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l18 lab=u}
C {devices/lab_pin.sym} 420 0 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l20 lab=vdd}
C {symbols/nfet.sym} 400 120 0 0 {name=N6 model=nmos_lvt nfin=4 extra=""}
T {4 fins: same as N5} 440 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 120 0 0 {name=l21 lab=b}
C {devices/lab_pin.sym} 420 90 0 0 {name=l22 lab=u}
C {devices/lab_pin.sym} 420 120 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l24 lab=vss}
C {symbols/pfet.sym} 600 0 0 0 {name=N7 model=pmos_lvt nfin=8 extra=""}
T {8 fins: a sampler and a div2 on ck, about 22 fins of gate} 640 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 lab=u}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l26 lab=ck}
C {devices/lab_pin.sym} 620 0 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l28 lab=vdd}
C {symbols/nfet.sym} 600 120 0 0 {name=N8 model=nmos_lvt nfin=8 extra=""}
T {8 fins: same as N7} 640 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 120 0 0 {name=l29 lab=u}
C {devices/lab_pin.sym} 620 90 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 620 120 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=l32 lab=vss}
C {symbols/nfet.sym} 400 300 0 0 {name=N9 model=nmos_lvt nfin=4 extra=""}
T {4 fins: pass gate, always on, as slow as one 4-fin inverter} 440 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 300 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 420 270 0 0 {name=l34 lab=b}
C {devices/lab_pin.sym} 420 300 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 330 0 0 {name=l36 lab=t}
C {symbols/pfet.sym} 400 420 0 0 {name=N10 model=pmos_lvt nfin=4 extra=""}
T {4 fins: PMOS half of the pass gate} 440 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 420 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 420 390 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} 420 420 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 420 450 0 0 {name=l40 lab=t}
C {symbols/pfet.sym} 600 300 0 0 {name=N11 model=pmos_lvt nfin=8 extra=""}
T {8 fins: same load as ck} 640 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 300 0 0 {name=l41 lab=t}
C {devices/lab_pin.sym} 620 270 0 0 {name=l42 lab=ckb}
C {devices/lab_pin.sym} 620 300 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 330 0 0 {name=l44 lab=vdd}
C {symbols/nfet.sym} 600 420 0 0 {name=N12 model=nmos_lvt nfin=8 extra=""}
T {8 fins: same as N11} 640 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 420 0 0 {name=l45 lab=t}
C {devices/lab_pin.sym} 620 390 0 0 {name=l46 lab=ckb}
C {devices/lab_pin.sym} 620 420 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 450 0 0 {name=l48 lab=vss}
C {symbols/pfet.sym} 800 0 0 0 {name=N13 model=pmos_lvt nfin=2 extra=""}
T {2 fins: a quarter of the drivers, enough to pull the crossings together without fighting them} 840 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 0 0 0 {name=l49 lab=ck}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l50 lab=ckb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l52 lab=vdd}
C {symbols/nfet.sym} 800 120 0 0 {name=N14 model=nmos_lvt nfin=2 extra=""}
T {2 fins: same as N13} 840 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 120 0 0 {name=l53 lab=ck}
C {devices/lab_pin.sym} 820 90 0 0 {name=l54 lab=ckb}
C {devices/lab_pin.sym} 820 120 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 820 150 0 0 {name=l56 lab=vss}
C {symbols/pfet.sym} 800 300 0 0 {name=N15 model=pmos_lvt nfin=2 extra=""}
T {2 fins: same as N13} 840 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 300 0 0 {name=l57 lab=ckb}
C {devices/lab_pin.sym} 820 270 0 0 {name=l58 lab=ck}
C {devices/lab_pin.sym} 820 300 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 820 330 0 0 {name=l60 lab=vdd}
C {symbols/nfet.sym} 800 420 0 0 {name=N16 model=nmos_lvt nfin=2 extra=""}
T {2 fins: same as N13} 840 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 420 0 0 {name=l61 lab=ckb}
C {devices/lab_pin.sym} 820 390 0 0 {name=l62 lab=ck}
C {devices/lab_pin.sym} 820 420 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 820 450 0 0 {name=l64 lab=vss}
T {wire load on every local net} 0 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 640 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 610 0 0 {name=l65 lab=a}
C {devices/lab_pin.sym} 0 670 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 100 640 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 100 610 0 0 {name=l67 lab=b}
C {devices/lab_pin.sym} 100 670 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 200 640 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 200 610 0 0 {name=l69 lab=u}
C {devices/lab_pin.sym} 200 670 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 300 640 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 610 0 0 {name=l71 lab=t}
C {devices/lab_pin.sym} 300 670 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 400 640 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 400 610 0 0 {name=l73 lab=ck}
C {devices/lab_pin.sym} 400 670 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 500 640 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 500 610 0 0 {name=l75 lab=ckb}
C {devices/lab_pin.sym} 500 670 0 0 {name=l76 lab=vss}
