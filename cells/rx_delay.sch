v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sixty-four CML stages with resistor loads. Each thermometer line dly[k] switches one unit capacitor onto both outputs of one stage, so one code step adds one unit: lines 0 to 63 load stages 0 to 63 once, lines 64 to 126 load stages 0 to 62 a second time. The delay of a step is set by the load resistor and the unit capacitor, which do not move with supply or temperature.} -400 -560 0 0 0.25 0.25 {}
T {The tails are held by a replica of one stage with its own amplifier: the replica drain must sit 3/7 of vdd below vdd. A swing that tracks the supply moved the delay less on a supply step than a fixed one.} -400 -500 0 0 0.25 0.25 {}
T {Keep vdd and vss first on the port line: ngspice 45 turns a node named like a parameter (vdd) into an expression on an instance line of about a hundred nodes.} -400 -440 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -340 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -300 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -260 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -180 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -140 0 0 {name=p7 lab=dly[0:126]}
T {stages 0 to 63} 0 -120 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 0 0 0 {name=Npair_p[63:0] model=nmos_slvt nfin=6 extra=""}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=p[62:60],cp60,p[58:56],cp56,p[54:52],cp52,p[50:48],cp48,p[46:44],cp44,p[42:40],cp40,p[38:36],cp36,p[34:32],cp32,p[30:28],cp28,p[26:24],cp24,p[22:20],cp20,p[18:16],cp16,p[14:12],cp12,p[10:8],cp8,p[6:4],cp4,p[2:0],inp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=outn,n[62:0]}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=t[63:0]}
T {6 fins slvt: the pair switches fully on 3/7 of vdd at 100 C; with 4 fins the offsets of one mismatch draw stopped the clock at ss at setting 127, and 8 fins loaded the line until the range at ff fell below 2 UI} 40 -40 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 150 0 0 {name=Npair_n[63:0] model=nmos_slvt nfin=6 extra=""}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=n[62:60],cn60,n[58:56],cn56,n[54:52],cn52,n[50:48],cn48,n[46:44],cn44,n[42:40],cn40,n[38:36],cn36,n[34:32],cn32,n[30:28],cn28,n[26:24],cn24,n[22:20],cn20,n[18:16],cn16,n[14:12],cn12,n[10:8],cn8,n[6:4],cn4,n[2:0],inn}
C {devices/lab_pin.sym} 20 120 0 0 {name=l6 lab=outp,p[62:0]}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 180 0 0 {name=l8 lab=t[63:0]}
T {same as Npair_p} 40 110 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 300 0 0 {name=Ntail[63:0] model=nmos_lvt nfin=3 extra=""}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 20 270 0 0 {name=l10 lab=t[63:0]}
C {devices/lab_pin.sym} 20 300 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 330 0 0 {name=l12 lab=vss}
T {3 fins lvt: stays saturated with the tail node near 0.3 V at the current of an 8k load} 40 260 0 0 0.15 0.15 {}
C {devices/res.sym} 300 0 0 0 {name=Rload_p[63:0] value="\{8k*rfactor\}" m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 300 30 0 0 {name=l14 lab=outp,p[62:0]}
T {8k: with the unit capacitor it sets the step; lower than 12k so that the fixed load of a stage costs less delay and two units still pass 8 GHz at ss} 320 -20 0 0 0.15 0.15 {}
C {devices/res.sym} 400 0 0 0 {name=Rload_n[63:0] value="\{8k*rfactor\}" m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l16 lab=outn,n[62:0]}
T {unit loads, one thermometer line each} 0 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 520 0 0 {name=Cunit0_p[63:0] value="\{0.47f*cfactor\}" m=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l17 lab=outp,p[62:0]}
C {devices/lab_pin.sym} 0 550 0 0 {name=l18 lab=u0p[63:0]}
T {0.47f: about 1/60 UI a unit at ff with the load resistor, 2% over the first cut to keep 2 UI at ff with the couplers every fourth stage; an off unit still hangs in series with the wire load of its switch node, and a larger unit leaves a smaller share of itself there} 20 500 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 640 0 0 {name=Nswitch0_p[63:0] model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} -20 640 0 0 {name=l19 lab=g[63:0]}
C {devices/lab_pin.sym} 20 610 0 0 {name=l20 lab=u0p[63:0]}
C {devices/lab_pin.sym} 20 640 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 20 670 0 0 {name=l22 lab=vss}
T {1 fin: on resistance far below the stage resistor, least off load} 40 600 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 520 0 0 {name=Cunit0_n[63:0] value="\{0.47f*cfactor\}" m=1}
C {devices/lab_pin.sym} 300 490 0 0 {name=l23 lab=outn,n[62:0]}
C {devices/lab_pin.sym} 300 550 0 0 {name=l24 lab=u0n[63:0]}
C {symbols/nfet.sym} 300 640 0 0 {name=Nswitch0_n[63:0] model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 280 640 0 0 {name=l25 lab=g[63:0]}
C {devices/lab_pin.sym} 320 610 0 0 {name=l26 lab=u0n[63:0]}
C {devices/lab_pin.sym} 320 640 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 670 0 0 {name=l28 lab=vss}
C {devices/capa.sym} 600 520 0 0 {name=Cunit1_p[62:0] value="\{0.47f*cfactor\}" m=1}
C {devices/lab_pin.sym} 600 490 0 0 {name=l29 lab=p[62:0]}
C {devices/lab_pin.sym} 600 550 0 0 {name=l30 lab=u1p[62:0]}
C {symbols/nfet.sym} 600 640 0 0 {name=Nswitch1_p[62:0] model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 580 640 0 0 {name=l31 lab=g[126:64]}
C {devices/lab_pin.sym} 620 610 0 0 {name=l32 lab=u1p[62:0]}
C {devices/lab_pin.sym} 620 640 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 620 670 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 900 520 0 0 {name=Cunit1_n[62:0] value="\{0.47f*cfactor\}" m=1}
C {devices/lab_pin.sym} 900 490 0 0 {name=l35 lab=n[62:0]}
C {devices/lab_pin.sym} 900 550 0 0 {name=l36 lab=u1n[62:0]}
C {symbols/nfet.sym} 900 640 0 0 {name=Nswitch1_n[62:0] model=nmos_rvt nfin=1 extra=""}
C {devices/lab_pin.sym} 880 640 0 0 {name=l37 lab=g[126:64]}
C {devices/lab_pin.sym} 920 610 0 0 {name=l38 lab=u1n[62:0]}
C {devices/lab_pin.sym} 920 640 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 670 0 0 {name=l40 lab=vss}
T {AC coupling ahead of every fourth stage} 1200 -120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=Ccouple_p[14:0] value="\{5f*cfactor\}" m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l41 lab=p[59],p[55],p[51],p[47],p[43],p[39],p[35],p[31],p[27],p[23],p[19],p[15],p[11],p[7],p[3]}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l42 lab=cp60,cp56,cp52,cp48,cp44,cp40,cp36,cp32,cp28,cp24,cp20,cp16,cp12,cp8,cp4}
T {5 fF: twenty times the pair gate, little swing lost} 1220 -20 0 0 0.15 0.15 {}
C {devices/res.sym} 1200 150 0 0 {name=Rcouple_p[14:0] value="\{100k*rfactor\}" m=1}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l43 lab=cp60,cp56,cp52,cp48,cp44,cp40,cp36,cp32,cp28,cp24,cp20,cp16,cp12,cp8,cp4}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l44 lab=common}
T {100 kOhm: 0.5 ns with the coupling capacitor} 1220 130 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 0 0 0 {name=Ccouple_n[14:0] value="\{5f*cfactor\}" m=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l45 lab=n[59],n[55],n[51],n[47],n[43],n[39],n[35],n[31],n[27],n[23],n[19],n[15],n[11],n[7],n[3]}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l46 lab=cn60,cn56,cn52,cn48,cn44,cn40,cn36,cn32,cn28,cn24,cn20,cn16,cn12,cn8,cn4}
C {devices/res.sym} 1400 150 0 0 {name=Rcouple_n[14:0] value="\{100k*rfactor\}" m=1}
C {devices/lab_pin.sym} 1400 120 0 0 {name=l47 lab=cn60,cn56,cn52,cn48,cn44,cn40,cn36,cn32,cn28,cn24,cn20,cn16,cn12,cn8,cn4}
C {devices/lab_pin.sym} 1400 180 0 0 {name=l48 lab=common}
C {devices/res.sym} 1600 0 0 0 {name=Rcommon_top value="\{30k*rfactor\}" m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l50 lab=common}
T {30k over 110k: 11/14 of vdd, the stage output common mode} 1620 -20 0 0 0.15 0.15 {}
C {devices/res.sym} 1600 150 0 0 {name=Rcommon_bottom value="\{110k*rfactor\}" m=1}
C {devices/lab_pin.sym} 1600 120 0 0 {name=l51 lab=common}
C {devices/lab_pin.sym} 1600 180 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 1750 80 0 0 {name=Ccommon value="\{50f*cfactor\}" m=1}
C {devices/lab_pin.sym} 1750 50 0 0 {name=l53 lab=common}
C {devices/lab_pin.sym} 1750 110 0 0 {name=l54 lab=vss}
T {50 fF: holds the common mode against the clock} 1770 60 0 0 0.15 0.15 {}
T {A long DC-coupled chain amplifies any offset or duty error at its input until its last stages stick at one level, which happened at ss with the heaviest setting. The couplers restore the swing about its mean every fourth stage: with one every eighth stage, the offsets of one mismatch draw still stopped the clock at ss at settings 96 and 127.} 1200 280 0 0 0.15 0.15 {}
T {slow switch gates} 1200 420 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 520 0 0 {name=Rgate[126:0] value="\{200k*rfactor\}" m=1}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l131 lab=dly[126:0]}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l132 lab=g[126:0]}
T {200k: slows the switch gate edge, whose kick on the last stage reaches CK through the single-ended CMOS buffer; 1k and 500k both gave larger CK period errors at ss} 1220 500 0 0 0.15 0.15 {}
T {replica bias} 0 800 0 0 0.2 0.2 {}
C {devices/res.sym} 0 900 0 0 {name=Rreplica value="\{8k*rfactor\}" m=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 0 930 0 0 {name=l56 lab=replica}
T {same as a stage load} 20 880 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 1000 0 0 {name=Nreplica model=nmos_slvt nfin=6 extra=""}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 120 970 0 0 {name=l58 lab=replica}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l60 lab=replica_tail}
T {the on half of a stage, gate at the high level} 140 960 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 1150 0 0 {name=Nreplica_tail model=nmos_lvt nfin=3 extra=""}
C {devices/lab_pin.sym} 80 1150 0 0 {name=l61 lab=vbn}
C {devices/lab_pin.sym} 120 1120 0 0 {name=l62 lab=replica_tail}
C {devices/lab_pin.sym} 120 1150 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 120 1180 0 0 {name=l64 lab=vss}
T {same as Ntail} 140 1110 0 0 0.15 0.15 {}
C {devices/res.sym} 400 900 0 0 {name=Rswing_top value="\{30k*rfactor\}" m=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 400 930 0 0 {name=l66 lab=swing_ref}
T {30k over 40k: replica drain at 4/7 of vdd} 420 880 0 0 0.15 0.15 {}
C {devices/res.sym} 400 1000 0 0 {name=Rswing_bottom value="\{40k*rfactor\}" m=1}
C {devices/lab_pin.sym} 400 970 0 0 {name=l67 lab=swing_ref}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l68 lab=vss}
C {devices/res.sym} 700 900 0 0 {name=Rbias value="\{30k*rfactor\}" m=1}
C {devices/lab_pin.sym} 700 870 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 700 930 0 0 {name=l70 lab=amp_bias}
T {about 10 uA for the amplifier tail} 720 880 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 700 1050 0 0 {name=Nbias model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 680 1050 0 0 {name=l71 lab=amp_bias}
C {devices/lab_pin.sym} 720 1020 0 0 {name=l72 lab=amp_bias}
C {devices/lab_pin.sym} 720 1050 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 720 1080 0 0 {name=l74 lab=vss}
C {symbols/nfet.sym} 700 1200 0 0 {name=Namp_tail model=nmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l75 lab=amp_bias}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l76 lab=amp_tail}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l78 lab=vss}
T {mirrors Nbias} 740 1160 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1000 1050 0 0 {name=Namp_replica model=nmos_slvt nfin=6 extra=""}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l79 lab=replica}
C {devices/lab_pin.sym} 1020 1020 0 0 {name=l80 lab=amp_mirror}
C {devices/lab_pin.sym} 1020 1050 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=l82 lab=amp_tail}
T {6 fins slvt: input pair works near 0.4 V common mode at ss, with less offset on the swing than 4 fins} 1040 1010 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1200 1050 0 0 {name=Namp_ref model=nmos_slvt nfin=6 extra=""}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l83 lab=swing_ref}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l84 lab=vbn}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l86 lab=amp_tail}
T {same as Namp_replica} 1240 1010 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1000 900 0 0 {name=Namp_mirror model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 980 900 0 0 {name=l87 lab=amp_mirror}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l88 lab=amp_mirror}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l90 lab=vdd}
T {mirror load} 1040 860 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1200 900 0 0 {name=Namp_out model=pmos_lvt nfin=2 extra=""}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l91 lab=amp_mirror}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l92 lab=vbn}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l94 lab=vdd}
T {same as Namp_mirror} 1240 860 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 950 0 0 {name=Ccomp value="\{50f*cfactor\}" m=1}
C {devices/lab_pin.sym} 1400 920 0 0 {name=l95 lab=vbn}
C {devices/lab_pin.sym} 1400 980 0 0 {name=l96 lab=vss}
T {50 fF: dominant pole of the loop on vbn, also holds vbn against the tails kicking at 8 GHz} 1420 930 0 0 0.15 0.15 {}
T {wire load on every local net} 0 1320 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1400 0 0 {name=Cwire_p[63:0] value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l97 lab=outp,p[62:0]}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 150 1400 0 0 {name=Cwire_n[63:0] value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 150 1370 0 0 {name=l99 lab=outn,n[62:0]}
C {devices/lab_pin.sym} 150 1430 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 300 1400 0 0 {name=Cwire_t[63:0] value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l101 lab=t[63:0]}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 450 1400 0 0 {name=Cwire_u0p[63:0] value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 450 1370 0 0 {name=l103 lab=u0p[63:0]}
C {devices/lab_pin.sym} 450 1430 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 600 1400 0 0 {name=Cwire_u0n[63:0] value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l105 lab=u0n[63:0]}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 750 1400 0 0 {name=Cwire_u1p[62:0] value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 750 1370 0 0 {name=l107 lab=u1p[62:0]}
C {devices/lab_pin.sym} 750 1430 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 900 1400 0 0 {name=Cwire_u1n[62:0] value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l109 lab=u1n[62:0]}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 1050 1400 0 0 {name=Cwire_cp[14:0] value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1050 1370 0 0 {name=l111 lab=cp60,cp56,cp52,cp48,cp44,cp40,cp36,cp32,cp28,cp24,cp20,cp16,cp12,cp8,cp4}
C {devices/lab_pin.sym} 1050 1430 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 1200 1400 0 0 {name=Cwire_cn[14:0] value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l113 lab=cn60,cn56,cn52,cn48,cn44,cn40,cn36,cn32,cn28,cn24,cn20,cn16,cn12,cn8,cn4}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 1350 1400 0 0 {name=Cwire_replica value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1350 1370 0 0 {name=l115 lab=replica}
C {devices/lab_pin.sym} 1350 1430 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 1500 1400 0 0 {name=Cwire_replica_tail value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1500 1370 0 0 {name=l117 lab=replica_tail}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 1650 1400 0 0 {name=Cwire_swing_ref value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1650 1370 0 0 {name=l119 lab=swing_ref}
C {devices/lab_pin.sym} 1650 1430 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 1800 1400 0 0 {name=Cwire_amp_bias value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l121 lab=amp_bias}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 1950 1400 0 0 {name=Cwire_amp_tail value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1950 1370 0 0 {name=l123 lab=amp_tail}
C {devices/lab_pin.sym} 1950 1430 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 2100 1400 0 0 {name=Cwire_amp_mirror value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2100 1370 0 0 {name=l125 lab=amp_mirror}
C {devices/lab_pin.sym} 2100 1430 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 2250 1400 0 0 {name=Cwire_vbn value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2250 1370 0 0 {name=l127 lab=vbn}
C {devices/lab_pin.sym} 2250 1430 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 2400 1400 0 0 {name=Cwire_common value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2400 1370 0 0 {name=l129 lab=common}
C {devices/lab_pin.sym} 2400 1430 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 2550 1400 0 0 {name=Cwire_g[126:0] value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 2550 1370 0 0 {name=l133 lab=g[126:0]}
C {devices/lab_pin.sym} 2550 1430 0 0 {name=l134 lab=vss}
