v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The pad clock is AC coupled through C1 into an inverter held at its own trip point by R1, so its output crosses about the mean of the pad clock and the duty cycle holds near 50%. A second inverter gives the complement, and the pair drives the first CML stage of rx_delay rail to rail, which switches its tail fully from the first edge. Every device is slvt: an inverter with the lowest threshold slows the least when vdd drops, and this part of the path is not set by resistors and capacitors.} -300 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -260 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -300 -220 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=vss}
C {devices/capa.sym} -200 0 0 0 {name=C1 value="\{50f*cfactor\}" m=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 lab=x}
T {50 fF: about 20 times the gate load of x, little of the pad swing is lost} -180 -20 0 0 0.15 0.15 {}
C {devices/res.sym} -200 160 0 0 {name=R1 value="\{40k*rfactor\}" m=1}
C {devices/lab_pin.sym} -200 130 0 0 {name=l3 lab=x}
C {devices/lab_pin.sym} -200 190 0 0 {name=l4 lab=outn}
T {40 kOhm: bias settles in well under 3 ns, far below 8 GHz} -180 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt nfin=4 extra=""}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l6 lab=outn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l8 lab=vdd}
T {4 fins: gain on a 250 mV swing with R1 across it} 40 -40 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 120 0 0 {name=N2 model=nmos_slvt nfin=4 extra=""}
C {devices/lab_pin.sym} -20 120 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 20 90 0 0 {name=l10 lab=outn}
C {devices/lab_pin.sym} 20 120 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l12 lab=vss}
T {4 fins: trip near mid-rail with N1} 40 80 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 200 0 0 0 {name=N3 model=pmos_slvt nfin=4 extra=""}
C {devices/lab_pin.sym} 180 0 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 220 0 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l16 lab=vdd}
T {4 fins: the complement, as fast as the first inverter} 240 -40 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 200 120 0 0 {name=N4 model=nmos_slvt nfin=4 extra=""}
C {devices/lab_pin.sym} 180 120 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} 220 90 0 0 {name=l18 lab=outp}
C {devices/lab_pin.sym} 220 120 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 150 0 0 {name=l20 lab=vss}
T {same as N2} 240 80 0 0 0.15 0.15 {}
T {wire load on every local net} 0 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 340 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 310 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 0 370 0 0 {name=l22 lab=vss}
C {devices/capa.sym} 100 340 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 100 310 0 0 {name=l23 lab=outn}
C {devices/lab_pin.sym} 100 370 0 0 {name=l24 lab=vss}
C {devices/capa.sym} 200 340 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 200 310 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 200 370 0 0 {name=l26 lab=vss}
