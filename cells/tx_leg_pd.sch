v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit template="weight=1"}
V {}
S {}
E {}
T {14 fins lvt per unit of weight: 390 ohm at tt and 530 at ss, under 1/3 of the leg at every corner} 60 -80 0 0 0.2 0.2 {}
T {1210 ohm per unit of weight: 1.6 kohm leg at 1/4 VDD, so code 32 gives 50 ohm at tt} 220 40 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -60 0 0 {name=p1 lab=g}
C {devices/iopin.sym} -200 0 0 0 {name=p2 lab=pad}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=vss}
C {symbols/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin="14*weight" extra=""}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=g}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=x}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {devices/res.sym} 200 0 0 0 {name=R1 value="\{1210*rfactor/weight\}" m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=pad}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=x}
C {devices/capa.sym} 340 0 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l7 lab=x}
C {devices/lab_pin.sym} 340 30 0 0 {name=l8 lab=vss}
C {devices/capa.sym} 440 0 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l9 lab=pad}
C {devices/lab_pin.sym} 440 30 0 0 {name=l10 lab=vss}
