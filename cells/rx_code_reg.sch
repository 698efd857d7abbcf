v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RX termination code register: six flops load on rising code_ld, each followed by a buffer sized to its bit} -400 -560 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -440 0 0 {name=p1 lab=code_ld}
C {devices/ipin.sym} -400 -400 0 0 {name=p2 lab=c5,c4,c3,c2,c1,c0}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=q5,q4,q3,q2,q1,q0}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
T {load clock, shared by the six bits} -400 -200 0 0 0.2 0.2 {}
C {symbols/pfet.sym} -300 -140 2 1 {name=Nclk1p model=pmos_lvt nfin=4 extra=""}
T {4/4 fins: the code_ld input} -250 -150 0 0 0.15 0.15 {}
C {symbols/nfet.sym} -300 -60 0 0 {name=Nclk1n model=nmos_lvt nfin=4 extra=""}
N -320 -140 -320 -100 {lab=}
N -320 -100 -320 -60 {lab=}
N -360 -100 -320 -100 {lab=}
C {devices/lab_pin.sym} -360 -100 0 0 {name=l13 lab=code_ld}
N -280 -110 -280 -100 {lab=}
N -280 -100 -280 -90 {lab=}
N -280 -100 -240 -100 {lab=}
C {devices/lab_pin.sym} -240 -100 2 0 {name=l17 lab=ldb}
N -280 -170 -280 -190 {lab=}
C {devices/lab_pin.sym} -280 -190 3 0 {name=l19 lab=vdd}
N -280 -140 -260 -140 {lab=}
C {devices/lab_pin.sym} -260 -140 2 0 {name=l21 lab=vdd}
N -280 -30 -280 -10 {lab=}
C {devices/lab_pin.sym} -280 -10 1 0 {name=l23 lab=vss}
N -280 -60 -260 -60 {lab=}
C {devices/lab_pin.sym} -260 -60 2 0 {name=l25 lab=vss}
C {symbols/pfet.sym} -100 -140 2 1 {name=Nclk2p model=pmos_lvt nfin=4 extra=""}
T {4/4 fins: 24 transmission-gate fins on ld and ldb} -50 -150 0 0 0.15 0.15 {}
C {symbols/nfet.sym} -100 -60 0 0 {name=Nclk2n model=nmos_lvt nfin=4 extra=""}
N -120 -140 -120 -100 {lab=}
N -120 -100 -120 -60 {lab=}
N -160 -100 -120 -100 {lab=}
C {devices/lab_pin.sym} -160 -100 0 0 {name=l32 lab=ldb}
N -80 -110 -80 -100 {lab=}
N -80 -100 -80 -90 {lab=}
N -80 -100 -40 -100 {lab=}
C {devices/lab_pin.sym} -40 -100 2 0 {name=l36 lab=ld}
N -80 -170 -80 -190 {lab=}
C {devices/lab_pin.sym} -80 -190 3 0 {name=l38 lab=vdd}
N -80 -140 -60 -140 {lab=}
C {devices/lab_pin.sym} -60 -140 2 0 {name=l40 lab=vdd}
N -80 -30 -80 -10 {lab=}
C {devices/lab_pin.sym} -80 -10 1 0 {name=l42 lab=vss}
N -80 -60 -60 -60 {lab=}
C {devices/lab_pin.sym} -60 -60 2 0 {name=l44 lab=vss}
T {master, transparent while code_ld is low} 200 -200 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 200 -100 0 0 {name=Nmin[5:0] model=nmos_lvt nfin=1 extra=""}
T {1 fin: every flop transmission gate and latch inverter is minimum} 250 -110 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 300 -100 2 1 {name=Nmip[5:0] model=pmos_lvt nfin=1 extra=""}
N 220 -130 220 -150 {lab=}
N 220 -150 270 -150 {lab=}
N 270 -150 320 -150 {lab=}
N 320 -150 320 -130 {lab=}
N 270 -150 270 -170 {lab=}
C {devices/lab_pin.sym} 270 -170 3 0 {name=l54 lab=c5,c4,c3,c2,c1,c0}
N 220 -70 220 -50 {lab=}
N 220 -50 270 -50 {lab=}
N 270 -50 320 -50 {lab=}
N 320 -50 320 -70 {lab=}
N 270 -50 270 -30 {lab=}
C {devices/lab_pin.sym} 270 -30 1 0 {name=l60 lab=m1[5:0]}
N 160 -100 180 -100 {lab=}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l62 lab=ldb}
N 260 -100 280 -100 {lab=}
C {devices/lab_pin.sym} 260 -100 0 0 {name=l64 lab=ld}
N 220 -100 240 -100 {lab=}
C {devices/lab_pin.sym} 240 -100 2 0 {name=l66 lab=vss}
N 320 -100 340 -100 {lab=}
C {devices/lab_pin.sym} 340 -100 2 0 {name=l68 lab=vdd}
C {symbols/pfet.sym} 500 -140 2 1 {name=Nmfp[5:0] model=pmos_lvt nfin=1 extra=""}
C {symbols/nfet.sym} 500 -60 0 0 {name=Nmfn[5:0] model=nmos_lvt nfin=1 extra=""}
N 480 -140 480 -100 {lab=}
N 480 -100 480 -60 {lab=}
N 440 -100 480 -100 {lab=}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l74 lab=m1[5:0]}
N 520 -110 520 -100 {lab=}
N 520 -100 520 -90 {lab=}
N 520 -100 560 -100 {lab=}
C {devices/lab_pin.sym} 560 -100 2 0 {name=l78 lab=m2[5:0]}
N 520 -170 520 -190 {lab=}
C {devices/lab_pin.sym} 520 -190 3 0 {name=l80 lab=vdd}
N 520 -140 540 -140 {lab=}
C {devices/lab_pin.sym} 540 -140 2 0 {name=l82 lab=vdd}
N 520 -30 520 -10 {lab=}
C {devices/lab_pin.sym} 520 -10 1 0 {name=l84 lab=vss}
N 520 -60 540 -60 {lab=}
C {devices/lab_pin.sym} 540 -60 2 0 {name=l86 lab=vss}
C {symbols/pfet.sym} 700 -140 2 1 {name=Nmkp[5:0] model=pmos_lvt nfin=1 extra=""}
C {symbols/nfet.sym} 700 -60 0 0 {name=Nmkn[5:0] model=nmos_lvt nfin=1 extra=""}
N 680 -140 680 -100 {lab=}
N 680 -100 680 -60 {lab=}
N 640 -100 680 -100 {lab=}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l92 lab=m2[5:0]}
N 720 -110 720 -100 {lab=}
N 720 -100 720 -90 {lab=}
N 720 -100 760 -100 {lab=}
C {devices/lab_pin.sym} 760 -100 2 0 {name=l96 lab=mk[5:0]}
N 720 -170 720 -190 {lab=}
C {devices/lab_pin.sym} 720 -190 3 0 {name=l98 lab=vdd}
N 720 -140 740 -140 {lab=}
C {devices/lab_pin.sym} 740 -140 2 0 {name=l100 lab=vdd}
N 720 -30 720 -10 {lab=}
C {devices/lab_pin.sym} 720 -10 1 0 {name=l102 lab=vss}
N 720 -60 740 -60 {lab=}
C {devices/lab_pin.sym} 740 -60 2 0 {name=l104 lab=vss}
C {symbols/nfet.sym} 900 -100 0 0 {name=Nmhn[5:0] model=nmos_lvt nfin=1 extra=""}
C {symbols/pfet.sym} 1000 -100 2 1 {name=Nmhp[5:0] model=pmos_lvt nfin=1 extra=""}
N 920 -130 920 -150 {lab=}
N 920 -150 970 -150 {lab=}
N 970 -150 1020 -150 {lab=}
N 1020 -150 1020 -130 {lab=}
N 970 -150 970 -170 {lab=}
C {devices/lab_pin.sym} 970 -170 3 0 {name=l112 lab=mk[5:0]}
N 920 -70 920 -50 {lab=}
N 920 -50 970 -50 {lab=}
N 970 -50 1020 -50 {lab=}
N 1020 -50 1020 -70 {lab=}
N 970 -50 970 -30 {lab=}
C {devices/lab_pin.sym} 970 -30 1 0 {name=l118 lab=m1[5:0]}
N 860 -100 880 -100 {lab=}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l120 lab=ld}
N 960 -100 980 -100 {lab=}
C {devices/lab_pin.sym} 960 -100 0 0 {name=l122 lab=ldb}
N 920 -100 940 -100 {lab=}
C {devices/lab_pin.sym} 940 -100 2 0 {name=l124 lab=vss}
N 1020 -100 1040 -100 {lab=}
C {devices/lab_pin.sym} 1040 -100 2 0 {name=l126 lab=vdd}
T {slave, transparent while code_ld is high} 200 160 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 200 260 0 0 {name=Nsin[5:0] model=nmos_lvt nfin=1 extra=""}
C {symbols/pfet.sym} 300 260 2 1 {name=Nsip[5:0] model=pmos_lvt nfin=1 extra=""}
N 220 230 220 210 {lab=}
N 220 210 270 210 {lab=}
N 270 210 320 210 {lab=}
N 320 210 320 230 {lab=}
N 270 210 270 190 {lab=}
C {devices/lab_pin.sym} 270 190 3 0 {name=l135 lab=m2[5:0]}
N 220 290 220 310 {lab=}
N 220 310 270 310 {lab=}
N 270 310 320 310 {lab=}
N 320 310 320 290 {lab=}
N 270 310 270 330 {lab=}
C {devices/lab_pin.sym} 270 330 1 0 {name=l141 lab=s1[5:0]}
N 160 260 180 260 {lab=}
C {devices/lab_pin.sym} 160 260 0 0 {name=l143 lab=ld}
N 260 260 280 260 {lab=}
C {devices/lab_pin.sym} 260 260 0 0 {name=l145 lab=ldb}
N 220 260 240 260 {lab=}
C {devices/lab_pin.sym} 240 260 2 0 {name=l147 lab=vss}
N 320 260 340 260 {lab=}
C {devices/lab_pin.sym} 340 260 2 0 {name=l149 lab=vdd}
C {symbols/pfet.sym} 500 220 2 1 {name=Nsfp[5:0] model=pmos_lvt nfin=2 extra=""}
T {2/2 fins: into up to 12 fins of bit buffer} 550 210 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 500 300 0 0 {name=Nsfn[5:0] model=nmos_lvt nfin=2 extra=""}
N 480 220 480 260 {lab=}
N 480 260 480 300 {lab=}
N 440 260 480 260 {lab=}
C {devices/lab_pin.sym} 440 260 0 0 {name=l156 lab=s1[5:0]}
N 520 250 520 260 {lab=}
N 520 260 520 270 {lab=}
N 520 260 560 260 {lab=}
C {devices/lab_pin.sym} 560 260 2 0 {name=l160 lab=s2[5:0]}
N 520 190 520 170 {lab=}
C {devices/lab_pin.sym} 520 170 3 0 {name=l162 lab=vdd}
N 520 220 540 220 {lab=}
C {devices/lab_pin.sym} 540 220 2 0 {name=l164 lab=vdd}
N 520 330 520 350 {lab=}
C {devices/lab_pin.sym} 520 350 1 0 {name=l166 lab=vss}
N 520 300 540 300 {lab=}
C {devices/lab_pin.sym} 540 300 2 0 {name=l168 lab=vss}
C {symbols/pfet.sym} 700 220 2 1 {name=Nskp[5:0] model=pmos_lvt nfin=1 extra=""}
C {symbols/nfet.sym} 700 300 0 0 {name=Nskn[5:0] model=nmos_lvt nfin=1 extra=""}
N 680 220 680 260 {lab=}
N 680 260 680 300 {lab=}
N 640 260 680 260 {lab=}
C {devices/lab_pin.sym} 640 260 0 0 {name=l174 lab=s2[5:0]}
N 720 250 720 260 {lab=}
N 720 260 720 270 {lab=}
N 720 260 760 260 {lab=}
C {devices/lab_pin.sym} 760 260 2 0 {name=l178 lab=sk[5:0]}
N 720 190 720 170 {lab=}
C {devices/lab_pin.sym} 720 170 3 0 {name=l180 lab=vdd}
N 720 220 740 220 {lab=}
C {devices/lab_pin.sym} 740 220 2 0 {name=l182 lab=vdd}
N 720 330 720 350 {lab=}
C {devices/lab_pin.sym} 720 350 1 0 {name=l184 lab=vss}
N 720 300 740 300 {lab=}
C {devices/lab_pin.sym} 740 300 2 0 {name=l186 lab=vss}
C {symbols/nfet.sym} 900 260 0 0 {name=Nshn[5:0] model=nmos_lvt nfin=1 extra=""}
C {symbols/pfet.sym} 1000 260 2 1 {name=Nshp[5:0] model=pmos_lvt nfin=1 extra=""}
N 920 230 920 210 {lab=}
N 920 210 970 210 {lab=}
N 970 210 1020 210 {lab=}
N 1020 210 1020 230 {lab=}
N 970 210 970 190 {lab=}
C {devices/lab_pin.sym} 970 190 3 0 {name=l194 lab=sk[5:0]}
N 920 290 920 310 {lab=}
N 920 310 970 310 {lab=}
N 970 310 1020 310 {lab=}
N 1020 310 1020 290 {lab=}
N 970 310 970 330 {lab=}
C {devices/lab_pin.sym} 970 330 1 0 {name=l200 lab=s1[5:0]}
N 860 260 880 260 {lab=}
C {devices/lab_pin.sym} 860 260 0 0 {name=l202 lab=ldb}
N 960 260 980 260 {lab=}
C {devices/lab_pin.sym} 960 260 0 0 {name=l204 lab=ld}
N 920 260 940 260 {lab=}
C {devices/lab_pin.sym} 940 260 2 0 {name=l206 lab=vss}
N 1020 260 1040 260 {lab=}
C {devices/lab_pin.sym} 1040 260 2 0 {name=l208 lab=vdd}
T {bit buffers} -400 440 0 0 0.2 0.2 {}
T {q rises 7 to 15 ps later than it falls. rx_term's gate drivers are trimmed against these buffers, which the driver's register} -400 470 0 0 0.15 0.15 {}
T {used too until its own pre-drivers were resized for doubled wires. Resize them only together with rx_term.} -400 490 0 0 0.15 0.15 {}
C {symbols/pfet.sym} -300 560 2 1 {name=Nb5ap model=pmos_lvt nfin=8 extra=""}
T {8/5 fins: fanout 3 from s2, weak NMOS delays the rise of q5} -250 550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} -300 640 0 0 {name=Nb5an model=nmos_lvt nfin=5 extra=""}
N -320 560 -320 600 {lab=}
N -320 600 -320 640 {lab=}
N -360 600 -320 600 {lab=}
C {devices/lab_pin.sym} -360 600 0 0 {name=l218 lab=s2[5]}
N -280 590 -280 600 {lab=}
N -280 600 -280 610 {lab=}
N -280 600 -240 600 {lab=}
C {devices/lab_pin.sym} -240 600 2 0 {name=l222 lab=b5}
N -280 530 -280 510 {lab=}
C {devices/lab_pin.sym} -280 510 3 0 {name=l224 lab=vdd}
N -280 560 -260 560 {lab=}
C {devices/lab_pin.sym} -260 560 2 0 {name=l226 lab=vdd}
N -280 670 -280 690 {lab=}
C {devices/lab_pin.sym} -280 690 1 0 {name=l228 lab=vss}
N -280 640 -260 640 {lab=}
C {devices/lab_pin.sym} -260 640 2 0 {name=l230 lab=vss}
C {symbols/pfet.sym} -100 560 2 1 {name=Nb5bp model=pmos_lvt nfin=8 extra=""}
T {8/24 fins: 51 termination gate fins on either side, weak PMOS delays the rise} -50 550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} -100 640 0 0 {name=Nb5bn model=nmos_lvt nfin=24 extra=""}
N -120 560 -120 600 {lab=}
N -120 600 -120 640 {lab=}
N -160 600 -120 600 {lab=}
C {devices/lab_pin.sym} -160 600 0 0 {name=l237 lab=b5}
N -80 590 -80 600 {lab=}
N -80 600 -80 610 {lab=}
N -80 600 -40 600 {lab=}
C {devices/lab_pin.sym} -40 600 2 0 {name=l241 lab=q5}
N -80 530 -80 510 {lab=}
C {devices/lab_pin.sym} -80 510 3 0 {name=l243 lab=vdd}
N -80 560 -60 560 {lab=}
C {devices/lab_pin.sym} -60 560 2 0 {name=l245 lab=vdd}
N -80 670 -80 690 {lab=}
C {devices/lab_pin.sym} -80 690 1 0 {name=l247 lab=vss}
N -80 640 -60 640 {lab=}
C {devices/lab_pin.sym} -60 640 2 0 {name=l249 lab=vss}
C {devices/capa.sym} -200 1000 0 0 {name=Cb5 value="\{cwire\}" m=1}
N -200 970 -200 950 {lab=}
C {devices/lab_pin.sym} -200 950 3 0 {name=l252 lab=b5}
N -200 1030 -200 1050 {lab=}
C {devices/lab_pin.sym} -200 1050 1 0 {name=l254 lab=vss}
C {symbols/pfet.sym} 150 560 2 1 {name=Nb4ap model=pmos_lvt nfin=3 extra=""}
T {3/2 fins: weak NMOS delays the rise of q4} 200 550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 150 640 0 0 {name=Nb4an model=nmos_lvt nfin=2 extra=""}
N 130 560 130 600 {lab=}
N 130 600 130 640 {lab=}
N 90 600 130 600 {lab=}
C {devices/lab_pin.sym} 90 600 0 0 {name=l261 lab=s2[4]}
N 170 590 170 600 {lab=}
N 170 600 170 610 {lab=}
N 170 600 210 600 {lab=}
C {devices/lab_pin.sym} 210 600 2 0 {name=l265 lab=b4}
N 170 530 170 510 {lab=}
C {devices/lab_pin.sym} 170 510 3 0 {name=l267 lab=vdd}
N 170 560 190 560 {lab=}
C {devices/lab_pin.sym} 190 560 2 0 {name=l269 lab=vdd}
N 170 670 170 690 {lab=}
C {devices/lab_pin.sym} 170 690 1 0 {name=l271 lab=vss}
N 170 640 190 640 {lab=}
C {devices/lab_pin.sym} 190 640 2 0 {name=l273 lab=vss}
C {symbols/pfet.sym} 350 560 2 1 {name=Nb4bp model=pmos_lvt nfin=3 extra=""}
T {3/12 fins: 24 and 26 gate fins, weak PMOS delays the rise of q4} 400 550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 350 640 0 0 {name=Nb4bn model=nmos_lvt nfin=12 extra=""}
N 330 560 330 600 {lab=}
N 330 600 330 640 {lab=}
N 290 600 330 600 {lab=}
C {devices/lab_pin.sym} 290 600 0 0 {name=l280 lab=b4}
N 370 590 370 600 {lab=}
N 370 600 370 610 {lab=}
N 370 600 410 600 {lab=}
C {devices/lab_pin.sym} 410 600 2 0 {name=l284 lab=q4}
N 370 530 370 510 {lab=}
C {devices/lab_pin.sym} 370 510 3 0 {name=l286 lab=vdd}
N 370 560 390 560 {lab=}
C {devices/lab_pin.sym} 390 560 2 0 {name=l288 lab=vdd}
N 370 670 370 690 {lab=}
C {devices/lab_pin.sym} 370 690 1 0 {name=l290 lab=vss}
N 370 640 390 640 {lab=}
C {devices/lab_pin.sym} 390 640 2 0 {name=l292 lab=vss}
C {devices/capa.sym} 250 1000 0 0 {name=Cb4 value="\{cwire\}" m=1}
N 250 970 250 950 {lab=}
C {devices/lab_pin.sym} 250 950 3 0 {name=l295 lab=b4}
N 250 1030 250 1050 {lab=}
C {devices/lab_pin.sym} 250 1050 1 0 {name=l297 lab=vss}
C {symbols/pfet.sym} 600 560 2 1 {name=Nb3ap model=pmos_lvt nfin=2 extra=""}
T {2/1 fins: 1-fin NMOS delays the rise of q3} 650 550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 600 640 0 0 {name=Nb3an model=nmos_lvt nfin=1 extra=""}
N 580 560 580 600 {lab=}
N 580 600 580 640 {lab=}
N 540 600 580 600 {lab=}
C {devices/lab_pin.sym} 540 600 0 0 {name=l304 lab=s2[3]}
N 620 590 620 600 {lab=}
N 620 600 620 610 {lab=}
N 620 600 660 600 {lab=}
C {devices/lab_pin.sym} 660 600 2 0 {name=l308 lab=b3}
N 620 530 620 510 {lab=}
C {devices/lab_pin.sym} 620 510 3 0 {name=l310 lab=vdd}
N 620 560 640 560 {lab=}
C {devices/lab_pin.sym} 640 560 2 0 {name=l312 lab=vdd}
N 620 670 620 690 {lab=}
C {devices/lab_pin.sym} 620 690 1 0 {name=l314 lab=vss}
N 620 640 640 640 {lab=}
C {devices/lab_pin.sym} 640 640 2 0 {name=l316 lab=vss}
C {symbols/pfet.sym} 800 560 2 1 {name=Nb3bp model=pmos_lvt nfin=2 extra=""}
T {2/4 fins: 13 and 14 gate fins} 850 550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 800 640 0 0 {name=Nb3bn model=nmos_lvt nfin=4 extra=""}
N 780 560 780 600 {lab=}
N 780 600 780 640 {lab=}
N 740 600 780 600 {lab=}
C {devices/lab_pin.sym} 740 600 0 0 {name=l323 lab=b3}
N 820 590 820 600 {lab=}
N 820 600 820 610 {lab=}
N 820 600 860 600 {lab=}
C {devices/lab_pin.sym} 860 600 2 0 {name=l327 lab=q3}
N 820 530 820 510 {lab=}
C {devices/lab_pin.sym} 820 510 3 0 {name=l329 lab=vdd}
N 820 560 840 560 {lab=}
C {devices/lab_pin.sym} 840 560 2 0 {name=l331 lab=vdd}
N 820 670 820 690 {lab=}
C {devices/lab_pin.sym} 820 690 1 0 {name=l333 lab=vss}
N 820 640 840 640 {lab=}
C {devices/lab_pin.sym} 840 640 2 0 {name=l335 lab=vss}
C {symbols/pfet.sym} 900 800 2 1 {name=Ne3p model=pmos_lvt nfin=2 extra=""}
T {2/2 fins: dummy gate, holds q3 back to the other bits} 950 790 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 900 880 0 0 {name=Ne3n model=nmos_lvt nfin=2 extra=""}
N 880 800 880 840 {lab=}
N 880 840 880 880 {lab=}
N 840 840 880 840 {lab=}
C {devices/lab_pin.sym} 840 840 0 0 {name=l342 lab=q3}
N 920 770 920 750 {lab=}
C {devices/lab_pin.sym} 920 750 3 0 {name=l344 lab=vdd}
N 920 830 940 830 {lab=}
C {devices/lab_pin.sym} 940 830 2 0 {name=l346 lab=vdd}
N 920 800 960 800 {lab=}
C {devices/lab_pin.sym} 960 800 2 0 {name=l348 lab=vdd}
N 920 910 920 930 {lab=}
C {devices/lab_pin.sym} 920 930 1 0 {name=l350 lab=vss}
N 920 850 940 850 {lab=}
C {devices/lab_pin.sym} 940 850 2 0 {name=l352 lab=vss}
N 920 880 960 880 {lab=}
C {devices/lab_pin.sym} 960 880 2 0 {name=l354 lab=vss}
C {devices/capa.sym} 700 1000 0 0 {name=Cb3 value="\{cwire\}" m=1}
N 700 970 700 950 {lab=}
C {devices/lab_pin.sym} 700 950 3 0 {name=l357 lab=b3}
N 700 1030 700 1050 {lab=}
C {devices/lab_pin.sym} 700 1050 1 0 {name=l359 lab=vss}
C {symbols/pfet.sym} 1050 560 2 1 {name=Nb2ap model=pmos_lvt nfin=2 extra=""}
T {2/1 fins: 1-fin NMOS delays the rise of q2} 1100 550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1050 640 0 0 {name=Nb2an model=nmos_lvt nfin=1 extra=""}
N 1030 560 1030 600 {lab=}
N 1030 600 1030 640 {lab=}
N 990 600 1030 600 {lab=}
C {devices/lab_pin.sym} 990 600 0 0 {name=l366 lab=s2[2]}
N 1070 590 1070 600 {lab=}
N 1070 600 1070 610 {lab=}
N 1070 600 1110 600 {lab=}
C {devices/lab_pin.sym} 1110 600 2 0 {name=l370 lab=b2}
N 1070 530 1070 510 {lab=}
C {devices/lab_pin.sym} 1070 510 3 0 {name=l372 lab=vdd}
N 1070 560 1090 560 {lab=}
C {devices/lab_pin.sym} 1090 560 2 0 {name=l374 lab=vdd}
N 1070 670 1070 690 {lab=}
C {devices/lab_pin.sym} 1070 690 1 0 {name=l376 lab=vss}
N 1070 640 1090 640 {lab=}
C {devices/lab_pin.sym} 1090 640 2 0 {name=l378 lab=vss}
C {symbols/pfet.sym} 1250 560 2 1 {name=Nb2bp model=pmos_lvt nfin=1 extra=""}
T {1/2 fins: 7 and 6 gate fins} 1300 550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1250 640 0 0 {name=Nb2bn model=nmos_lvt nfin=2 extra=""}
N 1230 560 1230 600 {lab=}
N 1230 600 1230 640 {lab=}
N 1190 600 1230 600 {lab=}
C {devices/lab_pin.sym} 1190 600 0 0 {name=l385 lab=b2}
N 1270 590 1270 600 {lab=}
N 1270 600 1270 610 {lab=}
N 1270 600 1310 600 {lab=}
C {devices/lab_pin.sym} 1310 600 2 0 {name=l389 lab=q2}
N 1270 530 1270 510 {lab=}
C {devices/lab_pin.sym} 1270 510 3 0 {name=l391 lab=vdd}
N 1270 560 1290 560 {lab=}
C {devices/lab_pin.sym} 1290 560 2 0 {name=l393 lab=vdd}
N 1270 670 1270 690 {lab=}
C {devices/lab_pin.sym} 1270 690 1 0 {name=l395 lab=vss}
N 1270 640 1290 640 {lab=}
C {devices/lab_pin.sym} 1290 640 2 0 {name=l397 lab=vss}
C {symbols/pfet.sym} 1350 800 2 1 {name=Ne2p model=pmos_lvt nfin=1 extra=""}
T {1/1 fins: dummy gate, holds q2 back to the other bits} 1400 790 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1350 880 0 0 {name=Ne2n model=nmos_lvt nfin=1 extra=""}
N 1330 800 1330 840 {lab=}
N 1330 840 1330 880 {lab=}
N 1290 840 1330 840 {lab=}
C {devices/lab_pin.sym} 1290 840 0 0 {name=l404 lab=q2}
N 1370 770 1370 750 {lab=}
C {devices/lab_pin.sym} 1370 750 3 0 {name=l406 lab=vdd}
N 1370 830 1390 830 {lab=}
C {devices/lab_pin.sym} 1390 830 2 0 {name=l408 lab=vdd}
N 1370 800 1410 800 {lab=}
C {devices/lab_pin.sym} 1410 800 2 0 {name=l410 lab=vdd}
N 1370 910 1370 930 {lab=}
C {devices/lab_pin.sym} 1370 930 1 0 {name=l412 lab=vss}
N 1370 850 1390 850 {lab=}
C {devices/lab_pin.sym} 1390 850 2 0 {name=l414 lab=vss}
N 1370 880 1410 880 {lab=}
C {devices/lab_pin.sym} 1410 880 2 0 {name=l416 lab=vss}
C {devices/capa.sym} 1150 1000 0 0 {name=Cb2 value="\{cwire\}" m=1}
N 1150 970 1150 950 {lab=}
C {devices/lab_pin.sym} 1150 950 3 0 {name=l419 lab=b2}
N 1150 1030 1150 1050 {lab=}
C {devices/lab_pin.sym} 1150 1050 1 0 {name=l421 lab=vss}
C {symbols/pfet.sym} 1500 560 2 1 {name=Nb1ap model=pmos_lvt nfin=2 extra=""}
T {2/1 fins: 1-fin NMOS delays the rise of q1} 1550 550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1500 640 0 0 {name=Nb1an model=nmos_lvt nfin=1 extra=""}
N 1480 560 1480 600 {lab=}
N 1480 600 1480 640 {lab=}
N 1440 600 1480 600 {lab=}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l428 lab=s2[1]}
N 1520 590 1520 600 {lab=}
N 1520 600 1520 610 {lab=}
N 1520 600 1560 600 {lab=}
C {devices/lab_pin.sym} 1560 600 2 0 {name=l432 lab=b1}
N 1520 530 1520 510 {lab=}
C {devices/lab_pin.sym} 1520 510 3 0 {name=l434 lab=vdd}
N 1520 560 1540 560 {lab=}
C {devices/lab_pin.sym} 1540 560 2 0 {name=l436 lab=vdd}
N 1520 670 1520 690 {lab=}
C {devices/lab_pin.sym} 1520 690 1 0 {name=l438 lab=vss}
N 1520 640 1540 640 {lab=}
C {devices/lab_pin.sym} 1540 640 2 0 {name=l440 lab=vss}
C {symbols/pfet.sym} 1700 560 2 1 {name=Nb1bp model=pmos_lvt nfin=1 extra=""}
T {1/3 fins: 5 and 4 gate fins} 1750 550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1700 640 0 0 {name=Nb1bn model=nmos_lvt nfin=3 extra=""}
N 1680 560 1680 600 {lab=}
N 1680 600 1680 640 {lab=}
N 1640 600 1680 600 {lab=}
C {devices/lab_pin.sym} 1640 600 0 0 {name=l447 lab=b1}
N 1720 590 1720 600 {lab=}
N 1720 600 1720 610 {lab=}
N 1720 600 1760 600 {lab=}
C {devices/lab_pin.sym} 1760 600 2 0 {name=l451 lab=q1}
N 1720 530 1720 510 {lab=}
C {devices/lab_pin.sym} 1720 510 3 0 {name=l453 lab=vdd}
N 1720 560 1740 560 {lab=}
C {devices/lab_pin.sym} 1740 560 2 0 {name=l455 lab=vdd}
N 1720 670 1720 690 {lab=}
C {devices/lab_pin.sym} 1720 690 1 0 {name=l457 lab=vss}
N 1720 640 1740 640 {lab=}
C {devices/lab_pin.sym} 1740 640 2 0 {name=l459 lab=vss}
C {symbols/pfet.sym} 1800 800 2 1 {name=Ne1p model=pmos_lvt nfin=2 extra=""}
T {2/2 fins: dummy gate, holds q1 back to the other bits} 1850 790 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1800 880 0 0 {name=Ne1n model=nmos_lvt nfin=2 extra=""}
N 1780 800 1780 840 {lab=}
N 1780 840 1780 880 {lab=}
N 1740 840 1780 840 {lab=}
C {devices/lab_pin.sym} 1740 840 0 0 {name=l466 lab=q1}
N 1820 770 1820 750 {lab=}
C {devices/lab_pin.sym} 1820 750 3 0 {name=l468 lab=vdd}
N 1820 830 1840 830 {lab=}
C {devices/lab_pin.sym} 1840 830 2 0 {name=l470 lab=vdd}
N 1820 800 1860 800 {lab=}
C {devices/lab_pin.sym} 1860 800 2 0 {name=l472 lab=vdd}
N 1820 910 1820 930 {lab=}
C {devices/lab_pin.sym} 1820 930 1 0 {name=l474 lab=vss}
N 1820 850 1840 850 {lab=}
C {devices/lab_pin.sym} 1840 850 2 0 {name=l476 lab=vss}
N 1820 880 1860 880 {lab=}
C {devices/lab_pin.sym} 1860 880 2 0 {name=l478 lab=vss}
C {devices/capa.sym} 1600 1000 0 0 {name=Cb1 value="\{cwire\}" m=1}
N 1600 970 1600 950 {lab=}
C {devices/lab_pin.sym} 1600 950 3 0 {name=l481 lab=b1}
N 1600 1030 1600 1050 {lab=}
C {devices/lab_pin.sym} 1600 1050 1 0 {name=l483 lab=vss}
C {symbols/pfet.sym} 1950 560 2 1 {name=Nb0ap model=pmos_lvt nfin=4 extra=""}
T {4/1 fins: strong PMOS, so q0 falls with the other bits} 2000 550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1950 640 0 0 {name=Nb0an model=nmos_lvt nfin=1 extra=""}
N 1930 560 1930 600 {lab=}
N 1930 600 1930 640 {lab=}
N 1890 600 1930 600 {lab=}
C {devices/lab_pin.sym} 1890 600 0 0 {name=l490 lab=s2[0]}
N 1970 590 1970 600 {lab=}
N 1970 600 1970 610 {lab=}
N 1970 600 2010 600 {lab=}
C {devices/lab_pin.sym} 2010 600 2 0 {name=l494 lab=b0}
N 1970 530 1970 510 {lab=}
C {devices/lab_pin.sym} 1970 510 3 0 {name=l496 lab=vdd}
N 1970 560 1990 560 {lab=}
C {devices/lab_pin.sym} 1990 560 2 0 {name=l498 lab=vdd}
N 1970 670 1970 690 {lab=}
C {devices/lab_pin.sym} 1970 690 1 0 {name=l500 lab=vss}
N 1970 640 1990 640 {lab=}
C {devices/lab_pin.sym} 1990 640 2 0 {name=l502 lab=vss}
C {symbols/pfet.sym} 2150 560 2 1 {name=Nb0bp model=pmos_lvt nfin=1 extra=""}
T {1/4 fins: 5 and 6 gate fins} 2200 550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2150 640 0 0 {name=Nb0bn model=nmos_lvt nfin=4 extra=""}
N 2130 560 2130 600 {lab=}
N 2130 600 2130 640 {lab=}
N 2090 600 2130 600 {lab=}
C {devices/lab_pin.sym} 2090 600 0 0 {name=l509 lab=b0}
N 2170 590 2170 600 {lab=}
N 2170 600 2170 610 {lab=}
N 2170 600 2210 600 {lab=}
C {devices/lab_pin.sym} 2210 600 2 0 {name=l513 lab=q0}
N 2170 530 2170 510 {lab=}
C {devices/lab_pin.sym} 2170 510 3 0 {name=l515 lab=vdd}
N 2170 560 2190 560 {lab=}
C {devices/lab_pin.sym} 2190 560 2 0 {name=l517 lab=vdd}
N 2170 670 2170 690 {lab=}
C {devices/lab_pin.sym} 2170 690 1 0 {name=l519 lab=vss}
N 2170 640 2190 640 {lab=}
C {devices/lab_pin.sym} 2190 640 2 0 {name=l521 lab=vss}
C {devices/capa.sym} 2050 1000 0 0 {name=Cb0 value="\{cwire\}" m=1}
N 2050 970 2050 950 {lab=}
C {devices/lab_pin.sym} 2050 950 3 0 {name=l524 lab=b0}
N 2050 1030 2050 1050 {lab=}
C {devices/lab_pin.sym} 2050 1050 1 0 {name=l526 lab=vss}
T {wire load} 1200 -200 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -100 0 0 {name=Cw0 value="\{cwire\}" m=1}
N 1200 -130 1200 -150 {lab=}
C {devices/lab_pin.sym} 1200 -150 3 0 {name=l530 lab=ldb}
N 1200 -70 1200 -50 {lab=}
C {devices/lab_pin.sym} 1200 -50 1 0 {name=l532 lab=vss}
C {devices/capa.sym} 1280 -100 0 0 {name=Cw1 value="\{cwire\}" m=1}
N 1280 -130 1280 -150 {lab=}
C {devices/lab_pin.sym} 1280 -150 3 0 {name=l535 lab=ld}
N 1280 -70 1280 -50 {lab=}
C {devices/lab_pin.sym} 1280 -50 1 0 {name=l537 lab=vss}
C {devices/capa.sym} 1360 -100 0 0 {name=Cw2[5:0] value="\{cwire\}" m=1}
N 1360 -130 1360 -150 {lab=}
C {devices/lab_pin.sym} 1360 -150 3 0 {name=l540 lab=m1[5:0]}
N 1360 -70 1360 -50 {lab=}
C {devices/lab_pin.sym} 1360 -50 1 0 {name=l542 lab=vss}
C {devices/capa.sym} 1440 -100 0 0 {name=Cw3[5:0] value="\{cwire\}" m=1}
N 1440 -130 1440 -150 {lab=}
C {devices/lab_pin.sym} 1440 -150 3 0 {name=l545 lab=m2[5:0]}
N 1440 -70 1440 -50 {lab=}
C {devices/lab_pin.sym} 1440 -50 1 0 {name=l547 lab=vss}
C {devices/capa.sym} 1520 -100 0 0 {name=Cw4[5:0] value="\{cwire\}" m=1}
N 1520 -130 1520 -150 {lab=}
C {devices/lab_pin.sym} 1520 -150 3 0 {name=l550 lab=mk[5:0]}
N 1520 -70 1520 -50 {lab=}
C {devices/lab_pin.sym} 1520 -50 1 0 {name=l552 lab=vss}
C {devices/capa.sym} 1600 -100 0 0 {name=Cw5[5:0] value="\{cwire\}" m=1}
N 1600 -130 1600 -150 {lab=}
C {devices/lab_pin.sym} 1600 -150 3 0 {name=l555 lab=s1[5:0]}
N 1600 -70 1600 -50 {lab=}
C {devices/lab_pin.sym} 1600 -50 1 0 {name=l557 lab=vss}
C {devices/capa.sym} 1680 -100 0 0 {name=Cw6[5:0] value="\{cwire\}" m=1}
N 1680 -130 1680 -150 {lab=}
C {devices/lab_pin.sym} 1680 -150 3 0 {name=l560 lab=s2[5:0]}
N 1680 -70 1680 -50 {lab=}
C {devices/lab_pin.sym} 1680 -50 1 0 {name=l562 lab=vss}
C {devices/capa.sym} 1760 -100 0 0 {name=Cw7[5:0] value="\{cwire\}" m=1}
N 1760 -130 1760 -150 {lab=}
C {devices/lab_pin.sym} 1760 -150 3 0 {name=l565 lab=sk[5:0]}
N 1760 -70 1760 -50 {lab=}
C {devices/lab_pin.sym} 1760 -50 1 0 {name=l567 lab=vss}
