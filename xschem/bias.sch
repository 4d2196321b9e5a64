v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input mirror} -100 -1200 0 0 0.3 0.3 {}
T {40k rppd, IR holds
0.40 V with a V/R
IBIAS of the same
film, so MN1 stays
saturated hot} 255 -1040 0 0 0.2 0.2 {}
T {cascode, same
size as MN1} 215 -845 0 0 0.2 0.2 {}
T {W/L 10, Vov 0.14 V at
10 uA, long L for
output resistance} 200 -750 0 0 0.2 0.2 {}
T {estimated wire load,
gate line to every
mirror} -230 -780 0 0 0.2 0.2 {}
T {block bias sinks} 380 -1200 0 0 0.3 0.3 {}
T {cascode} 540 -845 0 0 0.2 0.2 {}
T {1:1 with MN1} 532 -745 0 0 0.2 0.2 {}
T {cascode} 770 -845 0 0 0.2 0.2 {}
T {1:1 with MN1} 762 -745 0 0 0.2 0.2 {}
T {cascode} 1000 -845 0 0 0.2 0.2 {}
T {half of MN1,
5 uA, lowpass} 992 -745 0 0 0.2 0.2 {}
T {cascode} 1230 -845 0 0 0.2 0.2 {}
T {cascode} 1460 -845 0 0 0.2 0.2 {}
T {1:1 with MN1,
Q multiplier} 1452 -745 0 0 0.2 0.2 {}
T {cascode} 1690 -845 0 0 0.2 0.2 {}
T {half of MN1,
5 uA, Q lowpass} 1682 -745 0 0 0.2 0.2 {}
T {half of MN1,
5 uA, VREFO} 1222 -745 0 0 0.2 0.2 {}
T {PMOS reference branch} -100 -540 0 0 0.3 0.3 {}
T {cascode} 215 -65 0 0 0.2 0.2 {}
T {1:1 with MN1} 200 40 0 0 0.2 0.2 {}
T {W/L 25, Vov 0.12 V
at 10 uA} 200 -420 0 0 0.2 0.2 {}
T {cascode, same
size as MP1} 215 -275 0 0 0.2 0.2 {}
T {40k rppd, cascode
headroom as R1} 255 -225 0 0 0.2 0.2 {}
T {estimated
wire load} -210 -410 0 0 0.2 0.2 {}
T {VCMI, threshold replica plus 0.58 V} 340 -540 0 0 0.3 0.3 {}
T {1:1 with MP1} 540 -420 0 0 0.2 0.2 {}
T {cascode} 555 -275 0 0 0.2 0.2 {}
T {58k, holds Vov0 of M1, M2
0.58 V above the replica
for x_min margin} 600 -180 0 0 0.2 0.2 {}
T {Vtn replica, W/L 50 runs
near threshold at 10 uA} 540 -100 0 0 0.2 0.2 {}
T {VDA, 10 uA into 85k} 1000 -540 0 0 0.3 0.3 {}
T {1:1 with MP1} 1220 -420 0 0 0.2 0.2 {}
T {cascode} 1235 -275 0 0 0.2 0.2 {}
T {85k, VDA = 0.85 V
ground referenced} 1135 -150 0 0 0.2 0.2 {}
T {REFCM, 1.30 V less a PMOS threshold} -100 220 0 0 0.3 0.3 {}
T {2:1 with MP1,
20 uA} 200 340 0 0 0.2 0.2 {}
T {cascode} 215 485 0 0 0.2 0.2 {}
T {130k takes the other
10 uA, NREF = 1.30 V} 280 610 0 0 0.2 0.2 {}
T {Vtp replica in its own
well, W/L 50 leaves
0.06 V of overdrive} 200 670 0 0 0.2 0.2 {}
T {plain mirror, REFCM
can sit at 0.4 V} 200 740 0 0 0.2 0.2 {}
T {VDD/2 divider} 560 220 0 0 0.3 0.3 {}
T {R6, R7 100k each,
buffered by the
VREFO follower} 440 380 0 0 0.2 0.2 {}
T {4 pF holds VCMI against
the gate coupling of the
CMFB pair} 875 -150 0 0 0.2 0.2 {}
T {4 pF puts the 50k tap's pole at
0.8 MHz, below the follower
crossover, so the follower's gates
cannot couple its loop into VMID.
It buys 7 degrees of margin, and
a larger cap buys none} 880 540 0 0 0.2 0.2 {}
N 1130 -620 1360 -620 {}
N 1360 -620 1590 -620 {}
N 1070 -1060 1300 -1060 {}
N 1300 -1060 1530 -1060 {}
N 1070 -790 1300 -790 {}
N 1300 -790 1530 -790 {}
N 840 -1060 1070 -1060 {}
N 840 -790 1070 -790 {}
N 100 -1060 100 -1020 {}
N 100 -925 100 -890 {}
N 40 -860 60 -860 {}
N 40 -1060 40 -860 {}
N 0 -925 100 -925 {}
N 0 -925 0 -790 {}
N 100 -860 200 -860 {}
N 100 -830 100 -750 {}
N 40 -720 60 -720 {}
N 40 -790 40 -720 {}
N 100 -720 100 -620 {}
N -40 -730 -40 -620 {}
N 440 -1120 440 -890 {}
N 380 -860 400 -860 {}
N 380 -1060 380 -860 {}
N 440 -860 540 -860 {}
N 440 -830 440 -750 {}
N 380 -720 400 -720 {}
N 380 -790 380 -720 {}
N 440 -720 440 -620 {}
N 670 -1120 670 -890 {}
N 610 -860 630 -860 {}
N 610 -1060 610 -860 {}
N 670 -860 770 -860 {}
N 670 -830 670 -750 {}
N 610 -720 630 -720 {}
N 610 -790 610 -720 {}
N 670 -720 670 -620 {}
N 900 -1120 900 -890 {}
N 840 -860 860 -860 {}
N 840 -1060 840 -860 {}
N 900 -860 1000 -860 {}
N 900 -830 900 -750 {}
N 840 -720 860 -720 {}
N 840 -790 840 -720 {}
N 900 -720 900 -620 {}
N 1130 -1120 1130 -890 {}
N 1070 -860 1090 -860 {}
N 1070 -1060 1070 -860 {}
N 1130 -860 1230 -860 {}
N 1130 -830 1130 -750 {}
N 1070 -720 1090 -720 {}
N 1070 -790 1070 -720 {}
N 1130 -720 1130 -620 {}
N 1120 -460 1140 -460 {}
N 1120 140 1140 140 {}
N 380 -430 1060 -430 {}
N 380 -340 1060 -340 {}
N 100 -50 100 30 {}
N 100 -80 200 -80 {}
N 100 60 100 140 {}
N 100 -460 100 -390 {}
N 40 -245 100 -245 {}
N 40 -390 40 -245 {}
N 40 -390 60 -390 {}
N 100 -360 100 -320 {}
N 20 -290 60 -290 {}
N 20 -140 100 -140 {}
N 20 -290 20 -140 {}
N 100 -290 200 -290 {}
N 100 -245 100 -230 {}
N 100 -140 100 -110 {}
N 440 -460 440 -390 {}
N 380 -390 400 -390 {}
N 380 -430 380 -390 {}
N 440 -360 440 -320 {}
N 380 -290 400 -290 {}
N 380 -340 380 -290 {}
N 440 -290 540 -290 {}
N 440 -245 440 -230 {}
N 440 -245 920 -245 {}
N 440 -140 440 -110 {}
N 380 -140 440 -140 {}
N 380 -140 380 -80 {}
N 380 -80 400 -80 {}
N 440 -80 440 140 {}
N 1120 -460 1120 -390 {}
N 1060 -390 1080 -390 {}
N 1060 -430 1060 -390 {}
N 1120 -360 1120 -320 {}
N 1060 -290 1080 -290 {}
N 1060 -340 1060 -290 {}
N 1120 -290 1220 -290 {}
N 1120 -245 1120 -230 {}
N 1120 -245 1280 -245 {}
N 1120 -170 1120 140 {}
N 700 300 720 300 {}
N 860 900 880 900 {}
N 100 300 100 370 {}
N 100 400 100 440 {}
N 100 470 200 470 {}
N 100 535 260 535 {}
N 100 535 100 600 {}
N 40 600 60 600 {}
N 40 600 40 680 {}
N 40 680 100 680 {}
N 100 680 100 730 {}
N 100 660 360 660 {}
N 100 760 100 900 {}
N 700 300 700 370 {}
N 700 470 700 510 {}
N 700 570 700 900 {}
N 700 470 960 470 {}
N 860 -185 860 140 {}
N 860 530 860 900 {}
N 40 -1060 100 -1060 {}
N -100 -1060 40 -1060 {}
N 100 -960 100 -925 {}
N -40 -790 0 -790 {}
N 0 -790 40 -790 {}
N -40 -620 100 -620 {}
N -100 -620 -40 -620 {}
N 100 -1060 380 -1060 {}
N 40 -790 380 -790 {}
N 100 -620 440 -620 {}
N 380 -1060 610 -1060 {}
N 380 -790 610 -790 {}
N 440 -620 670 -620 {}
N 610 -1060 840 -1060 {}
N 610 -790 840 -790 {}
N 670 -620 900 -620 {}
N 900 -620 1130 -620 {}
N -100 140 100 140 {}
N -100 -460 100 -460 {}
N 100 -260 100 -245 {}
N -40 -430 40 -430 {}
N 40 -430 40 -390 {}
N 20 -340 20 -290 {}
N 100 -170 100 -140 {}
N 100 -460 440 -460 {}
N 40 -430 380 -430 {}
N 20 -340 380 -340 {}
N 440 -260 440 -245 {}
N 440 -170 440 -140 {}
N 100 140 440 140 {}
N 440 -460 1120 -460 {}
N 1120 -260 1120 -245 {}
N 860 140 1120 140 {}
N -100 300 100 300 {}
N 100 500 100 535 {}
N 100 660 100 680 {}
N 100 630 100 660 {}
N -100 900 100 900 {}
N 100 300 700 300 {}
N 100 900 700 900 {}
N 700 430 700 470 {}
N 440 140 860 140 {}
N 700 900 860 900 {}
N 1360 -1120 1360 -890 {}
N 1300 -860 1320 -860 {}
N 1300 -1060 1300 -860 {}
N 1360 -860 1460 -860 {}
N 1360 -830 1360 -750 {}
N 1300 -720 1320 -720 {}
N 1300 -790 1300 -720 {}
N 1360 -720 1360 -620 {}
N 1590 -1120 1590 -890 {}
N 1530 -860 1550 -860 {}
N 1530 -1060 1530 -860 {}
N 1590 -860 1690 -860 {}
N 1590 -830 1590 -750 {}
N 1530 -720 1550 -720 {}
N 1530 -790 1530 -720 {}
N 1590 -720 1590 -620 {}
C {iopin.sym} -100 -460 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 140 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 -1060 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} 440 -1120 0 0 {name=p4 lab=IB_PRE}
C {iopin.sym} 670 -1120 0 0 {name=p5 lab=IB_MUL}
C {iopin.sym} 900 -1120 0 0 {name=p6 lab=IB_LPF}
C {iopin.sym} 1130 -1120 0 0 {name=p7 lab=IB_REF}
C {iopin.sym} 1360 -1120 0 0 {name=p12 lab=IB_MULQ}
C {iopin.sym} 1590 -1120 0 0 {name=p13 lab=IB_LPFQ}
C {opin.sym} 920 -245 0 0 {name=p8 lab=VCMI}
C {opin.sym} 1280 -245 0 0 {name=p9 lab=VDA}
C {opin.sym} 360 660 0 0 {name=p10 lab=REFCM}
C {opin.sym} 960 470 0 0 {name=p11 lab=VMID}
C {lab_pin.sym} -100 -620 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -990 0 0 {name=R1 w=0.5e-6 l=77.55e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=40.0k}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -860 0 0 {name=MN2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 90 -925 0 0 {name=l2 lab=NX}
C {lab_pin.sym} 200 -860 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -720 0 0 {name=MN1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 100 -810 0 0 {name=l4 lab=NS1}
C {capa.sym} -40 -760 0 0 {name=C1 value=26f m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -860 0 0 {name=MN4 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -860 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -720 0 0 {name=MN3 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 440 -810 0 0 {name=l21 lab=NS2}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 -860 0 0 {name=MN6 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -860 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 -720 0 0 {name=MN5 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 670 -810 0 0 {name=l23 lab=NS3}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -860 0 0 {name=MN8 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -860 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -720 0 0 {name=MN7 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 900 -810 0 0 {name=l25 lab=NS4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1110 -860 0 0 {name=MN14 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 -860 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1110 -720 0 0 {name=MN13 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1130 -810 0 0 {name=l27 lab=NS6}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -80 0 0 {name=MN10 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -80 0 0 {name=l40 lab=IBIAS}
C {lab_wire.sym} 100 -10 0 0 {name=l41 lab=NS5}
C {lab_pin.sym} 200 -80 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 60 0 0 {name=MN9 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 60 0 0 {name=l43 lab=NX}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -390 0 0 {name=MP1 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 80 -245 0 0 {name=l44 lab=PY}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -290 0 0 {name=MP2 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 100 -350 0 0 {name=l45 lab=PS1}
C {lab_wire.sym} 80 -140 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 200 -290 0 1 {name=l47 lab=VDD}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=R2 w=0.5e-6 l=77.55e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=40.0k}
C {capa.sym} -40 -400 0 0 {name=C2 value=20f m=1}
C {lab_pin.sym} -40 -370 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -390 0 0 {name=MP3 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -290 0 0 {name=MP4 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 440 -350 0 0 {name=l49 lab=PS2}
C {lab_pin.sym} 540 -290 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/rppd.sym} 440 -200 0 0 {name=R3 w=0.5e-6 l=112.56e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=58.0k}
C {lab_wire.sym} 440 -155 0 0 {name=l51 lab=NT}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -80 0 0 {name=MN12 l=2u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -390 0 0 {name=MP5 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -290 0 0 {name=MP6 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1120 -350 0 0 {name=l52 lab=PS3}
C {lab_pin.sym} 1220 -290 0 1 {name=l53 lab=VDD}
C {sg13g2_pr/rppd.sym} 1120 -200 0 0 {name=R4 w=0.5e-6 l=165.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=85.0k}
C {lab_pin.sym} -100 300 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} -100 900 0 0 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 370 0 0 {name=MP7 l=2u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 370 0 0 {name=l62 lab=PY}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 470 0 0 {name=MP8 l=2u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 100 420 0 0 {name=l63 lab=PS4}
C {lab_pin.sym} 60 470 0 0 {name=l64 lab=PB}
C {lab_pin.sym} 200 470 0 1 {name=l65 lab=VDD}
C {sg13g2_pr/rppd.sym} 260 565 0 0 {name=R5 w=0.5e-6 l=252.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=130k}
C {lab_wire.sym} 200 535 0 0 {name=l66 lab=NREF}
C {lab_pin.sym} 260 595 0 0 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 600 0 0 {name=MP9 l=2u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 760 0 0 {name=MN11 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 760 0 0 {name=l68 lab=NX}
C {sg13g2_pr/rppd.sym} 700 400 0 1 {name=R6 w=0.5e-6 l=194.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=100k}
C {sg13g2_pr/rppd.sym} 700 540 0 1 {name=R7 w=0.5e-6 l=194.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=100k}
C {sg13g2_pr/cap_cmim.sym} 860 -215 0 0 {name=C3 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 860 500 0 1 {name=C4 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -860 0 0 {name=MN16 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -860 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -720 0 0 {name=MN15 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1360 -810 0 0 {name=l70 lab=NS7}
C {sg13g2_pr/sg13_hv_nmos.sym} 1570 -860 0 0 {name=MN18 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1690 -860 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1570 -720 0 0 {name=MN17 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1590 -810 0 0 {name=l72 lab=NS8}
