v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {in is AC coupled through C1 and the first inverter sits at its own trip point through R1, so the output crossings follow the pad clock about its mean and the duty cycle holds near 50%} -300 -380 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -260 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -220 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -180 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vss}
C {devices/capa.sym} -200 0 0 0 {name=C1 value="\{50f*cfactor\}" m=1}
T {50 fF: about 20 times the gate load of x, so little of the pad swing is lost} -180 -20 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 lab=x}
C {devices/res.sym} -200 160 0 0 {name=R1 value="\{40k*rfactor\}" m=1}
T {40 kOhm: 2 ns with C1, far below 8 GHz; the bias is already at the trip point before the clock starts} -180 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -200 130 0 0 {name=l3 lab=x}
C {devices/lab_pin.sym} -200 190 0 0 {name=l4 lab=n1}
C {symbols/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=4 extra=""}
T {4 fins: gain on a 250 mV swing with R1 across it} 40 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l8 lab=vdd}
C {symbols/nfet.sym} 0 120 0 0 {name=N2 model=nmos_rvt nfin=4 extra=""}
T {4 fins: same as N1, trip near mid-rail} 40 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 120 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 20 90 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 20 120 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l12 lab=vss}
C {symbols/pfet.sym} 200 0 0 0 {name=N3 model=pmos_rvt nfin=2 extra=""}
T {2 fins: same P to N ratio as the first stage, so its trip tracks} 240 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 0 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l14 lab=n2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l16 lab=vdd}
C {symbols/nfet.sym} 200 120 0 0 {name=N4 model=nmos_rvt nfin=2 extra=""}
T {2 fins: light load on n1} 240 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 120 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 220 90 0 0 {name=l18 lab=n2}
C {devices/lab_pin.sym} 220 120 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 150 0 0 {name=l20 lab=vss}
C {symbols/pfet.sym} 400 0 0 0 {name=N5 model=pmos_rvt nfin=2 extra=""}
T {2 fins: full swing by here} 440 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l22 lab=n3}
C {devices/lab_pin.sym} 420 0 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l24 lab=vdd}
C {symbols/nfet.sym} 400 120 0 0 {name=N6 model=nmos_rvt nfin=2 extra=""}
T {2 fins: matches N5} 440 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 120 0 0 {name=l25 lab=n2}
C {devices/lab_pin.sym} 420 90 0 0 {name=l26 lab=n3}
C {devices/lab_pin.sym} 420 120 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l28 lab=vss}
C {symbols/pfet.sym} 600 0 0 0 {name=N7 model=pmos_rvt nfin=4 extra=""}
T {4 fins: drives the 2-fin first stage of rx_delay with sharp edges} 640 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 0 0 0 {name=l29 lab=n3}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l30 lab=out}
C {devices/lab_pin.sym} 620 0 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l32 lab=vdd}
C {symbols/nfet.sym} 600 120 0 0 {name=N8 model=nmos_rvt nfin=4 extra=""}
T {4 fins: matches N7} 640 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 120 0 0 {name=l33 lab=n3}
C {devices/lab_pin.sym} 620 90 0 0 {name=l34 lab=out}
C {devices/lab_pin.sym} 620 120 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=l36 lab=vss}
T {wire load on every local net} 0 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 340 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 310 0 0 {name=l37 lab=x}
C {devices/lab_pin.sym} 0 370 0 0 {name=l38 lab=vss}
C {devices/capa.sym} 100 340 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 100 310 0 0 {name=l39 lab=n1}
C {devices/lab_pin.sym} 100 370 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 200 340 0 0 {name=C4 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 200 310 0 0 {name=l41 lab=n2}
C {devices/lab_pin.sym} 200 370 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 300 340 0 0 {name=C5 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 310 0 0 {name=l43 lab=n3}
C {devices/lab_pin.sym} 300 370 0 0 {name=l44 lab=vss}
C {devices/capa.sym} 400 340 0 0 {name=C6 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 400 310 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 400 370 0 0 {name=l46 lab=vss}
