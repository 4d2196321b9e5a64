v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {main amplifier} -760 -800 0 0 0.3 0.3 {}
T {output current
source, 9 units} -560 -690 0 0 0.2 0.2 {}
T {tail, 6 units, leaves 0.5 V of
saturation margin at slow_cold
with 1.48 V at the inputs} 100 -690 0 0 0.2 0.2 {}
T {output current
source, 9 units} 440 -690 0 0 0.2 0.2 {}
T {M1, M2 input pair,
1440 um2 each, so its
1/f and channel noise
meet 25 nV/rtHz hot.
72 fingers, 4 groups of 18} -300 -370 0 0 0.2 0.2 {}
T {M14, M15 CMFB injectors,
40 um2 and 2.5 uA each,
because their noise
lands on X1, X2} 140 -370 0 0 0.2 0.2 {}
T {M3, M4 first stage load,
L of 24 um and 5616 um2,
so their gm and 1/f noise
stay small against the pair} -290 -240 0 0 0.2 0.2 {}
T {M6, M7 second
stage, gm sets
the output pole} -850 -170 0 0 0.2 0.2 {}
T {R1 2 kOhm nulling resistor,
above 1/gm of M6. Kept long,
because a short one left the
first OP iteration singular
at -40 C. C1 0.73 pF Miller
cap for the wider pair, loop
crossover near 5.2 MHz with
a 500 Ohm bridge source} -490 -255 0 0 0.2 0.2 {}
T {R2, C2 same as R1, C1} 340 -255 0 0 0.2 0.2 {}
T {R5 115 Ohm, the one pin
between the output stage
and its loads, where loop
probes go} -850 -400 0 0 0.2 0.2 {}
T {R6 115 Ohm,
same as R5} 720 -400 0 0 0.2 0.2 {}
T {bias and common-mode feedback} -760 40 0 0 0.3 0.3 {}
T {IB diode, one 10 uA mirror unit,
W/L 10 for a low Vdsat} -740 270 0 0 0.2 0.2 {}
T {NB feed, 1 unit} -280 150 0 0 0.2 0.2 {}
T {level shift, half width for
the one-unit feed, so M11 sees
about the Vsd of M5} -740 350 0 0 0.2 0.2 {}
T {CMFB sense, W of
M14 and M15 together} -250 420 0 0 0.2 0.2 {}
T {CMFB tail, 1 unit} 0 150 0 0 0.2 0.2 {}
T {NB diode, same 9 um finger
as M3 and M4, 1/3.25 of their W} -740 570 0 0 0.2 0.2 {}
T {R3, R4 326 kOhm sense,
light load on the outputs,
each two 55 um segments} 220 615 0 0 0.2 0.2 {}
T {C3, C4 0.3 pF bypass, keeps
the sense flat past crossover} 500 615 0 0 0.2 0.2 {}
T {MNC1, MNC2 hold X1, X2 at VSS
while the preamp is off, because
M6, M7 would otherwise draw from
the bridge through R1 and R2.
Small, they hold unbiased nodes} -200 -300 0 0 0.2 0.2 {}
T {MD1 to MD4, input pair dummies,
one at each row end, on VDD in
wells of their own} -300 -625 0 0 0.2 0.2 {}
T {MD5 to MD7, supply row dummies,
MD6 balances the bias devices
about M5} -380 -800 0 0 0.2 0.2 {}
N 640 -720 760 -720 {}
N 640 -20 760 -20 {}
N -640 -720 -640 -650 {}
N -640 -300 -640 -160 {}
N 0 -720 0 -650 {}
N 0 -620 0 -540 {}
N 640 -720 640 -650 {}
N 640 -300 640 -160 {}
N 0 -540 320 -540 {}
N -120 -510 120 -510 {}
N -320 -540 -320 -450 {}
N -420 -450 -360 -450 {}
N -320 -270 -320 -160 {}
N 320 -540 320 -450 {}
N 360 -450 420 -450 {}
N 320 -270 320 -160 {}
N -120 -510 -120 -450 {}
N -120 -420 -120 -390 {}
N -320 -390 -120 -390 {}
N 0 -450 80 -450 {}
N 0 -450 0 -330 {}
N 120 -510 120 -450 {}
N 120 -420 120 -390 {}
N 120 -390 320 -390 {}
N -320 -130 -320 -20 {}
N 320 -130 320 -20 {}
N -640 -130 -640 -20 {}
N -500 -270 -500 -130 {}
N -600 -130 -500 -130 {}
N 640 -130 640 -20 {}
N 500 -270 500 -130 {}
N 500 -130 600 -130 {}
N -500 -270 -320 -270 {}
N -500 -360 -500 -330 {}
N -640 -420 -500 -420 {}
N 320 -270 500 -270 {}
N 500 -360 500 -330 {}
N 500 -420 640 -420 {}
N -700 -300 -640 -300 {}
N -700 -240 -700 -200 {}
N -760 -200 -700 -200 {}
N 640 -300 700 -300 {}
N 700 -240 700 -200 {}
N 700 -200 760 -200 {}
N -100 100 860 100 {}
N 590 700 860 700 {}
N -600 100 -600 170 {}
N -600 200 -600 240 {}
N -660 170 -640 170 {}
N -660 170 -660 240 {}
N -440 240 -160 240 {}
N -380 100 -380 170 {}
N -440 170 -420 170 {}
N -440 170 -440 240 {}
N -380 200 -380 370 {}
N -440 370 -420 370 {}
N -440 370 -440 440 {}
N -440 440 -380 440 {}
N -380 520 -380 560 {}
N -380 480 -240 480 {}
N -100 400 -100 700 {}
N -60 370 200 370 {}
N 200 370 200 600 {}
N -100 100 -100 170 {}
N -160 170 -140 170 {}
N -160 170 -160 240 {}
N -100 260 -100 370 {}
N -100 260 80 260 {}
N -440 590 -420 590 {}
N -440 520 -440 590 {}
N -440 520 -380 520 {}
N -380 590 -380 700 {}
N 360 440 480 440 {}
N 820 440 860 440 {}
N 700 600 820 600 {}
N 480 440 480 470 {}
N 480 530 480 600 {}
N 700 440 700 470 {}
N 700 530 700 600 {}
N -760 -720 -640 -720 {}
N -640 -720 0 -720 {}
N -320 -540 0 -540 {}
N 0 -720 640 -720 {}
N -320 -420 -320 -390 {}
N -80 -450 0 -450 {}
N 320 -420 320 -390 {}
N -550 -20 -320 -20 {}
N -320 -20 320 -20 {}
N -760 -20 -640 -20 {}
N 550 -20 640 -20 {}
N -320 -390 -320 -270 {}
N -640 -620 -640 -420 {}
N 320 -390 320 -270 {}
N 640 -620 640 -420 {}
N -640 -420 -640 -300 {}
N 640 -420 640 -300 {}
N -640 -20 -550 -20 {}
N 320 -20 550 -20 {}
N -320 -220 -240 -220 {}
N -240 -190 -240 -20 {}
N 240 -220 320 -220 {}
N 240 -190 240 -20 {}
N -760 100 -600 100 {}
N -660 240 -600 240 {}
N -760 240 -660 240 {}
N -600 100 -380 100 {}
N -600 240 -440 240 {}
N -380 400 -380 440 {}
N -380 440 -380 480 {}
N -320 700 -100 700 {}
N -380 100 -100 100 {}
N -100 200 -100 260 {}
N -380 480 -380 520 {}
N -760 700 -380 700 {}
N 320 440 360 440 {}
N 200 600 360 600 {}
N 700 440 820 440 {}
N 360 600 480 600 {}
N 480 600 700 600 {}
N -100 700 590 700 {}
N -380 700 -320 700 {}
N -540 -540 -420 -540 {}
N 420 -540 540 -540 {}
N -420 -600 -420 -540 {}
N -460 -570 -460 -600 {}
N -460 -600 -420 -600 {}
N -540 -600 -540 -540 {}
N -580 -570 -580 -600 {}
N -580 -600 -540 -600 {}
N 420 -600 420 -540 {}
N 460 -570 460 -600 {}
N 460 -600 420 -600 {}
N 540 -600 540 -540 {}
N 580 -570 580 -600 {}
N 580 -600 540 -600 {}
N -360 -720 -360 -660 {}
N -400 -690 -400 -660 {}
N -400 -660 -360 -660 {}
N -250 -720 -250 -660 {}
N -290 -690 -290 -660 {}
N -290 -660 -250 -660 {}
N -140 -720 -140 -660 {}
N -180 -690 -180 -660 {}
N -180 -660 -140 -660 {}
N 360 500 360 540 {}
N 820 500 820 540 {}
C {iopin.sym} -760 -720 0 1 {name=p1 lab=VDD}
C {iopin.sym} -760 -20 0 1 {name=p2 lab=VSS}
C {ipin.sym} -420 -450 0 0 {name=p3 lab=INP}
C {ipin.sym} 420 -450 0 1 {name=p4 lab=INN}
C {opin.sym} -760 -200 0 1 {name=p5 lab=OUTP}
C {opin.sym} 760 -200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 0 -330 3 0 {name=p7 lab=VCM}
C {iopin.sym} -760 240 0 1 {name=p8 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 170 0 0 {name=M10 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -600 -650 0 1 {name=l1 lab=IB}
C {lab_wire.sym} -640 -500 0 0 {name=l2 lab=OP}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -650 0 0 {name=M5 l=2u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -650 0 0 {name=l3 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -650 0 1 {name=M8 l=2u w=180u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -650 0 0 {name=l4 lab=IB}
C {lab_wire.sym} 640 -500 0 0 {name=l5 lab=ON}
C {lab_wire.sym} 260 -540 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 0 -510 0 0 {name=l7 lab=CT}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -650 0 0 {name=M9 l=2u w=180u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 170 0 0 {name=M11 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 170 0 0 {name=M13 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} -220 -390 0 0 {name=l8 lab=X1}
C {sg13g2_pr/sg13_hv_pmos.sym} -340 -450 0 0 {name=M1 l=2u w=720u ng=72 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 220 -390 0 0 {name=l9 lab=X2}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -450 0 1 {name=M2 l=2u w=720u ng=72 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -130 0 0 {name=l10 lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 370 0 0 {name=M12 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -130 0 1 {name=l11 lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -450 0 1 {name=M14 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -450 0 0 {name=M15 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 370 0 1 {name=M16 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} -500 -345 0 0 {name=l12 lab=Z1}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 -130 0 0 {name=M3 l=24u w=234u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -130 0 1 {name=M4 l=24u w=234u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 500 -345 0 0 {name=l13 lab=Z2}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 590 0 0 {name=M17 l=24u w=72u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 -130 0 1 {name=M6 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -130 0 0 {name=M7 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -500 -300 2 1 {name=R1 w=4e-6 l=30.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=2.00k}
C {sg13g2_pr/cap_cmim.sym} -500 -390 2 1 {name=C1 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 -300 2 0 {name=R2 w=4e-6 l=30.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=2.00k}
C {lab_pin.sym} -760 100 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} -760 700 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 -390 2 0 {name=C2 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -700 -270 0 1 {name=R5 w=4e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=115}
C {lab_wire.sym} -380 300 0 0 {name=l17 lab=NBP}
C {sg13g2_pr/rppd.sym} 700 -270 0 0 {name=R6 w=4e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=115}
C {lab_pin.sym} -240 480 0 1 {name=l18 lab=NB}
C {sg13g2_pr/rhigh.sym} 360 470 0 1 {name=R3A w=0.5e-6 l=55e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 value=163k}
C {sg13g2_pr/rhigh.sym} 360 570 0 1 {name=R3B w=0.5e-6 l=55e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 value=163k}
C {lab_wire.sym} 100 370 0 0 {name=l19 lab=CMS}
C {sg13g2_pr/rhigh.sym} 820 470 0 0 {name=R4A w=0.5e-6 l=55e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 value=163k}
C {sg13g2_pr/rhigh.sym} 820 570 0 0 {name=R4B w=0.5e-6 l=55e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 value=163k}
C {lab_pin.sym} 80 260 0 1 {name=l20 lab=CT}
C {sg13g2_pr/cap_cmim.sym} 480 500 0 0 {name=C3 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 1 {name=C4 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 440 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 860 440 0 1 {name=l22 lab=OUTN}
C {ipin.sym} -760 300 0 0 {name=p9 lab=OFF}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 -190 0 1 {name=MNC1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -190 0 1 {name=l30 lab=OFF}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -190 0 0 {name=MNC2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -190 0 0 {name=l31 lab=OFF}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 -570 0 0 {name=MD1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 -570 0 0 {name=MD2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -570 0 1 {name=MD3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -570 0 1 {name=MD4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -690 0 0 {name=MD5 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -270 -690 0 0 {name=MD6 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -690 0 0 {name=MD7 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -540 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 540 -540 0 1 {name=l33 lab=VDD}
