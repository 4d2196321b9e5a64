v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_se, two-stage Miller amplifier} -300 -560 0 0 0.4 0.4 {}
T {diode for the 5 uA drawn
out of IB, L 1u keeps Vov
near 0.17 V, 5u fingers
are the mirror unit} 0 -400 0 0 0.2 0.2 {}
T {tail, 6x MPB for 30 uA} 330 -400 0 0 0.2 0.2 {}
T {output source, 1.5x MPB for
7.5 uA, since OUT has no DC
load. Vdsat 0.17 V leaves OUT
linear to VDD - 0.3 V} 980 -400 0 0 0.2 0.2 {}
T {MP1, MP2 480 um2 for offset, gm 0.23 mS for
noise at 10 kHz. Bulk on VDD lifts abs(Vt) to
about 1.25 V, which leaves room for the 0.3 V
of load degeneration} 60 -125 0 0 0.2 0.2 {}
T {MN3, MN4 120 um2, long L for 1/f noise,
six 5u fingers each, interleaved} 90 15 0 0 0.2 0.2 {}
T {RS3, RS4 20k, gm*R near 2.5 cuts
the load's 1/f noise by about 3.5} 90 170 0 0 0.2 0.2 {}
T {MN6 W/L 6 holds X near 0.65 V
at fast_hot, so MN4 stays
saturated. L 1u keeps X light.
Vdsat 0.16 V, OUT linear to 0.3 V} 980 -10 0 0 0.2 0.2 {}
T {RZ 20.6k, 1.3/gm to 1.8/gm of
MN6 over the corners, puts the
Miller zero in the left half plane
near the output pole} 900 -260 0 0 0.2 0.2 {}
T {CC 7.9 pF, crossover 3.8 to 8.3 MHz
in the lowpass, bottom plate on OUT} 900 -180 0 0 0.2 0.2 {}
T {MNC holds X at VSS while the
block is off, because the Miller
capacitor would lift X and MN6
would sink from OUT. Small, as it
only holds an unbiased node} 560 80 0 0 0.2 0.2 {}
T {MPD1, MPD2 end dummies of
the input pair, off} 560 -540 0 0 0.2 0.2 {}
T {MND1, MND2 end dummies of the
load, RD1, RD2 of RS3 and RS4, off} 600 290 0 0 0.2 0.2 {}
N 880 -440 900 -440 {}
N 880 240 900 240 {}
N -100 -440 -100 -370 {}
N -100 -340 -100 -300 {}
N -160 -370 -140 -370 {}
N -160 -370 -160 -300 {}
N 180 -300 800 -300 {}
N 220 -440 220 -370 {}
N 180 -370 180 -300 {}
N 220 -340 220 -250 {}
N 880 -440 880 -370 {}
N 800 -370 800 -300 {}
N 800 -370 840 -370 {}
N 880 -60 880 -30 {}
N 880 -60 980 -60 {}
N 220 -250 420 -250 {}
N 20 -250 20 -210 {}
N -80 -180 -20 -180 {}
N 20 -180 420 -180 {}
N 420 -250 420 -210 {}
N 460 -180 520 -180 {}
N 20 -70 20 -30 {}
N 20 -70 60 -70 {}
N 60 -70 60 0 {}
N 60 0 380 0 {}
N 20 30 20 90 {}
N -120 0 20 0 {}
N 420 -90 420 -30 {}
N 420 30 420 90 {}
N 420 0 540 0 {}
N 20 150 20 240 {}
N 420 150 420 240 {}
N -120 0 -120 240 {}
N 420 -90 640 -90 {}
N 540 0 540 240 {}
N 640 -90 640 0 {}
N 640 0 840 0 {}
N 880 0 880 240 {}
N 640 -200 640 -150 {}
N 640 -260 880 -260 {}
N -300 -440 -100 -440 {}
N -160 -300 -100 -300 {}
N -240 -300 -160 -300 {}
N -100 -440 220 -440 {}
N -100 -300 180 -300 {}
N 20 -250 220 -250 {}
N 220 -440 320 -440 {}
N 320 -440 480 -440 {}
N 480 -440 880 -440 {}
N 880 -260 880 -60 {}
N -300 240 -200 240 {}
N 20 -100 20 -70 {}
N -120 240 20 240 {}
N 20 240 120 240 {}
N 120 240 240 240 {}
N 240 240 310 240 {}
N 310 240 340 240 {}
N 340 240 420 240 {}
N 20 -150 20 -100 {}
N -200 240 -120 240 {}
N 420 -150 420 -90 {}
N 420 240 450 240 {}
N 450 240 480 240 {}
N 480 240 540 240 {}
N 540 240 880 240 {}
N 700 30 700 240 {}
N 600 30 660 30 {}
N 880 -340 880 -260 {}
N 320 -480 320 -440 {}
N 320 -510 320 -480 {}
N 320 -540 320 -510 {}
N 280 -510 280 -540 {}
N 280 -540 320 -540 {}
N 480 -480 480 -440 {}
N 480 -510 480 -480 {}
N 480 -540 480 -510 {}
N 440 -510 440 -540 {}
N 440 -540 480 -540 {}
N 120 240 120 280 {}
N 120 280 120 310 {}
N 120 310 120 340 {}
N 80 310 80 340 {}
N 80 340 120 340 {}
N 240 240 240 280 {}
N 240 280 240 310 {}
N 240 310 240 340 {}
N 200 310 200 340 {}
N 200 340 240 340 {}
N 340 240 340 280 {}
N 340 340 340 360 {}
N 310 360 340 360 {}
N 310 240 310 360 {}
N 480 240 480 280 {}
N 480 340 480 360 {}
N 450 360 480 360 {}
N 450 240 450 360 {}
C {iopin.sym} -300 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 240 0 1 {name=p2 lab=VSS}
C {ipin.sym} 520 -180 0 1 {name=p3 lab=INP}
C {ipin.sym} -80 -180 0 0 {name=p4 lab=INN}
C {opin.sym} 980 -60 0 0 {name=p5 lab=OUT}
C {iopin.sym} -240 -300 0 1 {name=p6 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -370 0 0 {name=MPB l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -370 0 0 {name=MPT l=1u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -370 0 0 {name=MPO l=1u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 100 -250 0 0 {name=l1 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MP1 l=2u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -180 0 1 {name=MP2 l=2u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 0 0 1 {name=MN3 l=4u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 20 70 0 0 {name=l3 lab=S3}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN4 l=4u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 420 70 0 0 {name=l4 lab=S4}
C {sg13g2_pr/rppd.sym} 20 120 0 0 {name=RS3 w=1e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=20.1k}
C {sg13g2_pr/rppd.sym} 420 120 0 1 {name=RS4 w=1e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=20.1k}
C {lab_wire.sym} 20 -110 0 0 {name=l5 lab=D1}
C {lab_wire.sym} 490 -90 0 0 {name=l6 lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 0 0 0 {name=MN6 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 -120 2 1 {name=RZ w=1e-6 l=80.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=20.6k}
C {lab_wire.sym} 640 -160 0 0 {name=l7 lab=Z}
C {sg13g2_pr/cap_cmim.sym} 640 -230 2 1 {name=CC model=cap_cmim w=72.6e-6 l=72.6e-6 m=1 spiceprefix=X}
C {ipin.sym} 600 30 0 0 {name=p7 lab=OFF}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 30 0 0 {name=MNC l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -510 0 0 {name=MPD1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -510 0 0 {name=MPD2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 310 0 0 {name=MND1 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 310 0 0 {name=MND2 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 340 310 0 0 {name=RD1 w=1e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=20.1k}
C {sg13g2_pr/rppd.sym} 480 310 0 0 {name=RD2 w=1e-6 l=77.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=20.1k}
