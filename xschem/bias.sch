v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=IB_PRE}
C {iopin.sym} -400 -640 0 0 {name=p5 lab=IB_MUL}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=IB_LPF}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=IB_REF}
C {opin.sym} -400 -520 0 0 {name=p8 lab=VCMI}
C {opin.sym} -400 -480 0 0 {name=p9 lab=VDA}
C {opin.sym} -400 -440 0 0 {name=p10 lab=REFCM}
C {opin.sym} -400 -400 0 0 {name=p11 lab=VMID}
T {input mirror} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=0.5e-6 l=77.55e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=NX}
T {40k rppd, so IR holds 0.40 V with a V/R IBIAS of the same film and MN1 stays saturated hot} 30 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=NX}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=NS1}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=VSS}
T {cascode, same size as MN1} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l7 lab=NS1}
C {lab_pin.sym} -20 150 0 0 {name=l8 lab=NX}
C {lab_pin.sym} 20 180 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l10 lab=VSS}
T {W/L 10, Vov 0.14 V at 10 uA, long L for output resistance} 60 140 0 0 0.2 0.2 {}
C {capa.sym} -120 150 0 0 {name=C1 value=20f m=1}
C {lab_pin.sym} -120 120 0 0 {name=l11 lab=NX}
C {lab_pin.sym} -120 180 0 0 {name=l12 lab=VSS}
T {estimated wire load, gate line to every mirror} -330 190 0 0 0.2 0.2 {}
T {block bias sinks, 10 uA each} 300 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN4 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=IB_PRE}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=NS2}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
T {cascode} 360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MN3 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l17 lab=NS2}
C {lab_pin.sym} 280 150 0 0 {name=l18 lab=NX}
C {lab_pin.sym} 320 180 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l20 lab=VSS}
T {1:1 with MN1} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 0 0 0 {name=MN6 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -30 0 1 {name=l21 lab=IB_MUL}
C {lab_pin.sym} 530 0 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 570 30 0 1 {name=l23 lab=NS3}
C {lab_pin.sym} 570 0 0 1 {name=l24 lab=VSS}
T {cascode} 610 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 150 0 0 {name=MN5 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 120 0 1 {name=l25 lab=NS3}
C {lab_pin.sym} 530 150 0 0 {name=l26 lab=NX}
C {lab_pin.sym} 570 180 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 570 150 0 1 {name=l28 lab=VSS}
T {1:1 with MN1} 610 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN8 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=IB_LPF}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=NS4}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=VSS}
T {cascode} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MN7 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l33 lab=NS4}
C {lab_pin.sym} 780 150 0 0 {name=l34 lab=NX}
C {lab_pin.sym} 820 180 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 150 0 1 {name=l36 lab=VSS}
T {1:1 with MN1} 860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 350 0 0 {name=MN14 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l105 lab=IB_REF}
C {lab_pin.sym} 780 350 0 0 {name=l106 lab=IBIAS}
C {lab_pin.sym} 820 380 0 1 {name=l107 lab=NS6}
C {lab_pin.sym} 820 350 0 1 {name=l108 lab=VSS}
T {cascode} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=MN13 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l109 lab=NS6}
C {lab_pin.sym} 780 500 0 0 {name=l110 lab=NX}
C {lab_pin.sym} 820 530 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l112 lab=VSS}
T {1:1 with MN1, VREFO follower} 860 490 0 0 0.2 0.2 {}
T {PMOS reference branch} 1050 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 0 0 0 {name=MN10 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 1 {name=l37 lab=PB}
C {lab_pin.sym} 1030 0 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 1070 30 0 1 {name=l39 lab=NS5}
C {lab_pin.sym} 1070 0 0 1 {name=l40 lab=VSS}
T {cascode} 1110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 150 0 0 {name=MN9 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 120 0 1 {name=l41 lab=NS5}
C {lab_pin.sym} 1030 150 0 0 {name=l42 lab=NX}
C {lab_pin.sym} 1070 180 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1070 150 0 1 {name=l44 lab=VSS}
T {1:1 with MN1} 1110 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -600 0 0 {name=MP1 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -630 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1030 -600 0 0 {name=l46 lab=PY}
C {lab_pin.sym} 1070 -570 0 1 {name=l47 lab=PS1}
C {lab_pin.sym} 1070 -600 0 1 {name=l48 lab=VDD}
T {W/L 25, Vov 0.12 V at 10 uA} 1110 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -450 0 0 {name=MP2 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -480 0 1 {name=l49 lab=PS1}
C {lab_pin.sym} 1030 -450 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 1070 -420 0 1 {name=l51 lab=PY}
C {lab_pin.sym} 1070 -450 0 1 {name=l52 lab=VDD}
T {cascode, same size as MP1} 1110 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 -300 0 0 {name=R2 w=0.5e-6 l=77.55e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -330 0 1 {name=l53 lab=PY}
C {lab_pin.sym} 1050 -270 0 1 {name=l54 lab=PB}
T {40k rppd, cascode headroom as R1} 1080 -310 0 0 0.2 0.2 {}
C {capa.sym} 930 -600 0 0 {name=C2 value=20f m=1}
C {lab_pin.sym} 930 -630 0 0 {name=l55 lab=PY}
C {lab_pin.sym} 930 -570 0 0 {name=l56 lab=VDD}
T {estimated wire load} 820 -540 0 0 0.2 0.2 {}
T {VCMI, threshold replica plus 0.50 V} 1350 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -600 0 0 {name=MP3 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -630 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1330 -600 0 0 {name=l58 lab=PY}
C {lab_pin.sym} 1370 -570 0 1 {name=l59 lab=PS2}
C {lab_pin.sym} 1370 -600 0 1 {name=l60 lab=VDD}
T {1:1 with MP1} 1410 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -450 0 0 {name=MP4 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -480 0 1 {name=l61 lab=PS2}
C {lab_pin.sym} 1330 -450 0 0 {name=l62 lab=PB}
C {lab_pin.sym} 1370 -420 0 1 {name=l63 lab=VCMI}
C {lab_pin.sym} 1370 -450 0 1 {name=l64 lab=VDD}
T {cascode} 1410 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 -300 0 0 {name=R3 w=0.5e-6 l=112.56e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -330 0 1 {name=l65 lab=VCMI}
C {lab_pin.sym} 1350 -270 0 1 {name=l66 lab=NT}
T {58k, Vov0 of M1/M2 held at 0.58 V above the replica for x_min margin} 1380 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 -150 0 0 {name=MN12 l=2u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -180 0 1 {name=l67 lab=NT}
C {lab_pin.sym} 1330 -150 0 0 {name=l68 lab=NT}
C {lab_pin.sym} 1370 -120 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1370 -150 0 1 {name=l70 lab=VSS}
T {Vtn replica, W/L 50 runs near threshold at 10 uA} 1410 -160 0 0 0.2 0.2 {}
T {VDA, 10 uA into 85k} 1650 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -600 0 0 {name=MP5 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -630 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1630 -600 0 0 {name=l72 lab=PY}
C {lab_pin.sym} 1670 -570 0 1 {name=l73 lab=PS3}
C {lab_pin.sym} 1670 -600 0 1 {name=l74 lab=VDD}
T {1:1 with MP1} 1710 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -450 0 0 {name=MP6 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -480 0 1 {name=l75 lab=PS3}
C {lab_pin.sym} 1630 -450 0 0 {name=l76 lab=PB}
C {lab_pin.sym} 1670 -420 0 1 {name=l77 lab=VDA}
C {lab_pin.sym} 1670 -450 0 1 {name=l78 lab=VDD}
T {cascode} 1710 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 -300 0 0 {name=R4 w=0.5e-6 l=165.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -330 0 1 {name=l79 lab=VDA}
C {lab_pin.sym} 1650 -270 0 1 {name=l80 lab=VSS}
T {85k, VDA = 0.85 V ground referenced} 1680 -310 0 0 0.2 0.2 {}
T {REFCM, 1.30 V less a PMOS threshold} 1950 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -600 0 0 {name=MP7 l=2u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -630 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1930 -600 0 0 {name=l82 lab=PY}
C {lab_pin.sym} 1970 -570 0 1 {name=l83 lab=PS4}
C {lab_pin.sym} 1970 -600 0 1 {name=l84 lab=VDD}
T {2:1 with MP1, 20 uA} 2010 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -450 0 0 {name=MP8 l=2u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -480 0 1 {name=l85 lab=PS4}
C {lab_pin.sym} 1930 -450 0 0 {name=l86 lab=PB}
C {lab_pin.sym} 1970 -420 0 1 {name=l87 lab=NREF}
C {lab_pin.sym} 1970 -450 0 1 {name=l88 lab=VDD}
T {cascode} 2010 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -300 0 0 {name=R5 w=0.5e-6 l=252.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -330 0 1 {name=l89 lab=NREF}
C {lab_pin.sym} 2200 -270 0 1 {name=l90 lab=VSS}
T {130k takes the other 10 uA, NREF = 1.30 V} 2230 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -300 0 0 {name=MP9 l=2u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -330 0 1 {name=l91 lab=NREF}
C {lab_pin.sym} 1930 -300 0 0 {name=l92 lab=REFCM}
C {lab_pin.sym} 1970 -270 0 1 {name=l93 lab=REFCM}
C {lab_pin.sym} 1970 -300 0 1 {name=l94 lab=NREF}
T {Vtp replica, own well; W/L 50 leaves 0.06 V overdrive} 2010 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 -100 0 0 {name=MN11 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 -130 0 1 {name=l95 lab=REFCM}
C {lab_pin.sym} 1930 -100 0 0 {name=l96 lab=NX}
C {lab_pin.sym} 1970 -70 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1970 -100 0 1 {name=l98 lab=VSS}
T {plain mirror, REFCM can sit at 0.4 V} 2010 -110 0 0 0.2 0.2 {}
T {VDD/2 divider} 2450 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2450 -450 0 0 {name=R6 w=0.5e-6 l=194.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2450 -480 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2450 -420 0 1 {name=l100 lab=VMID}
T {100k, buffered by the VREFO follower} 2480 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2450 -300 0 0 {name=R7 w=0.5e-6 l=194.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2450 -330 0 1 {name=l101 lab=VMID}
C {lab_pin.sym} 2450 -270 0 1 {name=l102 lab=VSS}
T {100k, equal to R6} 2480 -310 0 0 0.2 0.2 {}
T {level bypass} 2750 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2750 -450 0 0 {name=C3 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2750 -480 0 1 {name=l103 lab=VCMI}
C {lab_pin.sym} 2750 -420 0 1 {name=l104 lab=VSS}
T {4 pF, holds VCMI against the gate coupling of the CMFB pair} 2780 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2450 -150 0 0 {name=C4 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2450 -180 0 1 {name=l113 lab=VMID}
C {lab_pin.sym} 2450 -120 0 1 {name=l114 lab=VSS}
T {4 pF puts the 50k tap's pole at 0.8 MHz, below the follower crossover, so the follower's input gates cannot couple its loop into VMID. It buys 7 degrees of margin, and a larger cap buys none} 2480 -160 0 0 0.2 0.2 {}
