v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2500 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -2500 0 0 0 {name=p2 lab=VSS}
C {ipin.sym} -2500 -640 0 0 {name=p3 lab=XP}
C {ipin.sym} -2500 -600 0 0 {name=p4 lab=XN}
C {ipin.sym} -2500 -560 0 0 {name=p5 lab=YP}
C {ipin.sym} -2500 -520 0 0 {name=p6 lab=YN}
C {opin.sym} -2500 -440 0 0 {name=p7 lab=OP}
C {opin.sym} -2500 -400 0 0 {name=p8 lab=ON}
C {ipin.sym} -2500 -320 0 0 {name=p9 lab=VDA}
C {iopin.sym} -2180 -760 0 0 {name=p10 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} -2200 -860 0 0 {name=MB l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N -2180 -860 -2180 -890 {lab=VDD}
N -2180 -890 -2180 -1000 {lab=VDD}
N -2180 -830 -2180 -760 {lab=IB}
N -2220 -860 -2220 -790 {lab=IB}
N -2220 -790 -2180 -790 {lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} -1020 -680 0 0 {name=MD3 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1000 -680 -1000 -710 {lab=SA}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -680 0 0 {name=MD4 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -200 -680 -200 -710 {lab=SA}
N -1000 -650 -1000 -680 {lab=SA}
N -1000 -710 -1000 -760 {lab=SA}
N -1040 -680 -1040 -760 {lab=SA}
N -200 -650 -200 -680 {lab=SA}
N -200 -710 -200 -760 {lab=SA}
N -240 -680 -240 -760 {lab=SA}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 -680 0 0 {name=M3 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N -800 -680 -800 -710 {lab=SA}
C {lab_pin.sym} -840 -680 0 0 {name=l1 lab=YP}
N -800 -710 -800 -760 {lab=SA}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -680 0 0 {name=M5 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N -600 -680 -600 -710 {lab=SA}
C {lab_pin.sym} -640 -680 0 0 {name=l2 lab=YP}
N -600 -710 -600 -760 {lab=SA}
N -600 -650 -600 -500 {lab=ON}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -680 0 0 {name=M4 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N -400 -680 -400 -710 {lab=SA}
C {lab_pin.sym} -440 -680 0 0 {name=l3 lab=YN}
N -400 -710 -400 -760 {lab=SA}
N -400 -650 -400 -560 {lab=OP}
N -1040 -760 -200 -760 {lab=SA}
C {lab_wire.sym} -720 -760 0 0 {name=l4 sig_type=std_logic lab=SA}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -860 0 0 {name=M9 l=0.5u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N -600 -860 -600 -890 {lab=VDD}
N -600 -890 -600 -1000 {lab=VDD}
N -600 -830 -600 -760 {lab=SA}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 -860 0 0 {name=MD11 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N -800 -860 -800 -890 {lab=VDD}
N -800 -890 -800 -1000 {lab=VDD}
N -800 -830 -800 -860 {lab=VDD}
N -840 -860 -840 -920 {lab=VDD}
N -840 -920 -800 -920 {lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 -150 0 0 {name=M1 l=6u w=5.25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -800 -150 -800 -120 {lab=VSS}
C {lab_pin.sym} -840 -150 0 0 {name=l5 lab=XP}
N -800 -120 -800 0 {lab=VSS}
N -800 -650 -800 -180 {lab=DA}
C {sg13g2_pr/sg13_hv_nmos.sym} -1020 -150 0 0 {name=MD1 l=6u w=2.625u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1000 -150 -1000 -120 {lab=VSS}
N -1000 -180 -1000 -150 {lab=VSS}
N -1000 -120 -1000 0 {lab=VSS}
N -1040 -150 -1040 -60 {lab=VSS}
N -1040 -60 -1000 -60 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -1660 -860 0 0 {name=MRA1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1640 -860 -1640 -890 {lab=VDD}
C {lab_pin.sym} -1680 -860 0 0 {name=l6 lab=IB}
N -1640 -890 -1640 -1000 {lab=VDD}
N -1640 -830 -1640 -760 {lab=CSA}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 -680 0 1 {name=MRA2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1520 -680 -1520 -710 {lab=CSA}
C {sg13g2_pr/sg13_hv_pmos.sym} -1780 -680 0 0 {name=MRA3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1760 -680 -1760 -710 {lab=CSA}
C {lab_pin.sym} -1800 -680 0 0 {name=l7 lab=VDA}
N -1760 -650 -1760 0 {lab=VSS}
N -1760 -710 -1760 -760 {lab=CSA}
N -1520 -710 -1520 -760 {lab=CSA}
N -1760 -760 -1520 -760 {lab=CSA}
C {lab_wire.sym} -1560 -760 0 0 {name=l8 sig_type=std_logic lab=CSA}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 -300 0 1 {name=MRA4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1520 -300 -1520 -270 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 -300 0 0 {name=MRA5 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1280 -300 -1280 -270 {lab=VSS}
N -1520 -270 -1520 0 {lab=VSS}
N -1280 -270 -1280 0 {lab=VSS}
N -1520 -650 -1520 -330 {lab=GA}
N -1480 -300 -1320 -300 {lab=GA}
N -1400 -300 -1400 -360 {lab=GA}
N -1400 -360 -1520 -360 {lab=GA}
C {lab_wire.sym} -1520 -500 0 0 {name=l9 sig_type=std_logic lab=GA}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -860 0 0 {name=MRA6 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1280 -860 -1280 -890 {lab=VDD}
N -1280 -890 -1280 -1000 {lab=VDD}
N -1280 -830 -1280 -330 {lab=TA}
N -1320 -860 -1320 -800 {lab=TA}
N -1320 -800 -1280 -800 {lab=TA}
N -1280 -800 -660 -800 {lab=TA}
N -660 -800 -660 -860 {lab=TA}
N -660 -860 -640 -860 {lab=TA}
C {lab_wire.sym} -1000 -800 0 0 {name=l10 sig_type=std_logic lab=TA}
N -800 -400 -1460 -400 {lab=DA}
N -1460 -400 -1460 -680 {lab=DA}
N -1460 -680 -1480 -680 {lab=DA}
C {lab_wire.sym} -980 -400 0 0 {name=l11 sig_type=std_logic lab=DA}
C {sg13g2_pr/rppd.sym} -1120 -330 0 0 {name=RZA w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3.17k}
N -1120 -400 -1120 -360 {lab=DA}
C {sg13g2_pr/cap_cmim.sym} -1120 -200 0 0 {name=CA model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
N -1120 -300 -1120 -230 {lab=ZA}
C {lab_wire.sym} -1120 -265 0 0 {name=l12 sig_type=std_logic lab=ZA}
N -1120 -170 -1120 0 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -680 0 1 {name=MD5 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 -680 1000 -710 {lab=SB}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -680 0 1 {name=MD6 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 200 -680 200 -710 {lab=SB}
N 1000 -650 1000 -680 {lab=SB}
N 1000 -710 1000 -760 {lab=SB}
N 1040 -680 1040 -760 {lab=SB}
N 200 -650 200 -680 {lab=SB}
N 200 -710 200 -760 {lab=SB}
N 240 -680 240 -760 {lab=SB}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -680 0 1 {name=M6 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 -680 800 -710 {lab=SB}
C {lab_pin.sym} 840 -680 0 1 {name=l13 lab=YP}
N 800 -710 800 -760 {lab=SB}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -680 0 1 {name=M7 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 -680 600 -710 {lab=SB}
C {lab_pin.sym} 640 -680 0 1 {name=l14 lab=YN}
N 600 -710 600 -760 {lab=SB}
N 600 -650 600 -500 {lab=ON}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -680 0 1 {name=M8 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 -680 400 -710 {lab=SB}
C {lab_pin.sym} 440 -680 0 1 {name=l15 lab=YP}
N 400 -710 400 -760 {lab=SB}
N 400 -650 400 -560 {lab=OP}
N 1040 -760 200 -760 {lab=SB}
C {lab_wire.sym} 720 -760 0 1 {name=l16 sig_type=std_logic lab=SB}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -860 0 1 {name=M10 l=0.5u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 -860 600 -890 {lab=VDD}
N 600 -890 600 -1000 {lab=VDD}
N 600 -830 600 -760 {lab=SB}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -150 0 1 {name=M2 l=6u w=5.25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 -150 800 -120 {lab=VSS}
C {lab_pin.sym} 840 -150 0 1 {name=l17 lab=XN}
N 800 -120 800 0 {lab=VSS}
N 800 -650 800 -180 {lab=DB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -860 0 1 {name=MRB1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1640 -860 1640 -890 {lab=VDD}
C {lab_pin.sym} 1680 -860 0 1 {name=l18 lab=IB}
N 1640 -890 1640 -1000 {lab=VDD}
N 1640 -830 1640 -760 {lab=CSB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -680 0 0 {name=MRB2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -680 1520 -710 {lab=CSB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -680 0 1 {name=MRB3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1760 -680 1760 -710 {lab=CSB}
C {lab_pin.sym} 1800 -680 0 1 {name=l19 lab=VDA}
N 1760 -650 1760 0 {lab=VSS}
N 1760 -710 1760 -760 {lab=CSB}
N 1520 -710 1520 -760 {lab=CSB}
N 1760 -760 1520 -760 {lab=CSB}
C {lab_wire.sym} 1560 -760 0 1 {name=l20 sig_type=std_logic lab=CSB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -300 0 0 {name=MRB4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 -300 1520 -270 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -300 0 1 {name=MRB5 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1280 -300 1280 -270 {lab=VSS}
N 1520 -270 1520 0 {lab=VSS}
N 1280 -270 1280 0 {lab=VSS}
N 1520 -650 1520 -330 {lab=GB}
N 1480 -300 1320 -300 {lab=GB}
N 1400 -300 1400 -360 {lab=GB}
N 1400 -360 1520 -360 {lab=GB}
C {lab_wire.sym} 1520 -500 0 1 {name=l21 sig_type=std_logic lab=GB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -860 0 1 {name=MRB6 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1280 -860 1280 -890 {lab=VDD}
N 1280 -890 1280 -1000 {lab=VDD}
N 1280 -830 1280 -330 {lab=TB}
N 1320 -860 1320 -800 {lab=TB}
N 1320 -800 1280 -800 {lab=TB}
N 1280 -800 660 -800 {lab=TB}
N 660 -800 660 -860 {lab=TB}
N 660 -860 640 -860 {lab=TB}
C {lab_wire.sym} 1000 -800 0 1 {name=l22 sig_type=std_logic lab=TB}
N 800 -400 1460 -400 {lab=DB}
N 1460 -400 1460 -680 {lab=DB}
N 1460 -680 1480 -680 {lab=DB}
C {lab_wire.sym} 980 -400 0 1 {name=l23 sig_type=std_logic lab=DB}
C {sg13g2_pr/rppd.sym} 1120 -330 0 1 {name=RZB w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3.17k}
N 1120 -400 1120 -360 {lab=DB}
C {sg13g2_pr/cap_cmim.sym} 1120 -200 0 1 {name=CB model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
N 1120 -300 1120 -230 {lab=ZB}
C {lab_wire.sym} 1120 -265 0 1 {name=l24 sig_type=std_logic lab=ZB}
N 1120 -170 1120 0 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 -680 0 0 {name=MD7 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2800 -680 2800 -710 {lab=SC}
C {sg13g2_pr/sg13_hv_pmos.sym} 3580 -680 0 0 {name=MD8 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3600 -680 3600 -710 {lab=SC}
N 2800 -650 2800 -680 {lab=SC}
N 2800 -710 2800 -760 {lab=SC}
N 2760 -680 2760 -760 {lab=SC}
N 3600 -650 3600 -680 {lab=SC}
N 3600 -710 3600 -760 {lab=SC}
N 3560 -680 3560 -760 {lab=SC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 -680 0 0 {name=M13 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3000 -680 3000 -710 {lab=SC}
C {lab_pin.sym} 2960 -680 0 0 {name=l25 lab=YN}
N 3000 -710 3000 -760 {lab=SC}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 -680 0 0 {name=M15 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3200 -680 3200 -710 {lab=SC}
C {lab_pin.sym} 3160 -680 0 0 {name=l26 lab=YN}
N 3200 -710 3200 -760 {lab=SC}
N 3200 -650 3200 -500 {lab=ON}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 -680 0 0 {name=M14 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3400 -680 3400 -710 {lab=SC}
C {lab_pin.sym} 3360 -680 0 0 {name=l27 lab=YP}
N 3400 -710 3400 -760 {lab=SC}
N 3400 -650 3400 -560 {lab=OP}
N 2760 -760 3600 -760 {lab=SC}
C {lab_wire.sym} 3080 -760 0 0 {name=l28 sig_type=std_logic lab=SC}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 -860 0 0 {name=M19 l=0.5u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3200 -860 3200 -890 {lab=VDD}
N 3200 -890 3200 -1000 {lab=VDD}
N 3200 -830 3200 -760 {lab=SC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 -150 0 0 {name=M11 l=6u w=5.25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3000 -150 3000 -120 {lab=VSS}
C {lab_pin.sym} 2960 -150 0 0 {name=l29 lab=XN}
N 3000 -120 3000 0 {lab=VSS}
N 3000 -650 3000 -180 {lab=DC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -860 0 0 {name=MRC1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2160 -860 2160 -890 {lab=VDD}
C {lab_pin.sym} 2120 -860 0 0 {name=l30 lab=IB}
N 2160 -890 2160 -1000 {lab=VDD}
N 2160 -830 2160 -760 {lab=CSC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -680 0 1 {name=MRC2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2280 -680 2280 -710 {lab=CSC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -680 0 0 {name=MRC3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2040 -680 2040 -710 {lab=CSC}
C {lab_pin.sym} 2000 -680 0 0 {name=l31 lab=VDA}
N 2040 -650 2040 0 {lab=VSS}
N 2040 -710 2040 -760 {lab=CSC}
N 2280 -710 2280 -760 {lab=CSC}
N 2040 -760 2280 -760 {lab=CSC}
C {lab_wire.sym} 2240 -760 0 0 {name=l32 sig_type=std_logic lab=CSC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -300 0 1 {name=MRC4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2280 -300 2280 -270 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -300 0 0 {name=MRC5 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2520 -300 2520 -270 {lab=VSS}
N 2280 -270 2280 0 {lab=VSS}
N 2520 -270 2520 0 {lab=VSS}
N 2280 -650 2280 -330 {lab=GC}
N 2320 -300 2480 -300 {lab=GC}
N 2400 -300 2400 -360 {lab=GC}
N 2400 -360 2280 -360 {lab=GC}
C {lab_wire.sym} 2280 -500 0 0 {name=l33 sig_type=std_logic lab=GC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -860 0 0 {name=MRC6 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2520 -860 2520 -890 {lab=VDD}
N 2520 -890 2520 -1000 {lab=VDD}
N 2520 -830 2520 -330 {lab=TC}
N 2480 -860 2480 -800 {lab=TC}
N 2480 -800 2520 -800 {lab=TC}
N 2520 -800 3140 -800 {lab=TC}
N 3140 -800 3140 -860 {lab=TC}
N 3140 -860 3160 -860 {lab=TC}
C {lab_wire.sym} 2800 -800 0 0 {name=l34 sig_type=std_logic lab=TC}
N 3000 -400 2340 -400 {lab=DC}
N 2340 -400 2340 -680 {lab=DC}
N 2340 -680 2320 -680 {lab=DC}
C {lab_wire.sym} 2820 -400 0 0 {name=l35 sig_type=std_logic lab=DC}
C {sg13g2_pr/rppd.sym} 2680 -330 0 0 {name=RZC w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3.17k}
N 2680 -400 2680 -360 {lab=DC}
C {sg13g2_pr/cap_cmim.sym} 2680 -200 0 0 {name=CC model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
N 2680 -300 2680 -230 {lab=ZC}
C {lab_wire.sym} 2680 -265 0 0 {name=l36 sig_type=std_logic lab=ZC}
N 2680 -170 2680 0 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4820 -680 0 1 {name=MD9 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4800 -680 4800 -710 {lab=SD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4020 -680 0 1 {name=MD10 l=5.4u w=4.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4000 -680 4000 -710 {lab=SD}
N 4800 -650 4800 -680 {lab=SD}
N 4800 -710 4800 -760 {lab=SD}
N 4840 -680 4840 -760 {lab=SD}
N 4000 -650 4000 -680 {lab=SD}
N 4000 -710 4000 -760 {lab=SD}
N 4040 -680 4040 -760 {lab=SD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 -680 0 1 {name=M16 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4600 -680 4600 -710 {lab=SD}
C {lab_pin.sym} 4640 -680 0 1 {name=l37 lab=YN}
N 4600 -710 4600 -760 {lab=SD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 -680 0 1 {name=M17 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4400 -680 4400 -710 {lab=SD}
C {lab_pin.sym} 4440 -680 0 1 {name=l38 lab=YP}
N 4400 -710 4400 -760 {lab=SD}
N 4400 -650 4400 -500 {lab=ON}
C {sg13g2_pr/sg13_hv_pmos.sym} 4220 -680 0 1 {name=M18 l=5.4u w=9.3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4200 -680 4200 -710 {lab=SD}
C {lab_pin.sym} 4240 -680 0 1 {name=l39 lab=YN}
N 4200 -710 4200 -760 {lab=SD}
N 4200 -650 4200 -560 {lab=OP}
N 4840 -760 4000 -760 {lab=SD}
C {lab_wire.sym} 4520 -760 0 1 {name=l40 sig_type=std_logic lab=SD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 -860 0 1 {name=M20 l=0.5u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4400 -860 4400 -890 {lab=VDD}
N 4400 -890 4400 -1000 {lab=VDD}
N 4400 -830 4400 -760 {lab=SD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 -860 0 1 {name=MD12 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4600 -860 4600 -890 {lab=VDD}
N 4600 -890 4600 -1000 {lab=VDD}
N 4600 -830 4600 -860 {lab=VDD}
N 4640 -860 4640 -920 {lab=VDD}
N 4640 -920 4600 -920 {lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 -150 0 1 {name=M12 l=6u w=5.25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4600 -150 4600 -120 {lab=VSS}
C {lab_pin.sym} 4640 -150 0 1 {name=l41 lab=XP}
N 4600 -120 4600 0 {lab=VSS}
N 4600 -650 4600 -180 {lab=DD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4820 -150 0 1 {name=MD2 l=6u w=2.625u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4800 -150 4800 -120 {lab=VSS}
N 4800 -180 4800 -150 {lab=VSS}
N 4800 -120 4800 0 {lab=VSS}
N 4840 -150 4840 -60 {lab=VSS}
N 4840 -60 4800 -60 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5460 -860 0 1 {name=MRD1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5440 -860 5440 -890 {lab=VDD}
C {lab_pin.sym} 5480 -860 0 1 {name=l42 lab=IB}
N 5440 -890 5440 -1000 {lab=VDD}
N 5440 -830 5440 -760 {lab=CSD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -680 0 0 {name=MRD2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5320 -680 5320 -710 {lab=CSD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5580 -680 0 1 {name=MRD3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5560 -680 5560 -710 {lab=CSD}
C {lab_pin.sym} 5600 -680 0 1 {name=l43 lab=VDA}
N 5560 -650 5560 0 {lab=VSS}
N 5560 -710 5560 -760 {lab=CSD}
N 5320 -710 5320 -760 {lab=CSD}
N 5560 -760 5320 -760 {lab=CSD}
C {lab_wire.sym} 5360 -760 0 1 {name=l44 sig_type=std_logic lab=CSD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 -300 0 0 {name=MRD4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5320 -300 5320 -270 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -300 0 1 {name=MRD5 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5080 -300 5080 -270 {lab=VSS}
N 5320 -270 5320 0 {lab=VSS}
N 5080 -270 5080 0 {lab=VSS}
N 5320 -650 5320 -330 {lab=GD}
N 5280 -300 5120 -300 {lab=GD}
N 5200 -300 5200 -360 {lab=GD}
N 5200 -360 5320 -360 {lab=GD}
C {lab_wire.sym} 5320 -500 0 1 {name=l45 sig_type=std_logic lab=GD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -860 0 1 {name=MRD6 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5080 -860 5080 -890 {lab=VDD}
N 5080 -890 5080 -1000 {lab=VDD}
N 5080 -830 5080 -330 {lab=TD}
N 5120 -860 5120 -800 {lab=TD}
N 5120 -800 5080 -800 {lab=TD}
N 5080 -800 4460 -800 {lab=TD}
N 4460 -800 4460 -860 {lab=TD}
N 4460 -860 4440 -860 {lab=TD}
C {lab_wire.sym} 4800 -800 0 1 {name=l46 sig_type=std_logic lab=TD}
N 4600 -400 5260 -400 {lab=DD}
N 5260 -400 5260 -680 {lab=DD}
N 5260 -680 5280 -680 {lab=DD}
C {lab_wire.sym} 4780 -400 0 1 {name=l47 sig_type=std_logic lab=DD}
C {sg13g2_pr/rppd.sym} 4920 -330 0 1 {name=RZD w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3.17k}
N 4920 -400 4920 -360 {lab=DD}
C {sg13g2_pr/cap_cmim.sym} 4920 -200 0 1 {name=CD model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
N 4920 -300 4920 -230 {lab=ZD}
C {lab_wire.sym} 4920 -265 0 1 {name=l48 sig_type=std_logic lab=ZD}
N 4920 -170 4920 0 {lab=VSS}
N -400 -560 400 -560 {lab=OP}
C {lab_pin.sym} 400 -560 0 1 {name=l49 lab=OP}
N -600 -500 600 -500 {lab=ON}
C {lab_pin.sym} 600 -500 0 1 {name=l50 lab=ON}
N 3400 -560 4200 -560 {lab=OP}
C {lab_pin.sym} 4200 -560 0 1 {name=l51 lab=OP}
N 3200 -500 4400 -500 {lab=ON}
C {lab_pin.sym} 4400 -500 0 1 {name=l52 lab=ON}
C {sg13g2_pr/rppd.sym} 6000 -460 0 0 {name=R1A w=2e-6 l=26.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3.44k}
C {sg13g2_pr/rppd.sym} 6000 -330 0 0 {name=R1B w=2e-6 l=26.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3.44k}
N 6000 -490 6000 -540 {lab=OP}
C {lab_pin.sym} 6000 -540 0 1 {name=l53 lab=OP}
N 6000 -430 6000 -360 {lab=OP1}
C {lab_wire.sym} 6000 -395 0 0 {name=l54 sig_type=std_logic lab=OP1}
N 6000 -300 6000 0 {lab=VSS}
C {sg13g2_pr/rppd.sym} 6200 -460 0 0 {name=R2A w=2e-6 l=26.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3.44k}
C {sg13g2_pr/rppd.sym} 6200 -330 0 0 {name=R2B w=2e-6 l=26.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3.44k}
N 6200 -490 6200 -540 {lab=ON}
C {lab_pin.sym} 6200 -540 0 1 {name=l55 lab=ON}
N 6200 -430 6200 -360 {lab=ON1}
C {lab_wire.sym} 6200 -395 0 0 {name=l56 sig_type=std_logic lab=ON1}
N 6200 -300 6200 0 {lab=VSS}
C {sg13g2_pr/rppd.sym} 5800 -330 0 0 {name=RD1 w=2e-6 l=26.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3.44k}
N 5800 -360 5800 -400 {lab=VSS}
N 5800 -400 5740 -400 {lab=VSS}
N 5740 -400 5740 0 {lab=VSS}
N 5800 -300 5800 0 {lab=VSS}
C {sg13g2_pr/rppd.sym} 6400 -330 0 0 {name=RD2 w=2e-6 l=26.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=3.44k}
N 6400 -360 6400 -400 {lab=VSS}
N 6400 -400 6460 -400 {lab=VSS}
N 6460 -400 6460 0 {lab=VSS}
N 6400 -300 6400 0 {lab=VSS}
N -2500 -1000 5440 -1000 {lab=VDD}
N -2500 0 6460 0 {lab=VSS}
T {M1, M2, M11, M12: betan 45
uA/V2 per core, long L for
flicker noise} -680 -185 0 0 0.3 0.3 {}
T {M3 to M8, M13 to M18: betap 20
uA/V2 per core, k 1.50, W*L 50
um2 for offset} -785 -475 0 0 0.3 0.3 {}
T {M9, M10, M19, M20: Vov under
0.2 V at the cold peak current} -470 -895 0 0 0.3 0.3 {}
T {R1A to R2B: 6.9 kOhm per load,
betap*RL 0.27 V at 27 C over both
cores keeps OP low at -40 C} 5830 -650 0 0 0.3 0.3 {}
T {MRA1 to MRD1: 2.5 uA, 1:4 with
the IB diode} -1625 -975 0 0 0.3 0.3 {}
T {MRA2 to MRD2: wide
for weak inversion,
own well} -1445 -655 0 0 0.3 0.3 {}
T {MRA3 to MRD3: 4 fingers so the
drain node sits near VDA at rest} -2115 -705 0 0 0.3 0.3 {}
T {MRA4 to MRD4: short L,
small gate load} -1742 -230 0 0 0.3 0.3 {}
T {MRA5 to MRD5: 4 diode
fingers, above 1:4 in
current because the drain
sits on the tail gate} -1497 -230 0 0 0.3 0.3 {}
T {MRA6 to MRD6: 1:20 with the
tail, low current} -1170 -895 0 0 0.3 0.3 {}
T {RZA to RZD: 3.2 kOhm,
zero near 7 MHz for
phase margin} -990 -385 0 0 0.3 0.3 {}
T {CA to CD: 7.4 pF,
dominant pole of the
drain node loop} -1000 -262 0 0 0.3 0.3 {}
T {MB: 10 uA drawn out of IB,
one finger per pair tail} -2090 -895 0 0 0.3 0.3 {}
T {MD1 to MD12, RD1, RD2:
row end dummies, off} -1100 -635 0 0 0.3 0.3 {}
T {Typed out by xschem/multiplier_sch.tcl. Edit the script, not this file.} -2500 -1300 0 0 0.4 0.4 {}
T {The second core takes both ports inverted and cancels the V12*V34^2 term of mobility reduction.} -2500 -1220 0 0 0.3 0.3 {}
T {first core} -200 -1100 0 0 0.4 0.4 {}
T {second core} 3600 -1100 0 0 0.4 0.4 {}
T {loads} 5800 -1100 0 0 0.4 0.4 {}
T {bias input} -2300 -1100 0 0 0.4 0.4 {}
