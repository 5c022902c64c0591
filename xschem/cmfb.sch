v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB of the integrator OTA} -300 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=OUTN}
C {opin.sym} -300 -220 0 0 {name=p3 lab=CMFB}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=VBT}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=P1B}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=P2B}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VCM}
T {VDD/2, 0.60 V at 1.2 V, about 8 uA} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=0.5u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=VCM}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C0 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=VSS}
T {holds VCM while the refresh caps share charge} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1P model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=OUTP}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=CMFB}
T {0.15 pF, small load on the integrator output} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1N model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=OUTN}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=CMFB}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C2P model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=AP}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C2N model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=AN}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=BN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 260 0 0 {name=XI1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 260 0 0 {name=l15 lab=P1B}
C {lab_pin.sym} 340 260 0 0 {name=l16 lab=P1}
T {true phases for the nMOS halves} 340 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 260 0 0 {name=XI2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 260 0 0 {name=l17 lab=P2B}
C {lab_pin.sym} 640 260 0 0 {name=l18 lab=P2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l19 lab=VCM}
C {lab_pin.sym} 880 260 0 0 {name=l20 lab=P1}
C {lab_pin.sym} 920 290 0 0 {name=l21 lab=AP}
C {lab_pin.sym} 920 260 0 0 {name=l22 lab=VSS}
T {transmission gates, since at 1.08 V and -40 C a node near VDD/2 turns neither a lone nMOS nor a lone pMOS on} 940 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l23 lab=VCM}
C {lab_pin.sym} 1180 260 0 0 {name=l24 lab=P1B}
C {lab_pin.sym} 1220 290 0 0 {name=l25 lab=AP}
C {lab_pin.sym} 1220 260 0 0 {name=l26 lab=VDD}
T {matched to the nMOS half} 1240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l27 lab=VBT}
C {lab_pin.sym} 1480 260 0 0 {name=l28 lab=P1}
C {lab_pin.sym} 1520 290 0 0 {name=l29 lab=BP}
C {lab_pin.sym} 1520 260 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l31 lab=VBT}
C {lab_pin.sym} -20 520 0 0 {name=l32 lab=P1B}
C {lab_pin.sym} 20 550 0 0 {name=l33 lab=BP}
C {lab_pin.sym} 20 520 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l35 lab=VCM}
C {lab_pin.sym} 280 520 0 0 {name=l36 lab=P1}
C {lab_pin.sym} 320 550 0 0 {name=l37 lab=AN}
C {lab_pin.sym} 320 520 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l39 lab=VCM}
C {lab_pin.sym} 580 520 0 0 {name=l40 lab=P1B}
C {lab_pin.sym} 620 550 0 0 {name=l41 lab=AN}
C {lab_pin.sym} 620 520 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l43 lab=VBT}
C {lab_pin.sym} 880 520 0 0 {name=l44 lab=P1}
C {lab_pin.sym} 920 550 0 0 {name=l45 lab=BN}
C {lab_pin.sym} 920 520 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l47 lab=VBT}
C {lab_pin.sym} 1180 520 0 0 {name=l48 lab=P1B}
C {lab_pin.sym} 1220 550 0 0 {name=l49 lab=BN}
C {lab_pin.sym} 1220 520 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l51 lab=OUTP}
C {lab_pin.sym} 1480 520 0 0 {name=l52 lab=P2}
C {lab_pin.sym} 1520 550 0 0 {name=l53 lab=AP}
C {lab_pin.sym} 1520 520 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l55 lab=OUTP}
C {lab_pin.sym} -20 780 0 0 {name=l56 lab=P2B}
C {lab_pin.sym} 20 810 0 0 {name=l57 lab=AP}
C {lab_pin.sym} 20 780 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l59 lab=CMFB}
C {lab_pin.sym} 280 780 0 0 {name=l60 lab=P2}
C {lab_pin.sym} 320 810 0 0 {name=l61 lab=BP}
C {lab_pin.sym} 320 780 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l63 lab=CMFB}
C {lab_pin.sym} 580 780 0 0 {name=l64 lab=P2B}
C {lab_pin.sym} 620 810 0 0 {name=l65 lab=BP}
C {lab_pin.sym} 620 780 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l67 lab=OUTN}
C {lab_pin.sym} 880 780 0 0 {name=l68 lab=P2}
C {lab_pin.sym} 920 810 0 0 {name=l69 lab=AN}
C {lab_pin.sym} 920 780 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l71 lab=OUTN}
C {lab_pin.sym} 1180 780 0 0 {name=l72 lab=P2B}
C {lab_pin.sym} 1220 810 0 0 {name=l73 lab=AN}
C {lab_pin.sym} 1220 780 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l75 lab=CMFB}
C {lab_pin.sym} 1480 780 0 0 {name=l76 lab=P2}
C {lab_pin.sym} 1520 810 0 0 {name=l77 lab=BN}
C {lab_pin.sym} 1520 780 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l79 lab=CMFB}
C {lab_pin.sym} -20 1040 0 0 {name=l80 lab=P2B}
C {lab_pin.sym} 20 1070 0 0 {name=l81 lab=BN}
C {lab_pin.sym} 20 1040 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 300 1040 0 0 {name=W1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1010 0 0 {name=l83 lab=CMFB}
C {lab_pin.sym} 300 1070 0 0 {name=l84 lab=VSS}
