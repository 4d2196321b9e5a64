v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by multiplier_sch.py. Edit that script, not this file.} -600 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -820 0 0 {name=p3 lab=XP}
C {ipin.sym} -600 -780 0 0 {name=p4 lab=XN}
C {ipin.sym} -600 -740 0 0 {name=p5 lab=YP}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=YN}
C {opin.sym} -600 -660 0 0 {name=p7 lab=OP}
C {opin.sym} -600 -620 0 0 {name=p8 lab=ON}
C {ipin.sym} -600 -580 0 0 {name=p9 lab=VDA}
C {iopin.sym} -600 -540 0 0 {name=p10 lab=IB}
T {first core} 0 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=M9 l=0.5u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 lab=SA}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=TA}
C {lab_pin.sym} 20 -530 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDD}
T {Vov under 0.2 V at the cold peak current} 70 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M3 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=DA}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=YP}
C {lab_pin.sym} 20 -330 0 1 {name=l7 lab=SA}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=SA}
T {betap 20 uA/V2 per core, W*L 50 um2 for offset} 70 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=M4 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l9 lab=OP}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=YN}
C {lab_pin.sym} 20 -180 0 1 {name=l11 lab=SA}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=SA}
T {equal to the input device of its cell} 70 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M5 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=ON}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=YP}
C {lab_pin.sym} 20 -30 0 1 {name=l15 lab=SA}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=SA}
T {equal to the input device of its cell} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -500 0 0 {name=M10 l=0.5u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l17 lab=SB}
C {lab_pin.sym} 680 -500 0 0 {name=l18 lab=TB}
C {lab_pin.sym} 720 -530 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 720 -500 0 1 {name=l20 lab=VDD}
T {Vov under 0.2 V at the cold peak current} 770 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=M6 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l21 lab=DB}
C {lab_pin.sym} 680 -300 0 0 {name=l22 lab=YP}
C {lab_pin.sym} 720 -330 0 1 {name=l23 lab=SB}
C {lab_pin.sym} 720 -300 0 1 {name=l24 lab=SB}
T {betap 20 uA/V2 per core, W*L 50 um2 for offset} 770 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -150 0 0 {name=M7 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -120 0 1 {name=l25 lab=ON}
C {lab_pin.sym} 680 -150 0 0 {name=l26 lab=YN}
C {lab_pin.sym} 720 -180 0 1 {name=l27 lab=SB}
C {lab_pin.sym} 720 -150 0 1 {name=l28 lab=SB}
T {equal to the input device of its cell} 770 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M8 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l29 lab=OP}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=YP}
C {lab_pin.sym} 720 -30 0 1 {name=l31 lab=SB}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=SB}
T {equal to the input device of its cell} 770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M1 l=6u w=5.25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l33 lab=DA}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=XP}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=VSS}
T {betan 45 uA/V2 per core, long L for flicker noise} 70 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=M2 l=6u w=5.25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l37 lab=DB}
C {lab_pin.sym} 680 250 0 0 {name=l38 lab=XN}
C {lab_pin.sym} 720 280 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 250 0 1 {name=l40 lab=VSS}
T {betan 45 uA/V2 per core, long L for flicker noise} 770 240 0 0 0.2 0.2 {}
T {second core} 1500 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -500 0 0 {name=M19 l=0.5u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -470 0 1 {name=l41 lab=SC}
C {lab_pin.sym} 1480 -500 0 0 {name=l42 lab=TC}
C {lab_pin.sym} 1520 -530 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1520 -500 0 1 {name=l44 lab=VDD}
T {Vov under 0.2 V at the cold peak current} 1570 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=M13 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l45 lab=DC}
C {lab_pin.sym} 1480 -300 0 0 {name=l46 lab=YN}
C {lab_pin.sym} 1520 -330 0 1 {name=l47 lab=SC}
C {lab_pin.sym} 1520 -300 0 1 {name=l48 lab=SC}
T {betap 20 uA/V2 per core, W*L 50 um2 for offset} 1570 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -150 0 0 {name=M14 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -120 0 1 {name=l49 lab=OP}
C {lab_pin.sym} 1480 -150 0 0 {name=l50 lab=YP}
C {lab_pin.sym} 1520 -180 0 1 {name=l51 lab=SC}
C {lab_pin.sym} 1520 -150 0 1 {name=l52 lab=SC}
T {equal to the input device of its cell} 1570 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M15 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l53 lab=ON}
C {lab_pin.sym} 1480 0 0 0 {name=l54 lab=YN}
C {lab_pin.sym} 1520 -30 0 1 {name=l55 lab=SC}
C {lab_pin.sym} 1520 0 0 1 {name=l56 lab=SC}
T {equal to the input device of its cell} 1570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -500 0 0 {name=M20 l=0.5u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -470 0 1 {name=l57 lab=SD}
C {lab_pin.sym} 2180 -500 0 0 {name=l58 lab=TD}
C {lab_pin.sym} 2220 -530 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2220 -500 0 1 {name=l60 lab=VDD}
T {Vov under 0.2 V at the cold peak current} 2270 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -300 0 0 {name=M16 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -270 0 1 {name=l61 lab=DD}
C {lab_pin.sym} 2180 -300 0 0 {name=l62 lab=YN}
C {lab_pin.sym} 2220 -330 0 1 {name=l63 lab=SD}
C {lab_pin.sym} 2220 -300 0 1 {name=l64 lab=SD}
T {betap 20 uA/V2 per core, W*L 50 um2 for offset} 2270 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -150 0 0 {name=M17 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -120 0 1 {name=l65 lab=ON}
C {lab_pin.sym} 2180 -150 0 0 {name=l66 lab=YP}
C {lab_pin.sym} 2220 -180 0 1 {name=l67 lab=SD}
C {lab_pin.sym} 2220 -150 0 1 {name=l68 lab=SD}
T {equal to the input device of its cell} 2270 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=M18 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l69 lab=OP}
C {lab_pin.sym} 2180 0 0 0 {name=l70 lab=YN}
C {lab_pin.sym} 2220 -30 0 1 {name=l71 lab=SD}
C {lab_pin.sym} 2220 0 0 1 {name=l72 lab=SD}
T {equal to the input device of its cell} 2270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=M11 l=6u w=5.25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l73 lab=DC}
C {lab_pin.sym} 1480 250 0 0 {name=l74 lab=XN}
C {lab_pin.sym} 1520 280 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l76 lab=VSS}
T {betan 45 uA/V2 per core, long L for flicker noise} 1570 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 250 0 0 {name=M12 l=6u w=5.25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 220 0 1 {name=l77 lab=DD}
C {lab_pin.sym} 2180 250 0 0 {name=l78 lab=XP}
C {lab_pin.sym} 2220 280 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2220 250 0 1 {name=l80 lab=VSS}
T {betan 45 uA/V2 per core, long L for flicker noise} 2270 240 0 0 0.2 0.2 {}
T {The second core takes both ports inverted and cancels the V12*V34^2 term of mobility reduction.} 0 -850 0 0 0.3 0.3 {}
T {dummies} 3000 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 400 0 0 {name=MD1 l=6u w=2.625u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2980 400 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 3020 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 3020 400 0 1 {name=l84 lab=VSS}
T {row end, off} 3070 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 400 0 0 {name=MD2 l=6u w=2.625u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 3280 400 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 3320 430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 3320 400 0 1 {name=l88 lab=VSS}
T {row end, off} 3370 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 400 0 0 {name=MD3 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 430 0 1 {name=l89 lab=SA}
C {lab_pin.sym} 3580 400 0 0 {name=l90 lab=SA}
C {lab_pin.sym} 3620 370 0 1 {name=l91 lab=SA}
C {lab_pin.sym} 3620 400 0 1 {name=l92 lab=SA}
T {row end, off} 3670 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 400 0 0 {name=MD4 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 430 0 1 {name=l93 lab=SA}
C {lab_pin.sym} 3880 400 0 0 {name=l94 lab=SA}
C {lab_pin.sym} 3920 370 0 1 {name=l95 lab=SA}
C {lab_pin.sym} 3920 400 0 1 {name=l96 lab=SA}
T {row end, off} 3970 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 400 0 0 {name=MD5 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 430 0 1 {name=l97 lab=SB}
C {lab_pin.sym} 4180 400 0 0 {name=l98 lab=SB}
C {lab_pin.sym} 4220 370 0 1 {name=l99 lab=SB}
C {lab_pin.sym} 4220 400 0 1 {name=l100 lab=SB}
T {row end, off} 4270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 600 0 0 {name=MD6 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 630 0 1 {name=l101 lab=SB}
C {lab_pin.sym} 2980 600 0 0 {name=l102 lab=SB}
C {lab_pin.sym} 3020 570 0 1 {name=l103 lab=SB}
C {lab_pin.sym} 3020 600 0 1 {name=l104 lab=SB}
T {row end, off} 3070 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 600 0 0 {name=MD7 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 630 0 1 {name=l105 lab=SC}
C {lab_pin.sym} 3280 600 0 0 {name=l106 lab=SC}
C {lab_pin.sym} 3320 570 0 1 {name=l107 lab=SC}
C {lab_pin.sym} 3320 600 0 1 {name=l108 lab=SC}
T {row end, off} 3370 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 600 0 0 {name=MD8 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 630 0 1 {name=l109 lab=SC}
C {lab_pin.sym} 3580 600 0 0 {name=l110 lab=SC}
C {lab_pin.sym} 3620 570 0 1 {name=l111 lab=SC}
C {lab_pin.sym} 3620 600 0 1 {name=l112 lab=SC}
T {row end, off} 3670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 600 0 0 {name=MD9 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 630 0 1 {name=l113 lab=SD}
C {lab_pin.sym} 3880 600 0 0 {name=l114 lab=SD}
C {lab_pin.sym} 3920 570 0 1 {name=l115 lab=SD}
C {lab_pin.sym} 3920 600 0 1 {name=l116 lab=SD}
T {row end, off} 3970 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 600 0 0 {name=MD10 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 630 0 1 {name=l117 lab=SD}
C {lab_pin.sym} 4180 600 0 0 {name=l118 lab=SD}
C {lab_pin.sym} 4220 570 0 1 {name=l119 lab=SD}
C {lab_pin.sym} 4220 600 0 1 {name=l120 lab=SD}
T {row end, off} 4270 590 0 0 0.2 0.2 {}
T {loads} 3000 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3000 -500 0 0 {name=R1A w=2e-6 l=26.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -530 0 1 {name=l121 lab=OP}
C {lab_pin.sym} 3000 -470 0 1 {name=l122 lab=OP1}
T {6.9k in all, betap*RL 0.27 V at 27 C over both cores keeps OP low at -40 C} 3040 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -350 0 0 {name=R1B w=2e-6 l=26.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -380 0 1 {name=l123 lab=OP1}
C {lab_pin.sym} 3000 -320 0 1 {name=l124 lab=VSS}
T {6.9k in all, betap*RL 0.27 V at 27 C over both cores keeps OP low at -40 C} 3040 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 -500 0 0 {name=R2A w=2e-6 l=26.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -530 0 1 {name=l125 lab=ON}
C {lab_pin.sym} 3300 -470 0 1 {name=l126 lab=ON1}
T {6.9k in all, betap*RL 0.27 V at 27 C over both cores keeps OP low at -40 C} 3340 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 -350 0 0 {name=R2B w=2e-6 l=26.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -380 0 1 {name=l127 lab=ON1}
C {lab_pin.sym} 3300 -320 0 1 {name=l128 lab=VSS}
T {6.9k in all, betap*RL 0.27 V at 27 C over both cores keeps OP low at -40 C} 3340 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -500 0 0 {name=RD1 w=2e-6 l=26.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -530 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 3600 -470 0 1 {name=l130 lab=VSS}
T {row end} 3640 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3900 -500 0 0 {name=RD2 w=2e-6 l=26.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 -530 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 3900 -470 0 1 {name=l132 lab=VSS}
T {row end} 3940 -510 0 0 0.2 0.2 {}
T {drain regulators} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MRA1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l133 lab=CSA}
C {lab_pin.sym} -20 800 0 0 {name=l134 lab=IB}
C {lab_pin.sym} 20 770 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l136 lab=VDD}
T {2.5 uA, 1:4 with the IB diode} 70 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MRA2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l137 lab=GA}
C {lab_pin.sym} -20 1000 0 0 {name=l138 lab=DA}
C {lab_pin.sym} 20 970 0 1 {name=l139 lab=CSA}
C {lab_pin.sym} 20 1000 0 1 {name=l140 lab=CSA}
T {wide for weak inversion, own well} 70 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 1000 0 0 {name=MRA3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 570 1030 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 530 1000 0 0 {name=l142 lab=VDA}
C {lab_pin.sym} 570 970 0 1 {name=l143 lab=CSA}
C {lab_pin.sym} 570 1000 0 1 {name=l144 lab=CSA}
T {4 fingers so DA sits near VDA at rest} 620 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1250 0 0 {name=MRA4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l145 lab=GA}
C {lab_pin.sym} -20 1250 0 0 {name=l146 lab=GA}
C {lab_pin.sym} 20 1280 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l148 lab=VSS}
T {short L, small gate load} 70 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 1250 0 0 {name=MRA5 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 1220 0 1 {name=l149 lab=TA}
C {lab_pin.sym} 530 1250 0 0 {name=l150 lab=GA}
C {lab_pin.sym} 570 1280 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 570 1250 0 1 {name=l152 lab=VSS}
T {4 fingers of MRA4, above 1:4 in current because its drain sits on the tail gate} 620 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 800 0 0 {name=MRA6 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 570 830 0 1 {name=l153 lab=TA}
C {lab_pin.sym} 530 800 0 0 {name=l154 lab=TA}
C {lab_pin.sym} 570 770 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 570 800 0 1 {name=l156 lab=VDD}
T {1:20 with the tail, low current} 620 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 1450 0 0 {name=RZA w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 1420 0 1 {name=l157 lab=DA}
C {lab_pin.sym} 550 1480 0 1 {name=l158 lab=ZA}
T {3.2k, zero near 7 MHz for phase margin} 590 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1450 0 0 {name=CA model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1420 0 1 {name=l159 lab=ZA}
C {lab_pin.sym} 0 1480 0 1 {name=l160 lab=VSS}
T {7.4 pF, dominant pole of the DA loop} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MRB1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l161 lab=CSB}
C {lab_pin.sym} 1180 800 0 0 {name=l162 lab=IB}
C {lab_pin.sym} 1220 770 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 1220 800 0 1 {name=l164 lab=VDD}
T {2.5 uA, 1:4 with the IB diode} 1270 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MRB2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l165 lab=GB}
C {lab_pin.sym} 1180 1000 0 0 {name=l166 lab=DB}
C {lab_pin.sym} 1220 970 0 1 {name=l167 lab=CSB}
C {lab_pin.sym} 1220 1000 0 1 {name=l168 lab=CSB}
T {wide for weak inversion, own well} 1270 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 1000 0 0 {name=MRB3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1030 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1730 1000 0 0 {name=l170 lab=VDA}
C {lab_pin.sym} 1770 970 0 1 {name=l171 lab=CSB}
C {lab_pin.sym} 1770 1000 0 1 {name=l172 lab=CSB}
T {4 fingers so DB sits near VDA at rest} 1820 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1250 0 0 {name=MRB4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l173 lab=GB}
C {lab_pin.sym} 1180 1250 0 0 {name=l174 lab=GB}
C {lab_pin.sym} 1220 1280 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 1250 0 1 {name=l176 lab=VSS}
T {short L, small gate load} 1270 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 1250 0 0 {name=MRB5 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 1220 0 1 {name=l177 lab=TB}
C {lab_pin.sym} 1730 1250 0 0 {name=l178 lab=GB}
C {lab_pin.sym} 1770 1280 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1770 1250 0 1 {name=l180 lab=VSS}
T {4 fingers of MRB4, above 1:4 in current because its drain sits on the tail gate} 1820 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 800 0 0 {name=MRB6 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 830 0 1 {name=l181 lab=TB}
C {lab_pin.sym} 1730 800 0 0 {name=l182 lab=TB}
C {lab_pin.sym} 1770 770 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 1770 800 0 1 {name=l184 lab=VDD}
T {1:20 with the tail, low current} 1820 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1750 1450 0 0 {name=RZB w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 1420 0 1 {name=l185 lab=DB}
C {lab_pin.sym} 1750 1480 0 1 {name=l186 lab=ZB}
T {3.2k, zero near 7 MHz for phase margin} 1790 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1450 0 0 {name=CB model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1420 0 1 {name=l187 lab=ZB}
C {lab_pin.sym} 1200 1480 0 1 {name=l188 lab=VSS}
T {7.4 pF, dominant pole of the DB loop} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 800 0 0 {name=MRC1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 830 0 1 {name=l189 lab=CSC}
C {lab_pin.sym} 2380 800 0 0 {name=l190 lab=IB}
C {lab_pin.sym} 2420 770 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 2420 800 0 1 {name=l192 lab=VDD}
T {2.5 uA, 1:4 with the IB diode} 2470 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1000 0 0 {name=MRC2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1030 0 1 {name=l193 lab=GC}
C {lab_pin.sym} 2380 1000 0 0 {name=l194 lab=DC}
C {lab_pin.sym} 2420 970 0 1 {name=l195 lab=CSC}
C {lab_pin.sym} 2420 1000 0 1 {name=l196 lab=CSC}
T {wide for weak inversion, own well} 2470 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 1000 0 0 {name=MRC3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 1030 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 2930 1000 0 0 {name=l198 lab=VDA}
C {lab_pin.sym} 2970 970 0 1 {name=l199 lab=CSC}
C {lab_pin.sym} 2970 1000 0 1 {name=l200 lab=CSC}
T {4 fingers so DC sits near VDA at rest} 3020 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1250 0 0 {name=MRC4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1220 0 1 {name=l201 lab=GC}
C {lab_pin.sym} 2380 1250 0 0 {name=l202 lab=GC}
C {lab_pin.sym} 2420 1280 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 2420 1250 0 1 {name=l204 lab=VSS}
T {short L, small gate load} 2470 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2950 1250 0 0 {name=MRC5 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 1220 0 1 {name=l205 lab=TC}
C {lab_pin.sym} 2930 1250 0 0 {name=l206 lab=GC}
C {lab_pin.sym} 2970 1280 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 2970 1250 0 1 {name=l208 lab=VSS}
T {4 fingers of MRC4, above 1:4 in current because its drain sits on the tail gate} 3020 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 800 0 0 {name=MRC6 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 830 0 1 {name=l209 lab=TC}
C {lab_pin.sym} 2930 800 0 0 {name=l210 lab=TC}
C {lab_pin.sym} 2970 770 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 2970 800 0 1 {name=l212 lab=VDD}
T {1:20 with the tail, low current} 3020 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2950 1450 0 0 {name=RZC w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2950 1420 0 1 {name=l213 lab=DC}
C {lab_pin.sym} 2950 1480 0 1 {name=l214 lab=ZC}
T {3.2k, zero near 7 MHz for phase margin} 2990 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1450 0 0 {name=CC model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1420 0 1 {name=l215 lab=ZC}
C {lab_pin.sym} 2400 1480 0 1 {name=l216 lab=VSS}
T {7.4 pF, dominant pole of the DC loop} 2440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 800 0 0 {name=MRD1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 830 0 1 {name=l217 lab=CSD}
C {lab_pin.sym} 3580 800 0 0 {name=l218 lab=IB}
C {lab_pin.sym} 3620 770 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 3620 800 0 1 {name=l220 lab=VDD}
T {2.5 uA, 1:4 with the IB diode} 3670 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1000 0 0 {name=MRD2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1030 0 1 {name=l221 lab=GD}
C {lab_pin.sym} 3580 1000 0 0 {name=l222 lab=DD}
C {lab_pin.sym} 3620 970 0 1 {name=l223 lab=CSD}
C {lab_pin.sym} 3620 1000 0 1 {name=l224 lab=CSD}
T {wide for weak inversion, own well} 3670 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4150 1000 0 0 {name=MRD3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4170 1030 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 4130 1000 0 0 {name=l226 lab=VDA}
C {lab_pin.sym} 4170 970 0 1 {name=l227 lab=CSD}
C {lab_pin.sym} 4170 1000 0 1 {name=l228 lab=CSD}
T {4 fingers so DD sits near VDA at rest} 4220 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1250 0 0 {name=MRD4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1220 0 1 {name=l229 lab=GD}
C {lab_pin.sym} 3580 1250 0 0 {name=l230 lab=GD}
C {lab_pin.sym} 3620 1280 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 3620 1250 0 1 {name=l232 lab=VSS}
T {short L, small gate load} 3670 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4150 1250 0 0 {name=MRD5 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4170 1220 0 1 {name=l233 lab=TD}
C {lab_pin.sym} 4130 1250 0 0 {name=l234 lab=GD}
C {lab_pin.sym} 4170 1280 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 4170 1250 0 1 {name=l236 lab=VSS}
T {4 fingers of MRD4, above 1:4 in current because its drain sits on the tail gate} 4220 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4150 800 0 0 {name=MRD6 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4170 830 0 1 {name=l237 lab=TD}
C {lab_pin.sym} 4130 800 0 0 {name=l238 lab=TD}
C {lab_pin.sym} 4170 770 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 4170 800 0 1 {name=l240 lab=VDD}
T {1:20 with the tail, low current} 4220 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4150 1450 0 0 {name=RZD w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4150 1420 0 1 {name=l241 lab=DD}
C {lab_pin.sym} 4150 1480 0 1 {name=l242 lab=ZD}
T {3.2k, zero near 7 MHz for phase margin} 4190 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 1450 0 0 {name=CD model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1420 0 1 {name=l243 lab=ZD}
C {lab_pin.sym} 3600 1480 0 1 {name=l244 lab=VSS}
T {7.4 pF, dominant pole of the DD loop} 3640 1440 0 0 0.2 0.2 {}
T {bias input} 4900 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 800 0 0 {name=MB l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 830 0 1 {name=l245 lab=IB}
C {lab_pin.sym} 4880 800 0 0 {name=l246 lab=IB}
C {lab_pin.sym} 4920 770 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 4920 800 0 1 {name=l248 lab=VDD}
T {10 uA drawn out of IB, one finger per pair tail} 4970 790 0 0 0.2 0.2 {}
