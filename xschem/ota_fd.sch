v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by ota_fd_sch.py. Edit that script, not this file.} -400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -1500 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1500 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1500 -480 0 0 {name=p3 lab=INP}
C {ipin.sym} -1500 -420 0 0 {name=p4 lab=INN}
C {opin.sym} -1500 -360 0 0 {name=p5 lab=OUTP}
C {opin.sym} -1500 -300 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -1500 -240 0 0 {name=p7 lab=VCM}
C {iopin.sym} -1500 -180 0 0 {name=p8 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} -1260 -600 0 0 {name=M10 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1240 -570 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -1280 -600 0 0 {name=l2 lab=IB}
C {lab_pin.sym} -1240 -630 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -1240 -600 0 1 {name=l4 lab=VDD}
T {IB diode, one 10 uA mirror unit,
W/L 10 for a low Vdsat} -1340 -545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -840 -600 0 0 {name=M5 l=2u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -820 -570 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -860 -600 0 0 {name=l6 lab=IB}
C {lab_pin.sym} -820 -630 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -820 -600 0 1 {name=l8 lab=VDD}
T {tail, 10 units, leaves 0.4 V of
headroom at slow_cold} -920 -545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -600 0 0 {name=M8 l=2u w=180u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -570 0 1 {name=l9 lab=OP}
C {lab_pin.sym} -440 -600 0 0 {name=l10 lab=IB}
C {lab_pin.sym} -400 -630 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -400 -600 0 1 {name=l12 lab=VDD}
T {output current source, 9 units} -500 -545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=M9 l=2u w=180u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l13 lab=ON}
C {lab_pin.sym} -20 -600 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 20 -630 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l16 lab=VDD}
T {output current source, 9 units} -80 -545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -600 0 0 {name=M11 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -570 0 1 {name=l17 lab=NBP}
C {lab_pin.sym} 400 -600 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 440 -630 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 440 -600 0 1 {name=l20 lab=VDD}
T {NB feed, 2 units to average
mismatch} 340 -545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -600 0 0 {name=M13 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -570 0 1 {name=l21 lab=CT}
C {lab_pin.sym} 820 -600 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 860 -630 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 860 -600 0 1 {name=l24 lab=VDD}
T {CMFB tail, 2 units} 760 -545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -840 -300 0 0 {name=M1 l=2u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -820 -270 0 1 {name=l25 lab=X1}
C {lab_pin.sym} -860 -300 0 0 {name=l26 lab=INP}
C {lab_pin.sym} -820 -330 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} -820 -300 0 1 {name=l28 lab=TAIL}
T {input pair, 480 um2 each for 1/f
noise} -920 -245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -300 0 0 {name=M2 l=2u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -270 0 1 {name=l29 lab=X2}
C {lab_pin.sym} -440 -300 0 0 {name=l30 lab=INN}
C {lab_pin.sym} -400 -330 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} -400 -300 0 1 {name=l32 lab=TAIL}
T {input pair, 480 um2 each for 1/f
noise} -500 -245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -300 0 0 {name=M12 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -270 0 1 {name=l33 lab=NB}
C {lab_pin.sym} 400 -300 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 440 -330 0 1 {name=l35 lab=NBP}
C {lab_pin.sym} 440 -300 0 1 {name=l36 lab=NBP}
T {level shift, so M11 sees about the
Vsd of M5} 340 -245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -300 0 0 {name=M14 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -270 0 1 {name=l37 lab=X1}
C {lab_pin.sym} 820 -300 0 0 {name=l38 lab=VCM}
C {lab_pin.sym} 860 -330 0 1 {name=l39 lab=CT}
C {lab_pin.sym} 860 -300 0 1 {name=l40 lab=CT}
T {CMFB injector into X1, 40 um2
because its noise lands on X1} 760 -245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -300 0 0 {name=M15 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -270 0 1 {name=l41 lab=X2}
C {lab_pin.sym} 1240 -300 0 0 {name=l42 lab=VCM}
C {lab_pin.sym} 1280 -330 0 1 {name=l43 lab=CT}
C {lab_pin.sym} 1280 -300 0 1 {name=l44 lab=CT}
T {CMFB injector into X2, same as M14} 1180 -245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -300 0 0 {name=M16 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -270 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1660 -300 0 0 {name=l46 lab=CMS}
C {lab_pin.sym} 1700 -330 0 1 {name=l47 lab=CT}
C {lab_pin.sym} 1700 -300 0 1 {name=l48 lab=CT}
T {CMFB sense, W of M14 and M15
together} 1600 -245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -840 300 0 0 {name=M3 l=12u w=66u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -820 270 0 1 {name=l49 lab=X1}
C {lab_pin.sym} -860 300 0 0 {name=l50 lab=NB}
C {lab_pin.sym} -820 330 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} -820 300 0 1 {name=l52 lab=VSS}
T {first stage load, L of 12 um for
low 1/f noise} -920 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 300 0 0 {name=M4 l=12u w=66u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -400 270 0 1 {name=l53 lab=X2}
C {lab_pin.sym} -440 300 0 0 {name=l54 lab=NB}
C {lab_pin.sym} -400 330 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -400 300 0 1 {name=l56 lab=VSS}
T {first stage load, L of 12 um for
low 1/f noise} -500 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M17 l=12u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l57 lab=NB}
C {lab_pin.sym} -20 300 0 0 {name=l58 lab=NB}
C {lab_pin.sym} 20 330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l60 lab=VSS}
T {NB diode, same finger as M3 and M4} -80 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=M6 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l61 lab=OP}
C {lab_pin.sym} 400 300 0 0 {name=l62 lab=X1}
C {lab_pin.sym} 440 330 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 440 300 0 1 {name=l64 lab=VSS}
T {second stage, gm sets the output
pole} 340 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 300 0 0 {name=M7 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l65 lab=ON}
C {lab_pin.sym} 820 300 0 0 {name=l66 lab=X2}
C {lab_pin.sym} 860 330 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 860 300 0 1 {name=l68 lab=VSS}
T {second stage, gm sets the output
pole} 760 355 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -840 0 0 0 {name=R1 w=4e-6 l=30.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -840 -30 0 1 {name=l69 lab=X1}
C {lab_pin.sym} -840 30 0 1 {name=l70 lab=Z1}
T {2 kOhm nulling resistor, above
1/gm of M6. Kept long, because a
short one left the first OP
iteration singular at -40 C} -920 55 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -420 0 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -420 -30 0 1 {name=l71 lab=Z1}
C {lab_pin.sym} -420 30 0 1 {name=l72 lab=OP}
T {0.49 pF Miller cap, loop crossover
near 7 MHz} -500 55 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R2 w=4e-6 l=30.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l73 lab=X2}
C {lab_pin.sym} 0 30 0 1 {name=l74 lab=Z2}
T {2 kOhm nulling resistor, same
shape as R1} -80 55 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l75 lab=Z2}
C {lab_pin.sym} 420 30 0 1 {name=l76 lab=ON}
T {0.49 pF Miller cap, same as C1} 340 55 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=R5 w=4e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -30 0 1 {name=l77 lab=OP}
C {lab_pin.sym} 2520 30 0 1 {name=l78 lab=OUTP}
T {115 Ohm, the one pin between the
output stage and its loads, where
loop probes go} 2440 55 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2940 0 0 0 {name=R6 w=4e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 -30 0 1 {name=l79 lab=ON}
C {lab_pin.sym} 2940 30 0 1 {name=l80 lab=OUTN}
T {115 Ohm, same as R5} 2860 55 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 840 0 0 0 {name=R3 w=0.5e-6 l=110e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l81 lab=OUTP}
C {lab_pin.sym} 840 30 0 1 {name=l82 lab=CMS}
T {326 kOhm sense, light load on the
outputs} 760 55 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1260 0 0 0 {name=R4 w=0.5e-6 l=110e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l83 lab=OUTN}
C {lab_pin.sym} 1260 30 0 1 {name=l84 lab=CMS}
T {326 kOhm sense, same as R3} 1180 55 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C3 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l85 lab=OUTP}
C {lab_pin.sym} 1680 30 0 1 {name=l86 lab=CMS}
T {0.3 pF bypass, keeps the sense
flat past crossover} 1600 55 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C4 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l87 lab=OUTN}
C {lab_pin.sym} 2100 30 0 1 {name=l88 lab=CMS}
T {0.3 pF bypass, same as C3} 2020 55 0 0 0.15 0.15 {}
C {capa.sym} -840 600 0 0 {name=C5 m=1 value=10f}
C {lab_pin.sym} -840 570 0 1 {name=l89 lab=X1}
C {lab_pin.sym} -840 630 0 1 {name=l90 lab=VSS}
T {estimated wire load} -920 655 0 0 0.15 0.15 {}
C {capa.sym} -420 600 0 0 {name=C6 m=1 value=10f}
C {lab_pin.sym} -420 570 0 1 {name=l91 lab=X2}
C {lab_pin.sym} -420 630 0 1 {name=l92 lab=VSS}
T {estimated wire load} -500 655 0 0 0.15 0.15 {}
C {capa.sym} 0 600 0 0 {name=C7 m=1 value=10f}
C {lab_pin.sym} 0 570 0 1 {name=l93 lab=CMS}
C {lab_pin.sym} 0 630 0 1 {name=l94 lab=VSS}
T {estimated wire load} -80 655 0 0 0.15 0.15 {}
C {capa.sym} 420 600 0 0 {name=C8 m=1 value=10f}
C {lab_pin.sym} 420 570 0 1 {name=l95 lab=CT}
C {lab_pin.sym} 420 630 0 1 {name=l96 lab=VSS}
T {estimated wire load} 340 655 0 0 0.15 0.15 {}
C {capa.sym} 840 600 0 0 {name=C9 m=1 value=10f}
C {lab_pin.sym} 840 570 0 1 {name=l97 lab=TAIL}
C {lab_pin.sym} 840 630 0 1 {name=l98 lab=VSS}
T {estimated wire load} 760 655 0 0 0.15 0.15 {}
C {capa.sym} 1260 600 0 0 {name=C10 m=1 value=10f}
C {lab_pin.sym} 1260 570 0 1 {name=l99 lab=NB}
C {lab_pin.sym} 1260 630 0 1 {name=l100 lab=VSS}
T {estimated wire load} 1180 655 0 0 0.15 0.15 {}
