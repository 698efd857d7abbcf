v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock gate in front of one sampler: a NAND of en and ck, then the driver. The eye monitor's clock passes it with its once-a-word enable, and every other sampler clock passes an identical one with en tied high, so the monitor samples at the CK instant at equal settings.} -300 -300 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=en}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
C {symbols/pfet.sym} 0 0 0 0 {name=Nnand_p1 model=pmos_lvt nfin=4 extra=""}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=outb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=vdd}
T {4 fins: NAND of enable and clock, a fan-out of 2 to the driver} 40 -40 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 200 0 0 0 {name=Nnand_p2 model=pmos_lvt nfin=4 extra=""}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=outb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=vdd}
T {same as Nnand_p1} 240 -40 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 150 0 0 {name=Nnand_n1 model=nmos_lvt nfin=4 extra=""}
C {devices/lab_pin.sym} -20 150 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 20 120 0 0 {name=l10 lab=outb}
C {devices/lab_pin.sym} 20 150 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 180 0 0 {name=l12 lab=stack}
T {4 fins: two in series; en above, so ck switches the device at vss} 40 110 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 300 0 0 {name=Nnand_n2 model=nmos_lvt nfin=4 extra=""}
C {devices/lab_pin.sym} -20 300 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 20 270 0 0 {name=l14 lab=stack}
C {devices/lab_pin.sym} 20 300 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 330 0 0 {name=l16 lab=vss}
T {same as Nnand_n1} 40 260 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 400 0 0 0 {name=Ndrive_p model=pmos_lvt nfin=8 extra=""}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 lab=outb}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l18 lab=out}
C {devices/lab_pin.sym} 420 0 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l20 lab=vdd}
T {8 fins: one sampler clock, about 20 fins of gate} 440 -40 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 400 150 0 0 {name=Ndrive_n model=nmos_lvt nfin=8 extra=""}
C {devices/lab_pin.sym} 380 150 0 0 {name=l21 lab=outb}
C {devices/lab_pin.sym} 420 120 0 0 {name=l22 lab=out}
C {devices/lab_pin.sym} 420 150 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 180 0 0 {name=l24 lab=vss}
T {same as Ndrive_p} 440 110 0 0 0.15 0.15 {}
T {wire load on every local net} 0 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 500 0 0 {name=C1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l25 lab=outb}
C {devices/lab_pin.sym} 0 530 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 100 500 0 0 {name=C2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l27 lab=stack}
C {devices/lab_pin.sym} 100 530 0 0 {name=l28 lab=vss}
C {devices/capa.sym} 200 500 0 0 {name=C3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 200 530 0 0 {name=l30 lab=vss}
