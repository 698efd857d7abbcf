v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 kOhm each: 350 uA, so the 500 Ohm source with C1 settles in 250 ps time constants and vref is at mid-rail before the first word reaches the samplers} 60 -160 0 0 0.2 0.2 {}
T {500 fF: kickback ripple under 1 mV with both samplers at 8 GHz} 60 60 0 0 0.2 0.2 {}
C {devices/opin.sym} -200 -60 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} -200 -20 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -200 20 0 0 {name=p3 lab=vss}
C {devices/res.sym} 0 -100 0 0 {name=R1 value="\{1k*rfactor\}" m=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l2 lab=vref}
C {devices/res.sym} 0 20 0 0 {name=R2 value="\{1k*rfactor\}" m=1}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l3 lab=vref}
C {devices/lab_pin.sym} 0 50 0 0 {name=l4 lab=vss}
C {devices/capa.sym} 200 20 0 0 {name=C1 value="\{500f*cfactor\}" m=1}
C {devices/lab_pin.sym} 200 -10 0 0 {name=l5 lab=vref}
C {devices/lab_pin.sym} 200 50 0 0 {name=l6 lab=vss}
C {devices/capa.sym} 400 20 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l7 lab=vref}
C {devices/lab_pin.sym} 400 50 0 0 {name=l8 lab=vss}
