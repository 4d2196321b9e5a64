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
T {VCMI, threshold replica plus 0.58 V} 340 -540 0 0 0.3 0.3 {}
T {1:1 with MP1} 540 -420 0 0 0.2 0.2 {}
T {cascode} 555 -275 0 0 0.2 0.2 {}
T {58k, holds Vov0 of M1, M2
0.58 V above the replica
for x_min margin} 600 -180 0 0 0.2 0.2 {}
T {Vtn replica, W/L 50 runs
near threshold at 10 uA} 540 10 0 0 0.2 0.2 {}
T {VDA, 10 uA into 85k} 1000 -540 0 0 0.3 0.3 {}
T {1:1 with MP1} 1220 -420 0 0 0.2 0.2 {}
T {cascode} 1235 -275 0 0 0.2 0.2 {}
T {85k, VDA = 0.85 V
ground referenced} 1250 -120 0 0 0.2 0.2 {}
T {REFCM, 1.30 V less a PMOS threshold} -100 220 0 0 0.3 0.3 {}
T {2:1 with MP1,
20 uA} 200 340 0 0 0.2 0.2 {}
T {cascode} 215 485 0 0 0.2 0.2 {}
T {130k takes the other
10 uA, NREF = 1.30 V} 460 790 0 0 0.2 0.2 {}
T {Vtp replica in its own
well, W/L 50 leaves
0.06 V of overdrive} 200 670 0 0 0.2 0.2 {}
T {plain mirror, REFCM
can sit at 0.4 V} 200 740 0 0 0.2 0.2 {}
T {4 pF holds VCMI against
the gate coupling of the
CMFB pair} 875 -150 0 0 0.2 0.2 {}
T {MP25 and MP26 open the
Q legs while OFFQ is high.
4u/0.5u drops under 10 mV
at 9 uA, and IBIAS is not
switched, so no edge
reaches the reference} 1700 -1200 0 0 0.2 0.2 {}
T {four 0.3u/150u in series sink
0.23 uA at most from EN at 3.6 V,
so a floating EN reads low} 2050 -340 0 0 0.2 0.2 {}
T {inverters of 2u/0.5u over
1u/0.5u, no static current
with EN at a rail} 2370 -1200 0 0 0.2 0.2 {}
T {two 0.5u/150u in series source
0.22 uA at most into ENQ at
3.6 V, off while EN is low} 2750 -1200 0 0 0.2 0.2 {}
T {NAND with ON, so a
floating ENQ draws
nothing while EN is low} 3150 -1200 0 0 0.2 0.2 {}
T {1u/0.5u pull-ups hold PY and each bias line at VDD
while the channel or the Q path is off. They leak
under 1 nA when open} 2050 -40 0 0 0.2 0.2 {}
T {IBIAS to VSS zeroes every NMOS gate. VCMI would
sit near 0.2 V for ms on the MN12 diode, and VMID
floats once the divider opens, so both are grounded.
MN28, MN33, MN32 are 1u/0.5u, as they only hold a node} 2050 300 0 0 0.2 0.2 {}
T {mode pins and switches} 2050 -1280 0 0 0.3 0.3 {}
T {VDD/2 divider} 900 220 0 0 0.3 0.3 {}
T {R6, R7 100k each as four
25k segments, interleaved
A B B A A B B A, buffered
by the VREFO follower} 1250 330 0 0 0.2 0.2 {}
T {4 pF puts the 50k tap's pole at
0.8 MHz, below the follower
crossover, so the follower's gates
cannot couple its loop into VMID.
It buys 7 degrees of margin, and
a larger cap buys none} 1420 540 0 0 0.2 0.2 {}
T {MP24 and MN31 open the
divider while EN is low.
40u/0.4u and 10u/0.45u
match within 60 Ohm, so
VMID keeps its ratio
within 0.6 mV} 1250 800 0 0 0.2 0.2 {}
T {dummies} 1400 -540 0 0 0.3 0.3 {}
T {one at each end of the
NMOS mirror row} 1760 -440 0 0 0.2 0.2 {}
T {one at each end of the
PMOS mirror row} 1760 -280 0 0 0.2 0.2 {}
T {one at each end of the
level resistor row} 1760 -120 0 0 0.2 0.2 {}
T {one at each end of
the divider row} 1760 20 0 0 0.2 0.2 {}
N 1130 -620 1360 -620 {}
N 1360 -620 1590 -620 {}
N 1070 -1060 1300 -1060 {}
N 1300 -940 1530 -940 {}
N 1070 -790 1300 -790 {}
N 1300 -790 1530 -790 {}
N 840 -1060 1070 -1060 {}
N 840 -790 1070 -790 {}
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
N 20 -120 100 -120 {}
N 20 -290 20 -120 {}
N 100 -290 200 -290 {}
N 100 -120 100 -110 {}
N 440 -460 440 -390 {}
N 380 -390 400 -390 {}
N 380 -430 380 -390 {}
N 440 -360 440 -320 {}
N 380 -290 400 -290 {}
N 380 -340 380 -290 {}
N 440 -290 540 -290 {}
N 440 -245 440 -230 {}
N 440 -245 920 -245 {}
N 1120 -460 1120 -390 {}
N 1060 -390 1080 -390 {}
N 1060 -430 1060 -390 {}
N 1120 -360 1120 -320 {}
N 1060 -290 1080 -290 {}
N 1060 -340 1060 -290 {}
N 1120 -290 1220 -290 {}
N 1120 -245 1120 -230 {}
N 1120 -245 1280 -245 {}
N 100 300 100 370 {}
N 100 400 100 440 {}
N 100 470 200 470 {}
N 100 535 460 535 {}
N 100 535 100 600 {}
N 40 600 60 600 {}
N 40 600 40 680 {}
N 40 680 100 680 {}
N 100 680 100 730 {}
N 100 660 360 660 {}
N 100 760 100 900 {}
N 860 -185 860 140 {}
N 40 -1060 100 -1060 {}
N -100 -1060 40 -1060 {}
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
N 40 -430 40 -390 {}
N 20 -340 20 -290 {}
N 100 -460 440 -460 {}
N 40 -430 380 -430 {}
N 20 -340 380 -340 {}
N 440 -260 440 -245 {}
N 100 140 440 140 {}
N 440 -460 1120 -460 {}
N 1120 -260 1120 -245 {}
N 860 140 1120 140 {}
N -100 300 100 300 {}
N 100 500 100 535 {}
N 100 660 100 680 {}
N 100 630 100 660 {}
N -100 900 100 900 {}
N 100 300 1100 300 {}
N 440 140 860 140 {}
N 1360 -1120 1360 -1020 {}
N 1360 -960 1360 -890 {}
N 1360 -990 1460 -990 {}
N 1300 -1060 1300 -940 {}
N 1300 -860 1320 -860 {}
N 1300 -940 1300 -860 {}
N 1360 -860 1460 -860 {}
N 1360 -830 1360 -750 {}
N 1300 -720 1320 -720 {}
N 1300 -790 1300 -720 {}
N 1360 -720 1360 -620 {}
N 1590 -1120 1590 -1020 {}
N 1590 -960 1590 -890 {}
N 1590 -990 1690 -990 {}
N 1530 -860 1550 -860 {}
N 1530 -940 1530 -860 {}
N 1590 -860 1690 -860 {}
N 1590 -830 1590 -750 {}
N 1530 -720 1550 -720 {}
N 1530 -790 1530 -720 {}
N 1590 -720 1590 -620 {}
N 2050 -800 2150 -800 {}
N 2150 -800 2370 -800 {}
N 2150 -800 2150 -770 {}
N 2150 -740 2290 -740 {}
N 2150 -640 2290 -640 {}
N 2150 -540 2290 -540 {}
N 2150 -440 2290 -440 {}
N 2150 -710 2150 -670 {}
N 2150 -610 2150 -570 {}
N 2150 -510 2150 -470 {}
N 2290 -740 2290 -640 {}
N 2290 -640 2290 -540 {}
N 2290 -540 2290 -440 {}
N 2290 -440 2290 -380 {}
N 2150 -410 2150 -380 {}
N 2110 -740 2110 -440 {}
N 2410 -1100 2410 -1000 {}
N 2410 -600 2410 -380 {}
N 2410 -970 2410 -800 {}
N 2410 -800 2410 -630 {}
N 2370 -1000 2370 -800 {}
N 2370 -800 2370 -600 {}
N 2410 -800 2490 -800 {}
N 2490 -800 2630 -800 {}
N 2490 -800 2490 -700 {}
N 2670 -1100 2670 -1000 {}
N 2670 -600 2670 -380 {}
N 2670 -970 2670 -800 {}
N 2670 -800 2670 -630 {}
N 2630 -1000 2630 -800 {}
N 2630 -800 2630 -600 {}
N 2850 -1100 2850 -1040 {}
N 2850 -1010 2850 -970 {}
N 2850 -940 2950 -940 {}
N 2810 -1040 2810 -940 {}
N 2810 -880 2850 -880 {}
N 2850 -910 2850 -880 {}
N 2850 -880 3090 -880 {}
N 3130 -1100 3130 -1000 {}
N 3270 -1100 3270 -1000 {}
N 3130 -970 3130 -940 {}
N 3130 -940 3270 -940 {}
N 3270 -970 3270 -940 {}
N 3270 -940 3270 -910 {}
N 3270 -880 3370 -880 {}
N 3270 -850 3270 -650 {}
N 3270 -620 3270 -380 {}
N 3090 -1000 3090 -880 {}
N 3090 -880 3230 -880 {}
N 3190 -1000 3230 -1000 {}
N 3190 -620 3230 -620 {}
N 3190 -1000 3190 -800 {}
N 3190 -800 3190 -620 {}
N 2670 -800 3190 -800 {}
N 3270 -940 3450 -940 {}
N 3450 -940 3450 -800 {}
N 3450 -800 3610 -800 {}
N 3450 -800 3450 -700 {}
N 3650 -1100 3650 -1000 {}
N 3650 -600 3650 -380 {}
N 3650 -970 3650 -800 {}
N 3650 -800 3650 -630 {}
N 3610 -1000 3610 -800 {}
N 3610 -800 3610 -600 {}
N 3650 -800 3730 -800 {}
N 2050 -1100 2410 -1100 {}
N 2410 -1100 2670 -1100 {}
N 2670 -1100 2850 -1100 {}
N 2850 -1100 3130 -1100 {}
N 3130 -1100 3270 -1100 {}
N 3270 -1100 3650 -1100 {}
N 2050 -380 2150 -380 {}
N 2150 -380 2290 -380 {}
N 2290 -380 2410 -380 {}
N 2410 -380 2670 -380 {}
N 2670 -380 3270 -380 {}
N 3270 -380 3650 -380 {}
N 2170 -220 2170 -160 {}
N 2170 -130 2170 -100 {}
N 2350 -220 2350 -160 {}
N 2350 -130 2350 -100 {}
N 2530 -220 2530 -160 {}
N 2530 -130 2530 -100 {}
N 2710 -220 2710 -160 {}
N 2710 -130 2710 -100 {}
N 2890 -220 2890 -160 {}
N 2890 -130 2890 -100 {}
N 3070 -220 3070 -160 {}
N 3070 -130 3070 -100 {}
N 3250 -220 3250 -160 {}
N 3250 -130 3250 -100 {}
N 2050 -220 2170 -220 {}
N 2170 -220 2350 -220 {}
N 2350 -220 2530 -220 {}
N 2530 -220 2710 -220 {}
N 2710 -220 2890 -220 {}
N 2890 -220 3070 -220 {}
N 3070 -220 3250 -220 {}
N 2170 100 2170 130 {}
N 2170 160 2170 260 {}
N 2350 100 2350 130 {}
N 2350 160 2350 260 {}
N 2530 100 2530 130 {}
N 2530 160 2530 260 {}
N 2050 260 2170 260 {}
N 2170 260 2350 260 {}
N 2350 260 2530 260 {}
N 100 -1000 100 -995 {}
N 100 -935 100 -925 {}
N 100 -185 100 -180 {}
N 440 -170 440 -155 {}
N 440 -95 440 -80 {}
N 440 -20 440 -10 {}
N 380 -10 440 -10 {}
N 380 -10 380 20 {}
N 380 20 400 20 {}
N 440 20 440 140 {}
N 1120 -170 1120 -155 {}
N 1120 -95 1120 -80 {}
N 1120 -20 1120 -5 {}
N 1120 55 1120 140 {}
N 460 595 460 605 {}
N 460 665 460 675 {}
N 460 735 460 750 {}
N 460 750 620 750 {}
N 620 750 620 735 {}
N 620 675 620 665 {}
N 620 605 620 595 {}
N 1100 300 1100 330 {}
N 1100 360 1100 365 {}
N 1100 425 1100 435 {}
N 1100 495 1100 505 {}
N 1100 565 1100 575 {}
N 1100 700 1100 710 {}
N 1100 770 1100 780 {}
N 1100 840 1100 850 {}
N 1100 635 1100 640 {}
N 1100 640 1260 640 {}
N 1260 640 1360 640 {}
N 1100 910 1100 920 {}
N 1100 950 1100 980 {}
N 1480 -450 1480 -420 {}
N 1480 -420 1480 -390 {}
N 1440 -420 1440 -390 {}
N 1440 -390 1480 -390 {}
N 1660 -450 1660 -420 {}
N 1660 -420 1660 -390 {}
N 1620 -420 1620 -390 {}
N 1620 -390 1660 -390 {}
N 1480 -290 1480 -260 {}
N 1480 -260 1480 -230 {}
N 1440 -260 1440 -230 {}
N 1440 -230 1480 -230 {}
N 1660 -290 1660 -260 {}
N 1660 -260 1660 -230 {}
N 1620 -260 1620 -230 {}
N 1620 -230 1660 -230 {}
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
C {opin.sym} 1360 640 0 0 {name=p11 lab=VMID}
C {lab_pin.sym} -100 -620 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -860 0 0 {name=MN2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 90 -925 0 0 {name=l2 lab=NX}
C {lab_pin.sym} 200 -860 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -720 0 0 {name=MN1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 100 -810 0 0 {name=l4 lab=NS1}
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
C {lab_wire.sym} 60 -120 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 200 -290 0 1 {name=l47 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -390 0 0 {name=MP3 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -290 0 0 {name=MP4 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 440 -350 0 0 {name=l49 lab=PS2}
C {lab_pin.sym} 540 -290 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -390 0 0 {name=MP5 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -290 0 0 {name=MP6 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1120 -350 0 0 {name=l52 lab=PS3}
C {lab_pin.sym} 1220 -290 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -100 300 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} -100 900 0 0 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 370 0 0 {name=MP7 l=2u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 370 0 0 {name=l62 lab=PY}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 470 0 0 {name=MP8 l=2u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 100 420 0 0 {name=l63 lab=PS4}
C {lab_pin.sym} 60 470 0 0 {name=l64 lab=PB}
C {lab_pin.sym} 200 470 0 1 {name=l65 lab=VDD}
C {lab_wire.sym} 200 535 0 0 {name=l66 lab=NREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 600 0 0 {name=MP9 l=2u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 760 0 0 {name=MN11 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 760 0 0 {name=l68 lab=NX}
C {sg13g2_pr/cap_cmim.sym} 860 -215 0 0 {name=C3 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -860 0 0 {name=MN16 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -860 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -720 0 0 {name=MN15 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1360 -810 0 0 {name=l70 lab=NS7}
C {sg13g2_pr/sg13_hv_nmos.sym} 1570 -860 0 0 {name=MN18 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1690 -860 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1570 -720 0 0 {name=MN17 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1590 -810 0 0 {name=l72 lab=NS8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -990 0 0 {name=MP25 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -990 0 0 {name=l86 lab=OFFQ}
C {lab_pin.sym} 1460 -990 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1570 -990 0 0 {name=MP26 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1360 -925 0 0 {name=l301 lab=QM}
C {lab_wire.sym} 1590 -925 0 0 {name=l302 lab=QL}
C {lab_pin.sym} 1550 -990 0 0 {name=l84 lab=OFFQ}
C {lab_pin.sym} 1690 -990 0 1 {name=l83 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2130 -740 0 0 {name=MN19 l=150u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2130 -640 0 0 {name=MN20 l=150u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2130 -540 0 0 {name=MN21 l=150u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2130 -440 0 0 {name=MN22 l=150u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 2150 -690 0 0 {name=l87 lab=ES1}
C {lab_wire.sym} 2150 -590 0 0 {name=l88 lab=ES2}
C {lab_wire.sym} 2150 -490 0 0 {name=l89 lab=ES3}
C {lab_pin.sym} 2110 -740 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2390 -1000 0 0 {name=MP12 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2390 -600 0 0 {name=MN23 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2650 -1000 0 0 {name=MP13 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 -600 0 0 {name=MN24 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 2750 -800 0 0 {name=l91 lab=ON}
C {sg13g2_pr/sg13_hv_pmos.sym} 2830 -1040 0 0 {name=MP10 l=150u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2830 -940 0 0 {name=MP11 l=150u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 2850 -990 0 0 {name=l92 lab=QS1}
C {lab_pin.sym} 2950 -940 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2810 -1040 0 0 {name=l94 lab=OFF}
C {sg13g2_pr/sg13_hv_pmos.sym} 3110 -1000 0 0 {name=MP14 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3250 -1000 0 0 {name=MP15 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 -880 0 0 {name=MN25 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3370 -880 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 -620 0 0 {name=MN26 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 3270 -750 0 0 {name=l96 lab=QN}
C {sg13g2_pr/sg13_hv_pmos.sym} 3630 -1000 0 0 {name=MP16 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3630 -600 0 0 {name=MN27 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2050 -1100 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2050 -380 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 -160 0 0 {name=MP17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2130 -160 0 0 {name=l99 lab=ON}
C {lab_pin.sym} 2170 -100 0 1 {name=l100 lab=PY}
C {sg13g2_pr/sg13_hv_pmos.sym} 2330 -160 0 0 {name=MP18 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2310 -160 0 0 {name=l101 lab=ON}
C {lab_pin.sym} 2350 -100 0 1 {name=l102 lab=IB_PRE}
C {sg13g2_pr/sg13_hv_pmos.sym} 2510 -160 0 0 {name=MP19 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2490 -160 0 0 {name=l103 lab=ON}
C {lab_pin.sym} 2530 -100 0 1 {name=l104 lab=IB_MUL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2690 -160 0 0 {name=MP20 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2670 -160 0 0 {name=l105 lab=ON}
C {lab_pin.sym} 2710 -100 0 1 {name=l106 lab=IB_LPF}
C {sg13g2_pr/sg13_hv_pmos.sym} 2870 -160 0 0 {name=MP21 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2850 -160 0 0 {name=l107 lab=ON}
C {lab_pin.sym} 2890 -100 0 1 {name=l108 lab=IB_REF}
C {sg13g2_pr/sg13_hv_pmos.sym} 3050 -160 0 0 {name=MP22 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3030 -160 0 0 {name=l109 lab=ONQ}
C {lab_pin.sym} 3070 -100 0 1 {name=l110 lab=IB_MULQ}
C {sg13g2_pr/sg13_hv_pmos.sym} 3230 -160 0 0 {name=MP23 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3210 -160 0 0 {name=l111 lab=ONQ}
C {lab_pin.sym} 3250 -100 0 1 {name=l112 lab=IB_LPFQ}
C {lab_pin.sym} 2050 -220 0 0 {name=l113 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 160 0 0 {name=MN28 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2130 160 0 0 {name=l114 lab=OFF}
C {lab_pin.sym} 2170 100 0 1 {name=l115 lab=IBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2330 160 0 0 {name=MN33 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2310 160 0 0 {name=l116 lab=OFF}
C {lab_pin.sym} 2350 100 0 1 {name=l117 lab=VCMI}
C {sg13g2_pr/sg13_hv_nmos.sym} 2510 160 0 0 {name=MN32 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2490 160 0 0 {name=l118 lab=OFF}
C {lab_pin.sym} 2530 100 0 1 {name=l119 lab=VMID}
C {lab_pin.sym} 2050 260 0 0 {name=l120 lab=VSS}
C {ipin.sym} 2050 -800 0 0 {name=p14 lab=EN}
C {ipin.sym} 2810 -880 0 0 {name=p15 lab=ENQ}
C {opin.sym} 2490 -700 0 0 {name=p16 lab=OFF}
C {opin.sym} 3450 -700 0 0 {name=p17 lab=OFFQ}
C {opin.sym} 3730 -800 0 0 {name=p18 lab=ONQ}
C {sg13g2_pr/rppd.sym} 100 -1030 0 0 {name=R1A w=0.5e-6 l=38.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=20.0k}
C {sg13g2_pr/rppd.sym} 100 -965 0 0 {name=R1B w=0.5e-6 l=38.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=20.0k}
C {sg13g2_pr/rppd.sym} 100 -215 0 0 {name=R2A w=0.5e-6 l=38.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=20.0k}
C {sg13g2_pr/rppd.sym} 100 -150 0 0 {name=R2B w=0.5e-6 l=38.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=20.0k}
C {sg13g2_pr/rppd.sym} 440 -200 0 0 {name=R3A w=0.5e-6 l=37.34e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=19.3k}
C {sg13g2_pr/rppd.sym} 440 -125 0 0 {name=R3B w=0.5e-6 l=37.34e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=19.3k}
C {sg13g2_pr/rppd.sym} 440 -50 0 0 {name=R3C w=0.5e-6 l=37.34e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=19.3k}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 20 0 0 {name=MN12 l=2u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 400 -10 0 0 {name=l51 lab=NT}
C {sg13g2_pr/rppd.sym} 1120 -200 0 0 {name=R4A w=0.5e-6 l=41.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=21.3k}
C {sg13g2_pr/rppd.sym} 1120 -125 0 0 {name=R4B w=0.5e-6 l=41.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=21.3k}
C {sg13g2_pr/rppd.sym} 1120 -50 0 0 {name=R4C w=0.5e-6 l=41.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=21.3k}
C {sg13g2_pr/rppd.sym} 1120 25 0 0 {name=R4D w=0.5e-6 l=41.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=21.3k}
C {sg13g2_pr/rppd.sym} 460 565 0 0 {name=R5A w=0.5e-6 l=41.87e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=21.7k}
C {sg13g2_pr/rppd.sym} 460 635 0 0 {name=R5B w=0.5e-6 l=41.87e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=21.7k}
C {sg13g2_pr/rppd.sym} 460 705 0 0 {name=R5C w=0.5e-6 l=41.87e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=21.7k}
C {sg13g2_pr/rppd.sym} 620 705 0 0 {name=R5D w=0.5e-6 l=41.87e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=21.7k}
C {sg13g2_pr/rppd.sym} 620 635 0 0 {name=R5E w=0.5e-6 l=41.87e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=21.7k}
C {sg13g2_pr/rppd.sym} 620 565 0 0 {name=R5F w=0.5e-6 l=41.87e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=21.7k}
C {lab_pin.sym} 620 535 0 0 {name=l201 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 330 0 0 {name=MP24 l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 0 {name=l202 lab=OFF}
C {sg13g2_pr/rppd.sym} 1100 395 0 1 {name=R6A w=0.5e-6 l=48.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=25.0k}
C {sg13g2_pr/rppd.sym} 1100 465 0 1 {name=R6B w=0.5e-6 l=48.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=25.0k}
C {sg13g2_pr/rppd.sym} 1100 535 0 1 {name=R6C w=0.5e-6 l=48.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=25.0k}
C {sg13g2_pr/rppd.sym} 1100 605 0 1 {name=R6D w=0.5e-6 l=48.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=25.0k}
C {sg13g2_pr/rppd.sym} 1100 670 0 1 {name=R7A w=0.5e-6 l=48.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=25.0k}
C {sg13g2_pr/rppd.sym} 1100 740 0 1 {name=R7B w=0.5e-6 l=48.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=25.0k}
C {sg13g2_pr/rppd.sym} 1100 810 0 1 {name=R7C w=0.5e-6 l=48.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=25.0k}
C {sg13g2_pr/rppd.sym} 1100 880 0 1 {name=R7D w=0.5e-6 l=48.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=25.0k}
C {sg13g2_pr/cap_cmim.sym} 1260 670 0 0 {name=C4 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 700 0 1 {name=l203 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 950 0 0 {name=MN31 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 950 0 0 {name=l204 lab=ON}
C {lab_pin.sym} 1100 980 0 0 {name=l205 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -420 0 0 {name=MND1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -390 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -420 0 0 {name=MND2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -390 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -260 0 0 {name=MPD1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -230 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -260 0 0 {name=MPD2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l209 lab=VDD}
C {sg13g2_pr/rppd.sym} 1460 -100 0 0 {name=RD1 w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=20.7k}
C {lab_pin.sym} 1460 -130 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 1460 -70 0 0 {name=l211 lab=VSS}
C {sg13g2_pr/rppd.sym} 1640 -100 0 0 {name=RD2 w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=20.7k}
C {lab_pin.sym} 1640 -130 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} 1640 -70 0 0 {name=l213 lab=VSS}
C {sg13g2_pr/rppd.sym} 1460 40 0 0 {name=RD3 w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=20.7k}
C {lab_pin.sym} 1460 10 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1460 70 0 0 {name=l215 lab=VSS}
C {sg13g2_pr/rppd.sym} 1640 40 0 0 {name=RD4 w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=20.7k}
C {lab_pin.sym} 1640 10 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 1640 70 0 0 {name=l217 lab=VSS}
