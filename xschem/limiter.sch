v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Limiter: three CML stages with AC-coupled cross pairs, AC coupling between stages, CMOS LO drivers with a tone-gated rest state} -400 -460 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -260 0 0 {name=p2 lab=LOP}
C {opin.sym} -400 -220 0 0 {name=p3 lab=LON}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
T {bias} -400 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {IB diode, 10 uA a unit} 10 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPB0 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
T {wide for a small Vdsat at 1.08 V} 530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPB1 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vb}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
T {20 uA into the gate bias} 790 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MBD l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vb}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=vb}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vbs}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
T {pair replica at the pair density} 1050 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RBS w=1u l=15u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 lab=vbs}
C {lab_pin.sym} 1300 30 0 0 {name=l22 lab=VSS}
T {0.08 V of tail headroom} 1320 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l23 lab=vb}
C {lab_pin.sym} 1560 30 0 0 {name=l24 lab=VSS}
T {AC ground of the reference input} 1580 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 0 0 0 {name=CIN model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=IN}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=g1p}
T {input coupling, about 30x the stage 1 input} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=RIN w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l27 lab=g1p}
C {lab_pin.sym} 2080 30 0 0 {name=l28 lab=vb}
T {21k, corner far below 2.4 GHz} 2100 -70 0 0 0.2 0.2 {}
T {temperature-rising cross-pair current} -400 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MW l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l29 lab=px}
C {lab_pin.sym} -20 150 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 20 180 0 0 {name=l31 lab=sw}
C {lab_pin.sym} 20 150 0 0 {name=l32 lab=VSS}
T {Widlar output, rises with T} 10 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 150 0 0 {name=RW w=1u l=18u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 260 120 0 0 {name=l33 lab=sw}
C {lab_pin.sym} 260 180 0 0 {name=l34 lab=VSS}
T {4.7k sets about 10 uA at tt} 280 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 150 0 0 {name=MPX l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 120 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 500 150 0 0 {name=l36 lab=px}
C {lab_pin.sym} 540 180 0 0 {name=l37 lab=px}
C {lab_pin.sym} 540 150 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 150 0 0 {name=MPY l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 120 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 760 150 0 0 {name=l40 lab=px}
C {lab_pin.sym} 800 180 0 0 {name=l41 lab=xb}
C {lab_pin.sym} 800 150 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 150 0 0 {name=MXB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 120 0 0 {name=l43 lab=xb}
C {lab_pin.sym} 1020 150 0 0 {name=l44 lab=xb}
C {lab_pin.sym} 1060 180 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1060 150 0 0 {name=l46 lab=VSS}
T {It keeps gm x R of the cross pairs near its cold value when hot, where the resistor stages lose gain.} 1300 140 0 0 0.2 0.2 {}
T {stage 1} -400 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M1P l=0.13u w=5.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l47 lab=o1n}
C {lab_pin.sym} -20 480 0 0 {name=l48 lab=g1p}
C {lab_pin.sym} 20 510 0 0 {name=l49 lab=t1}
C {lab_pin.sym} 20 480 0 0 {name=l50 lab=VSS}
T {38 uA/um, 30 GHz fT or more} 10 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=M1N l=0.13u w=5.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l51 lab=o1p}
C {lab_pin.sym} 240 480 0 0 {name=l52 lab=vb}
C {lab_pin.sym} 280 510 0 0 {name=l53 lab=t1}
C {lab_pin.sym} 280 480 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MT1 l=0.5u w=4u ng=1 m=42 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l55 lab=t1}
C {lab_pin.sym} 500 480 0 0 {name=l56 lab=IB}
C {lab_pin.sym} 540 510 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 540 480 0 0 {name=l58 lab=VSS}
T {420 uA tail} 530 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 480 0 0 {name=R1P w=1u l=8.8u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 450 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 780 510 0 0 {name=l60 lab=o1p}
T {2.29k, 0.54 V drop} 800 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 480 0 0 {name=R1N w=1u l=8.8u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 450 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1040 510 0 0 {name=l62 lab=o1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 480 0 0 {name=MX1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 0 {name=l63 lab=o1p}
C {lab_pin.sym} 1280 480 0 0 {name=l64 lab=x1p}
C {lab_pin.sym} 1320 510 0 0 {name=l65 lab=tx1}
C {lab_pin.sym} 1320 480 0 0 {name=l66 lab=VSS}
T {cross pair, gm x R at most 0.7} 1310 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 480 0 0 {name=MX1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 450 0 0 {name=l67 lab=o1n}
C {lab_pin.sym} 1540 480 0 0 {name=l68 lab=x1n}
C {lab_pin.sym} 1580 510 0 0 {name=l69 lab=tx1}
C {lab_pin.sym} 1580 480 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 480 0 0 {name=MTX1 l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 450 0 0 {name=l71 lab=tx1}
C {lab_pin.sym} 1800 480 0 0 {name=l72 lab=IB}
C {lab_pin.sym} 1840 510 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1840 480 0 0 {name=l74 lab=VSS}
T {20 uA fixed} 1830 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 480 0 0 {name=MTP1 l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 450 0 0 {name=l75 lab=tx1}
C {lab_pin.sym} 2060 480 0 0 {name=l76 lab=xb}
C {lab_pin.sym} 2100 510 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 2100 480 0 0 {name=l78 lab=VSS}
T {3 units from the Widlar mirror} 2090 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 650 0 0 {name=CX1P model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 620 0 0 {name=l79 lab=o1n}
C {lab_pin.sym} 0 680 0 0 {name=l80 lab=x1p}
T {cross gates AC coupled, so the pair needs no headroom} 20 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 650 0 0 {name=CX1N model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 620 0 0 {name=l81 lab=o1p}
C {lab_pin.sym} 260 680 0 0 {name=l82 lab=x1n}
C {sg13g2_pr/rppd.sym} 520 650 0 0 {name=RX1P w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 520 620 0 0 {name=l83 lab=x1p}
C {lab_pin.sym} 520 680 0 0 {name=l84 lab=vb}
C {sg13g2_pr/rppd.sym} 780 650 0 0 {name=RX1N w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 620 0 0 {name=l85 lab=x1n}
C {lab_pin.sym} 780 680 0 0 {name=l86 lab=vb}
C {sg13g2_pr/cap_cmim.sym} 1820 650 0 0 {name=C1P model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 620 0 0 {name=l87 lab=o1p}
C {lab_pin.sym} 1820 680 0 0 {name=l88 lab=g2p}
T {interstage coupling, offset stops here} 1840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 650 0 0 {name=C1N model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 620 0 0 {name=l89 lab=o1n}
C {lab_pin.sym} 2080 680 0 0 {name=l90 lab=g2n}
C {sg13g2_pr/rppd.sym} 2340 650 0 0 {name=RG2P w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2340 620 0 0 {name=l91 lab=g2p}
C {lab_pin.sym} 2340 680 0 0 {name=l92 lab=vb}
C {sg13g2_pr/rppd.sym} 2600 650 0 0 {name=RG2N w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 620 0 0 {name=l93 lab=g2n}
C {lab_pin.sym} 2600 680 0 0 {name=l94 lab=vb}
T {stage 2} -400 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M2P l=0.13u w=5.3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l95 lab=o2n}
C {lab_pin.sym} -20 960 0 0 {name=l96 lab=g2p}
C {lab_pin.sym} 20 990 0 0 {name=l97 lab=t2}
C {lab_pin.sym} 20 960 0 0 {name=l98 lab=VSS}
T {60 uA/um, 30 GHz fT or more} 10 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=M2N l=0.13u w=5.3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 0 {name=l99 lab=o2p}
C {lab_pin.sym} 240 960 0 0 {name=l100 lab=g2n}
C {lab_pin.sym} 280 990 0 0 {name=l101 lab=t2}
C {lab_pin.sym} 280 960 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=MT2 l=0.5u w=4u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l103 lab=t2}
C {lab_pin.sym} 500 960 0 0 {name=l104 lab=IB}
C {lab_pin.sym} 540 990 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 540 960 0 0 {name=l106 lab=VSS}
T {640 uA tail} 530 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 960 0 0 {name=R2P w=1u l=5.6u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 930 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 780 990 0 0 {name=l108 lab=o2p}
T {1.46k, 0.55 V drop} 800 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 960 0 0 {name=R2N w=1u l=5.6u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 930 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1040 990 0 0 {name=l110 lab=o2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 960 0 0 {name=MX2P l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 0 {name=l111 lab=o2p}
C {lab_pin.sym} 1280 960 0 0 {name=l112 lab=x2p}
C {lab_pin.sym} 1320 990 0 0 {name=l113 lab=tx2}
C {lab_pin.sym} 1320 960 0 0 {name=l114 lab=VSS}
T {cross pair, gm x R at most 0.7} 1310 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 960 0 0 {name=MX2N l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 930 0 0 {name=l115 lab=o2n}
C {lab_pin.sym} 1540 960 0 0 {name=l116 lab=x2n}
C {lab_pin.sym} 1580 990 0 0 {name=l117 lab=tx2}
C {lab_pin.sym} 1580 960 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 960 0 0 {name=MTX2 l=0.5u w=4u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 930 0 0 {name=l119 lab=tx2}
C {lab_pin.sym} 1800 960 0 0 {name=l120 lab=IB}
C {lab_pin.sym} 1840 990 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1840 960 0 0 {name=l122 lab=VSS}
T {90 uA fixed} 1830 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 960 0 0 {name=MTP2 l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 930 0 0 {name=l123 lab=tx2}
C {lab_pin.sym} 2060 960 0 0 {name=l124 lab=xb}
C {lab_pin.sym} 2100 990 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 2100 960 0 0 {name=l126 lab=VSS}
T {3 units from the Widlar mirror} 2090 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1130 0 0 {name=CX2P model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1100 0 0 {name=l127 lab=o2n}
C {lab_pin.sym} 0 1160 0 0 {name=l128 lab=x2p}
T {cross gates AC coupled, so the pair needs no headroom} 20 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1130 0 0 {name=CX2N model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1100 0 0 {name=l129 lab=o2p}
C {lab_pin.sym} 260 1160 0 0 {name=l130 lab=x2n}
C {sg13g2_pr/rppd.sym} 520 1130 0 0 {name=RX2P w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1100 0 0 {name=l131 lab=x2p}
C {lab_pin.sym} 520 1160 0 0 {name=l132 lab=vb}
C {sg13g2_pr/rppd.sym} 780 1130 0 0 {name=RX2N w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1100 0 0 {name=l133 lab=x2n}
C {lab_pin.sym} 780 1160 0 0 {name=l134 lab=vb}
C {sg13g2_pr/cap_cmim.sym} 1040 1130 0 0 {name=CN2P model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1100 0 0 {name=l135 lab=g2p}
C {lab_pin.sym} 1040 1160 0 0 {name=l136 lab=o2p}
T {cross-connected, cancels more than the Miller capacitance} 1060 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1130 0 0 {name=CN2N model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1100 0 0 {name=l137 lab=g2n}
C {lab_pin.sym} 1300 1160 0 0 {name=l138 lab=o2n}
C {sg13g2_pr/cap_cmim.sym} 1820 1130 0 0 {name=C2P model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1100 0 0 {name=l139 lab=o2p}
C {lab_pin.sym} 1820 1160 0 0 {name=l140 lab=g3p}
T {interstage coupling, offset stops here} 1840 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 1130 0 0 {name=C2N model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 1100 0 0 {name=l141 lab=o2n}
C {lab_pin.sym} 2080 1160 0 0 {name=l142 lab=g3n}
C {sg13g2_pr/rppd.sym} 2340 1130 0 0 {name=RG3P w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2340 1100 0 0 {name=l143 lab=g3p}
C {lab_pin.sym} 2340 1160 0 0 {name=l144 lab=vb}
C {sg13g2_pr/rppd.sym} 2600 1130 0 0 {name=RG3N w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1100 0 0 {name=l145 lab=g3n}
C {lab_pin.sym} 2600 1160 0 0 {name=l146 lab=vb}
T {stage 3} -400 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M3P l=0.13u w=5.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l147 lab=o3n}
C {lab_pin.sym} -20 1440 0 0 {name=l148 lab=g3p}
C {lab_pin.sym} 20 1470 0 0 {name=l149 lab=t3}
C {lab_pin.sym} 20 1440 0 0 {name=l150 lab=VSS}
T {45 uA/um, 30 GHz fT or more} 10 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1440 0 0 {name=M3N l=0.13u w=5.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1410 0 0 {name=l151 lab=o3p}
C {lab_pin.sym} 240 1440 0 0 {name=l152 lab=g3n}
C {lab_pin.sym} 280 1470 0 0 {name=l153 lab=t3}
C {lab_pin.sym} 280 1440 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=MT3 l=0.5u w=4u ng=1 m=51 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 0 {name=l155 lab=t3}
C {lab_pin.sym} 500 1440 0 0 {name=l156 lab=IB}
C {lab_pin.sym} 540 1470 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 540 1440 0 0 {name=l158 lab=VSS}
T {510 uA tail} 530 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1440 0 0 {name=R3P w=1u l=7.7u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1410 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 780 1470 0 0 {name=l160 lab=o3p}
T {2.00k, 0.58 V drop} 800 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1440 0 0 {name=R3N w=1u l=7.7u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1410 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 1040 1470 0 0 {name=l162 lab=o3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1440 0 0 {name=MX3P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1410 0 0 {name=l163 lab=o3p}
C {lab_pin.sym} 1280 1440 0 0 {name=l164 lab=x3p}
C {lab_pin.sym} 1320 1470 0 0 {name=l165 lab=tx3}
C {lab_pin.sym} 1320 1440 0 0 {name=l166 lab=VSS}
T {cross pair, gm x R at most 0.7} 1310 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1440 0 0 {name=MX3N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1410 0 0 {name=l167 lab=o3n}
C {lab_pin.sym} 1540 1440 0 0 {name=l168 lab=x3n}
C {lab_pin.sym} 1580 1470 0 0 {name=l169 lab=tx3}
C {lab_pin.sym} 1580 1440 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1440 0 0 {name=MTX3 l=0.5u w=4u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1410 0 0 {name=l171 lab=tx3}
C {lab_pin.sym} 1800 1440 0 0 {name=l172 lab=IB}
C {lab_pin.sym} 1840 1470 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 1840 1440 0 0 {name=l174 lab=VSS}
T {70 uA fixed} 1830 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1610 0 0 {name=CX3P model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1580 0 0 {name=l175 lab=o3n}
C {lab_pin.sym} 0 1640 0 0 {name=l176 lab=x3p}
T {cross gates AC coupled, so the pair needs no headroom} 20 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1610 0 0 {name=CX3N model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1580 0 0 {name=l177 lab=o3p}
C {lab_pin.sym} 260 1640 0 0 {name=l178 lab=x3n}
C {sg13g2_pr/rppd.sym} 520 1610 0 0 {name=RX3P w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1580 0 0 {name=l179 lab=x3p}
C {lab_pin.sym} 520 1640 0 0 {name=l180 lab=vb}
C {sg13g2_pr/rppd.sym} 780 1610 0 0 {name=RX3N w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1580 0 0 {name=l181 lab=x3n}
C {lab_pin.sym} 780 1640 0 0 {name=l182 lab=vb}
C {sg13g2_pr/cap_cmim.sym} 1040 1610 0 0 {name=CN3P model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1580 0 0 {name=l183 lab=g3p}
C {lab_pin.sym} 1040 1640 0 0 {name=l184 lab=o3p}
T {cross-connected, cancels more than the Miller capacitance} 1060 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1610 0 0 {name=CN3N model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1580 0 0 {name=l185 lab=g3n}
C {lab_pin.sym} 1300 1640 0 0 {name=l186 lab=o3n}
T {LO drivers} -400 1860 0 0 0.3 0.3 {}
T {Each first inverter has its nMOS and pMOS gates coupled separately and biased apart around the replica trip point, which keeps it fast at ss, -40 C and 1.08 V.} -400 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CDPN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l187 lab=o3n}
C {lab_pin.sym} 0 2030 0 0 {name=l188 lab=apn}
T {20x the inverter gate} 20 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 2000 0 0 {name=CDPP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1970 0 0 {name=l189 lab=o3n}
C {lab_pin.sym} 260 2030 0 0 {name=l190 lab=app}
C {sg13g2_pr/rppd.sym} 520 2000 0 0 {name=RDPN w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1970 0 0 {name=l191 lab=apn}
C {lab_pin.sym} 520 2030 0 0 {name=l192 lab=vtn}
T {21k, settles in 2 ns} 540 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 2000 0 0 {name=RDPP w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1970 0 0 {name=l193 lab=app}
C {lab_pin.sym} 780 2030 0 0 {name=l194 lab=vtp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2000 0 0 {name=MN1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 0 {name=l195 lab=p1}
C {lab_pin.sym} 1020 2000 0 0 {name=l196 lab=apn}
C {lab_pin.sym} 1060 2030 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 1060 2000 0 0 {name=l198 lab=VSS}
T {split-gate input inverter} 1050 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2000 0 0 {name=MP1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 1280 2000 0 0 {name=l200 lab=app}
C {lab_pin.sym} 1320 2030 0 0 {name=l201 lab=p1}
C {lab_pin.sym} 1320 2000 0 0 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2000 0 0 {name=MN2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 0 {name=l203 lab=LON}
C {lab_pin.sym} 1540 2000 0 0 {name=l204 lab=p1}
C {lab_pin.sym} 1580 2030 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 1580 2000 0 0 {name=l206 lab=VSS}
T {drives two mixer gates and 5 fF} 1570 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2000 0 0 {name=MP2P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1970 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 1800 2000 0 0 {name=l208 lab=p1}
C {lab_pin.sym} 1840 2030 0 0 {name=l209 lab=LON}
C {lab_pin.sym} 1840 2000 0 0 {name=l210 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 2240 0 0 {name=CDNN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2210 0 0 {name=l211 lab=o3p}
C {lab_pin.sym} 0 2270 0 0 {name=l212 lab=ann}
C {sg13g2_pr/cap_cmim.sym} 260 2240 0 0 {name=CDNP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 2210 0 0 {name=l213 lab=o3p}
C {lab_pin.sym} 260 2270 0 0 {name=l214 lab=anp}
C {sg13g2_pr/rppd.sym} 520 2240 0 0 {name=RDNN w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2210 0 0 {name=l215 lab=ann}
C {lab_pin.sym} 520 2270 0 0 {name=l216 lab=vtn}
C {sg13g2_pr/rppd.sym} 780 2240 0 0 {name=RDNP w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 2210 0 0 {name=l217 lab=anp}
C {lab_pin.sym} 780 2270 0 0 {name=l218 lab=vtp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2240 0 0 {name=MN1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2210 0 0 {name=l219 lab=n1}
C {lab_pin.sym} 1020 2240 0 0 {name=l220 lab=ann}
C {lab_pin.sym} 1060 2270 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 1060 2240 0 0 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2240 0 0 {name=MP1N l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2210 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 1280 2240 0 0 {name=l224 lab=anp}
C {lab_pin.sym} 1320 2270 0 0 {name=l225 lab=n1}
C {lab_pin.sym} 1320 2240 0 0 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2240 0 0 {name=MN2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2210 0 0 {name=l227 lab=LOP}
C {lab_pin.sym} 1540 2240 0 0 {name=l228 lab=n1}
C {lab_pin.sym} 1580 2270 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 1580 2240 0 0 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2240 0 0 {name=MP2N l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2210 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 1800 2240 0 0 {name=l232 lab=n1}
C {lab_pin.sym} 1840 2270 0 0 {name=l233 lab=LOP}
C {lab_pin.sym} 1840 2240 0 0 {name=l234 lab=VDD}
T {replica trip point and split bias} -400 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=MNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l235 lab=vt}
C {lab_pin.sym} -20 2560 0 0 {name=l236 lab=vt}
C {lab_pin.sym} 20 2590 0 0 {name=l237 lab=fr}
C {lab_pin.sym} 20 2560 0 0 {name=l238 lab=VSS}
T {replica of the input inverter, a third of its size} 10 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2560 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2530 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 240 2560 0 0 {name=l240 lab=vt}
C {lab_pin.sym} 280 2590 0 0 {name=l241 lab=vt}
C {lab_pin.sym} 280 2560 0 0 {name=l242 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2560 0 0 {name=MFR l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2530 0 0 {name=l243 lab=fr}
C {lab_pin.sym} 500 2560 0 0 {name=l244 lab=wake}
C {lab_pin.sym} 540 2590 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 540 2560 0 0 {name=l246 lab=VSS}
T {cuts the replica current without IB} 530 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 2560 0 0 {name=CT model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 2530 0 0 {name=l247 lab=vt}
C {lab_pin.sym} 780 2590 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2560 0 0 {name=MOD l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2530 0 0 {name=l249 lab=pd}
C {lab_pin.sym} 1020 2560 0 0 {name=l250 lab=IB}
C {lab_pin.sym} 1060 2590 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 1060 2560 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2560 0 0 {name=MPD l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2530 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 1280 2560 0 0 {name=l254 lab=pd}
C {lab_pin.sym} 1320 2590 0 0 {name=l255 lab=pd}
C {lab_pin.sym} 1320 2560 0 0 {name=l256 lab=VDD}
T {pMOS reference, 10 uA} 1310 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2560 0 0 {name=MSPT l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2530 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 1540 2560 0 0 {name=l258 lab=pd}
C {lab_pin.sym} 1580 2590 0 0 {name=l259 lab=vtn}
C {lab_pin.sym} 1580 2560 0 0 {name=l260 lab=VDD}
C {sg13g2_pr/rppd.sym} 1820 2560 0 0 {name=RSTN w=0.5u l=20u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 2530 0 0 {name=l261 lab=vtn}
C {lab_pin.sym} 1820 2590 0 0 {name=l262 lab=vt}
T {nMOS gates 104 mV above vt} 1840 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 2560 0 0 {name=RSTP w=0.5u l=29u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 2530 0 0 {name=l263 lab=vt}
C {lab_pin.sym} 2080 2590 0 0 {name=l264 lab=vtp}
T {pMOS gates 151 mV below vt} 2100 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2560 0 0 {name=MSNT l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 2530 0 0 {name=l265 lab=vtp}
C {lab_pin.sym} 2320 2560 0 0 {name=l266 lab=IB}
C {lab_pin.sym} 2360 2590 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 2360 2560 0 0 {name=l268 lab=VSS}
T {With no tone, offset currents into the input gates pull LON low and LOP high. A tone turns them off, so they cost no duty cycle.} -400 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MOS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l269 lab=sl}
C {lab_pin.sym} -20 2800 0 0 {name=l270 lab=IB}
C {lab_pin.sym} 20 2830 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 20 2800 0 0 {name=l272 lab=VSS}
T {2.5 uA, 50 mV in RDPN} 10 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2800 0 0 {name=MGS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2770 0 0 {name=l273 lab=apn}
C {lab_pin.sym} 240 2800 0 0 {name=l274 lab=quiet}
C {lab_pin.sym} 280 2830 0 0 {name=l275 lab=sl}
C {lab_pin.sym} 280 2800 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2800 0 0 {name=MPO l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2770 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 500 2800 0 0 {name=l278 lab=pd}
C {lab_pin.sym} 540 2830 0 0 {name=l279 lab=sh}
C {lab_pin.sym} 540 2800 0 0 {name=l280 lab=VDD}
T {2.5 uA into RDNN} 530 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2800 0 0 {name=MGO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2770 0 0 {name=l281 lab=sh}
C {lab_pin.sym} 760 2800 0 0 {name=l282 lab=tone}
C {lab_pin.sym} 800 2830 0 0 {name=l283 lab=ann}
C {lab_pin.sym} 800 2800 0 0 {name=l284 lab=VDD}
T {tone detector, a weak-inversion pair that rectifies the stage 3 output against 1.5 times a replica current} -400 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3040 0 0 {name=CKP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3010 0 0 {name=l285 lab=o3p}
C {lab_pin.sym} 0 3070 0 0 {name=l286 lab=kp}
C {sg13g2_pr/cap_cmim.sym} 260 3040 0 0 {name=CKN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 3010 0 0 {name=l287 lab=o3n}
C {lab_pin.sym} 260 3070 0 0 {name=l288 lab=kn}
C {sg13g2_pr/rppd.sym} 520 3040 0 0 {name=RKP w=0.5u l=100u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 520 3010 0 0 {name=l289 lab=kp}
C {lab_pin.sym} 520 3070 0 0 {name=l290 lab=kb}
C {sg13g2_pr/rppd.sym} 780 3040 0 0 {name=RKN w=0.5u l=100u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 3010 0 0 {name=l291 lab=kn}
C {lab_pin.sym} 780 3070 0 0 {name=l292 lab=kb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3040 0 0 {name=MKP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3010 0 0 {name=l293 lab=kd}
C {lab_pin.sym} 1020 3040 0 0 {name=l294 lab=kp}
C {lab_pin.sym} 1060 3070 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 1060 3040 0 0 {name=l296 lab=VSS}
T {detector pair, gates biased like MKB} 1050 2970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3040 0 0 {name=MKN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3010 0 0 {name=l297 lab=kd}
C {lab_pin.sym} 1280 3040 0 0 {name=l298 lab=kn}
C {lab_pin.sym} 1320 3070 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 1320 3040 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3040 0 0 {name=MKB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3010 0 0 {name=l301 lab=kb}
C {lab_pin.sym} 1540 3040 0 0 {name=l302 lab=kb}
C {lab_pin.sym} 1580 3070 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 1580 3040 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 3040 0 0 {name=MKS l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 3010 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 1800 3040 0 0 {name=l306 lab=pd}
C {lab_pin.sym} 1840 3070 0 0 {name=l307 lab=kb}
C {lab_pin.sym} 1840 3040 0 0 {name=l308 lab=VDD}
T {about 0.6 uA} 1830 2970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 3040 0 0 {name=MKM l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 3010 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 2060 3040 0 0 {name=l310 lab=pd}
C {lab_pin.sym} 2100 3070 0 0 {name=l311 lab=kd}
C {lab_pin.sym} 2100 3040 0 0 {name=l312 lab=VDD}
T {3x, threshold at 1.5x the pair current} 2090 2970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3210 0 0 {name=MQN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3180 0 0 {name=l313 lab=tone}
C {lab_pin.sym} -20 3210 0 0 {name=l314 lab=kd}
C {lab_pin.sym} 20 3240 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 20 3210 0 0 {name=l316 lab=VSS}
T {high trip point, fast detection} 10 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3210 0 0 {name=MQP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3180 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 240 3210 0 0 {name=l318 lab=kd}
C {lab_pin.sym} 280 3240 0 0 {name=l319 lab=tone}
C {lab_pin.sym} 280 3210 0 0 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3210 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3180 0 0 {name=l321 lab=quiet}
C {lab_pin.sym} 500 3210 0 0 {name=l322 lab=tone}
C {lab_pin.sym} 540 3240 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 540 3210 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3210 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3180 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 760 3210 0 0 {name=l326 lab=tone}
C {lab_pin.sym} 800 3240 0 0 {name=l327 lab=quiet}
C {lab_pin.sym} 800 3210 0 0 {name=l328 lab=VDD}
T {sleep detector} -400 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3450 0 0 {name=MS l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3420 0 0 {name=l329 lab=sleep}
C {lab_pin.sym} -20 3450 0 0 {name=l330 lab=IB}
C {lab_pin.sym} 20 3480 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 20 3450 0 0 {name=l332 lab=VSS}
T {pulls sleep low while IB flows} 10 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3450 0 0 {name=MPS l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3420 0 0 {name=l333 lab=VDD}
C {lab_pin.sym} 240 3450 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} 280 3480 0 0 {name=l335 lab=sleep}
C {lab_pin.sym} 280 3450 0 0 {name=l336 lab=VDD}
T {weak pull-up} 270 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3450 0 0 {name=MWN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3420 0 0 {name=l337 lab=wake}
C {lab_pin.sym} 500 3450 0 0 {name=l338 lab=sleep}
C {lab_pin.sym} 540 3480 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 540 3450 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3450 0 0 {name=MWP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3420 0 0 {name=l341 lab=VDD}
C {lab_pin.sym} 760 3450 0 0 {name=l342 lab=sleep}
C {lab_pin.sym} 800 3480 0 0 {name=l343 lab=wake}
C {lab_pin.sym} 800 3450 0 0 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3450 0 0 {name=MZD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3420 0 0 {name=l345 lab=VDD}
C {lab_pin.sym} 1020 3450 0 0 {name=l346 lab=wake}
C {lab_pin.sym} 1060 3480 0 0 {name=l347 lab=pd}
C {lab_pin.sym} 1060 3450 0 0 {name=l348 lab=VDD}
T {shut the pMOS mirrors without IB, else they leak 20 uA hot} 1050 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3450 0 0 {name=MZB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3420 0 0 {name=l349 lab=VDD}
C {lab_pin.sym} 1280 3450 0 0 {name=l350 lab=wake}
C {lab_pin.sym} 1320 3480 0 0 {name=l351 lab=pb}
C {lab_pin.sym} 1320 3450 0 0 {name=l352 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3450 0 0 {name=MZX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3420 0 0 {name=l353 lab=VDD}
C {lab_pin.sym} 1540 3450 0 0 {name=l354 lab=wake}
C {lab_pin.sym} 1580 3480 0 0 {name=l355 lab=px}
C {lab_pin.sym} 1580 3450 0 0 {name=l356 lab=VDD}
T {wire loads, and MIM bottom plates at 0.01 fF/um2 of plate} -400 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3700 0 0 {name=CW_g1p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 3670 0 0 {name=l357 lab=g1p}
C {lab_pin.sym} 0 3730 0 0 {name=l358 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 3700 0 0 {name=CW_o1p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 3670 0 0 {name=l359 lab=o1p}
C {lab_pin.sym} 260 3730 0 0 {name=l360 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 3700 0 0 {name=CW_o1n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 3670 0 0 {name=l361 lab=o1n}
C {lab_pin.sym} 520 3730 0 0 {name=l362 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 3700 0 0 {name=CW_g2p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 3670 0 0 {name=l363 lab=g2p}
C {lab_pin.sym} 780 3730 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 3700 0 0 {name=CW_g2n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 3670 0 0 {name=l365 lab=g2n}
C {lab_pin.sym} 1040 3730 0 0 {name=l366 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 3700 0 0 {name=CW_o2p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 3670 0 0 {name=l367 lab=o2p}
C {lab_pin.sym} 1300 3730 0 0 {name=l368 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 3700 0 0 {name=CW_o2n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 3670 0 0 {name=l369 lab=o2n}
C {lab_pin.sym} 1560 3730 0 0 {name=l370 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1820 3700 0 0 {name=CW_g3p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1820 3670 0 0 {name=l371 lab=g3p}
C {lab_pin.sym} 1820 3730 0 0 {name=l372 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 3940 0 0 {name=CW_g3n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 3910 0 0 {name=l373 lab=g3n}
C {lab_pin.sym} 0 3970 0 0 {name=l374 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 3940 0 0 {name=CW_o3p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 3910 0 0 {name=l375 lab=o3p}
C {lab_pin.sym} 260 3970 0 0 {name=l376 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 3940 0 0 {name=CW_o3n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 3910 0 0 {name=l377 lab=o3n}
C {lab_pin.sym} 520 3970 0 0 {name=l378 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 3940 0 0 {name=CW_x1p model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 780 3910 0 0 {name=l379 lab=x1p}
C {lab_pin.sym} 780 3970 0 0 {name=l380 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 3940 0 0 {name=CW_x1n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 3910 0 0 {name=l381 lab=x1n}
C {lab_pin.sym} 1040 3970 0 0 {name=l382 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 3940 0 0 {name=CW_x2p model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 3910 0 0 {name=l383 lab=x2p}
C {lab_pin.sym} 1300 3970 0 0 {name=l384 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 3940 0 0 {name=CW_x2n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1560 3910 0 0 {name=l385 lab=x2n}
C {lab_pin.sym} 1560 3970 0 0 {name=l386 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1820 3940 0 0 {name=CW_x3p model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1820 3910 0 0 {name=l387 lab=x3p}
C {lab_pin.sym} 1820 3970 0 0 {name=l388 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 4180 0 0 {name=CW_x3n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 4150 0 0 {name=l389 lab=x3n}
C {lab_pin.sym} 0 4210 0 0 {name=l390 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 4180 0 0 {name=CW_apn model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 260 4150 0 0 {name=l391 lab=apn}
C {lab_pin.sym} 260 4210 0 0 {name=l392 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 4180 0 0 {name=CW_app model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 520 4150 0 0 {name=l393 lab=app}
C {lab_pin.sym} 520 4210 0 0 {name=l394 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 4180 0 0 {name=CW_ann model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 780 4150 0 0 {name=l395 lab=ann}
C {lab_pin.sym} 780 4210 0 0 {name=l396 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 4180 0 0 {name=CW_anp model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 4150 0 0 {name=l397 lab=anp}
C {lab_pin.sym} 1040 4210 0 0 {name=l398 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 4180 0 0 {name=CW_p1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 4150 0 0 {name=l399 lab=p1}
C {lab_pin.sym} 1300 4210 0 0 {name=l400 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 4180 0 0 {name=CW_n1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1560 4150 0 0 {name=l401 lab=n1}
C {lab_pin.sym} 1560 4210 0 0 {name=l402 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1820 4180 0 0 {name=CW_LOP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1820 4150 0 0 {name=l403 lab=LOP}
C {lab_pin.sym} 1820 4210 0 0 {name=l404 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 4420 0 0 {name=CW_LON model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 4390 0 0 {name=l405 lab=LON}
C {lab_pin.sym} 0 4450 0 0 {name=l406 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 4660 0 0 {name=CP_CIN model=cparasitic C=2.9f spiceprefix=X}
C {lab_pin.sym} 0 4630 0 0 {name=l407 lab=g1p}
C {lab_pin.sym} 0 4690 0 0 {name=l408 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 4660 0 0 {name=CP_C1P model=cparasitic C=2.9f spiceprefix=X}
C {lab_pin.sym} 260 4630 0 0 {name=l409 lab=g2p}
C {lab_pin.sym} 260 4690 0 0 {name=l410 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 4660 0 0 {name=CP_C1N model=cparasitic C=2.9f spiceprefix=X}
C {lab_pin.sym} 520 4630 0 0 {name=l411 lab=g2n}
C {lab_pin.sym} 520 4690 0 0 {name=l412 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 4660 0 0 {name=CP_C2P model=cparasitic C=2.9f spiceprefix=X}
C {lab_pin.sym} 780 4630 0 0 {name=l413 lab=g3p}
C {lab_pin.sym} 780 4690 0 0 {name=l414 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 4660 0 0 {name=CP_C2N model=cparasitic C=2.9f spiceprefix=X}
C {lab_pin.sym} 1040 4630 0 0 {name=l415 lab=g3n}
C {lab_pin.sym} 1040 4690 0 0 {name=l416 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 4660 0 0 {name=CP_CDPN model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 1300 4630 0 0 {name=l417 lab=apn}
C {lab_pin.sym} 1300 4690 0 0 {name=l418 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 4660 0 0 {name=CP_CDPP model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 1560 4630 0 0 {name=l419 lab=app}
C {lab_pin.sym} 1560 4690 0 0 {name=l420 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1820 4660 0 0 {name=CP_CDNN model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 1820 4630 0 0 {name=l421 lab=ann}
C {lab_pin.sym} 1820 4690 0 0 {name=l422 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 4900 0 0 {name=CP_CDNP model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 0 4870 0 0 {name=l423 lab=anp}
C {lab_pin.sym} 0 4930 0 0 {name=l424 lab=VSS}
