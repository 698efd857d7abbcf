v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 kohm each: 175 uA, 750 ohm seen from either tap} 60 -200 0 0 0.2 0.2 {}
T {500 fF on each tap holds the comparator kickback under 1 mV; tx_cal gives the pad side of each comparator the same 750 ohm and 500 fF, so what is left is common mode} 60 -240 0 0 0.2 0.2 {}
C {devices/opin.sym} -200 -60 0 0 {name=p1 lab=vhi}
C {devices/opin.sym} -200 -20 0 0 {name=p2 lab=vlo}
C {devices/iopin.sym} -200 20 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=vss}
C {devices/res.sym} 0 -120 0 0 {name=R1 value="\{1k*rfactor\}" m=1}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l2 lab=vhi}
C {devices/res.sym} 0 -40 0 0 {name=R2 value="\{1k*rfactor\}" m=1}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l3 lab=vhi}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l4 lab=mid}
C {devices/res.sym} 0 40 0 0 {name=R3 value="\{1k*rfactor\}" m=1}
C {devices/lab_pin.sym} 0 10 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 0 70 0 0 {name=l6 lab=vlo}
C {devices/res.sym} 0 120 0 0 {name=R4 value="\{1k*rfactor\}" m=1}
C {devices/lab_pin.sym} 0 90 0 0 {name=l7 lab=vlo}
C {devices/lab_pin.sym} 0 150 0 0 {name=l8 lab=vss}
C {devices/capa.sym} 160 0 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l9 lab=vhi}
C {devices/lab_pin.sym} 160 30 0 0 {name=l10 lab=vss}
C {devices/capa.sym} 240 0 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 240 30 0 0 {name=l12 lab=vss}
C {devices/capa.sym} 320 0 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 lab=vlo}
C {devices/lab_pin.sym} 320 30 0 0 {name=l14 lab=vss}
C {devices/capa.sym} 420 0 0 0 {name=C4 value="\{500f*cfactor\}" m=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l15 lab=vhi}
C {devices/lab_pin.sym} 420 30 0 0 {name=l16 lab=vss}
C {devices/capa.sym} 500 0 0 0 {name=C5 value="\{500f*cfactor\}" m=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l17 lab=vlo}
C {devices/lab_pin.sym} 500 30 0 0 {name=l18 lab=vss}
