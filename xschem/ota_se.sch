v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -440 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=IB}
T {ota_se two-stage Miller amplifier} -400 -700 0 0 0.4 0.4 {}
T {bias mirror} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPB l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {diode for the 10 uA drawn out of IB, L 1u keeps Vov near 0.17 V} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MPT l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 -370 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 -400 0 1 {name=l8 lab=VDD}
T {tail, 3x MPB for 30 uA} 460 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MPO l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 820 -370 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 820 -400 0 1 {name=l12 lab=VDD}
T {output source, 6x MPB for 60 uA, Vdsat 0.17 V leaves OUT linear to VDD - 0.3 V} 860 -410 0 0 0.2 0.2 {}
C {capa.sym} 400 -250 0 0 {name=C1 value=10f m=1}
C {lab_pin.sym} 400 -280 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 400 -220 0 0 {name=l14 lab=VSS}
T {estimated wire load} 420 -260 0 0 0.2 0.2 {}
T {input pair} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=INN}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=VDD}
T {480 um2 for offset, gm 0.23 mS for noise at 10 kHz. Bulk on VDD lifts abs(Vt) to about 1.25 V, which leaves room for the 0.3 V of load degeneration} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2 l=2u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=INP}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=X}
C {lab_pin.sym} 420 0 0 1 {name=l22 lab=VDD}
T {matched to MP1} 460 -10 0 0 0.2 0.2 {}
T {degenerated mirror load} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN3 l=4u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=D1}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=D1}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=S3}
C {lab_pin.sym} 20 300 0 1 {name=l26 lab=VSS}
T {120 um2, long L for 1/f noise} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN4 l=4u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l27 lab=X}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=S4}
C {lab_pin.sym} 420 300 0 1 {name=l30 lab=VSS}
T {matched to MN3} 460 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=D1}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=RS3 w=1e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 420 0 1 {name=l32 lab=S3}
C {lab_pin.sym} 0 480 0 1 {name=l33 lab=VSS}
T {20k, gm*R near 2.5 cuts the load's 1/f noise by about 3.5} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 450 0 0 {name=RS4 w=1e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 420 0 1 {name=l34 lab=S4}
C {lab_pin.sym} 400 480 0 1 {name=l35 lab=VSS}
T {matched to RS3} 430 440 0 0 0.2 0.2 {}
C {capa.sym} -200 300 0 0 {name=C2 value=10f m=1}
C {lab_pin.sym} -200 270 0 0 {name=l36 lab=D1}
C {lab_pin.sym} -200 330 0 0 {name=l37 lab=VSS}
T {estimated wire load} -330 340 0 0 0.2 0.2 {}
C {capa.sym} 600 150 0 0 {name=C3 value=10f m=1}
C {lab_pin.sym} 600 120 0 0 {name=l38 lab=X}
C {lab_pin.sym} 600 180 0 0 {name=l39 lab=VSS}
T {estimated wire load} 620 140 0 0 0.2 0.2 {}
T {second stage and compensation} 800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MN6 l=2u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l40 lab=OUT}
C {lab_pin.sym} 780 300 0 0 {name=l41 lab=X}
C {lab_pin.sym} 820 330 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l43 lab=VSS}
T {60 uA at Vdsat 0.25 V, so OUT stays linear down to 0.3 V} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RZ w=1e-6 l=25.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l44 lab=X}
C {lab_pin.sym} 800 30 0 1 {name=l45 lab=Z}
T {6.5k, about 2.5/gm of MN6, puts the Miller zero in the left half plane} 830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=CC model=cap_cmim w=60.5e-6 l=60.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 120 0 1 {name=l46 lab=Z}
C {lab_pin.sym} 800 180 0 1 {name=l47 lab=OUT}
T {5.5 pF, crossover 4.4 to 7 MHz in the lowpass. Bottom plate on OUT} 830 140 0 0 0.2 0.2 {}
