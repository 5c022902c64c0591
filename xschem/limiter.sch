v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Limiter: three CML stages with rppd loads, AC-coupled CMOS LO drivers} -400 -460 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -260 0 0 {name=p2 lab=LOP}
C {opin.sym} -400 -220 0 0 {name=p3 lab=LON}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {diode, 10 uA a unit} 10 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MB1 l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RB w=1u l=48u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=vb}
T {12.5k at 20 uA, gate bias of stage 1} 540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l11 lab=vb}
C {lab_pin.sym} 780 30 0 0 {name=l12 lab=VSS}
T {AC ground of the reference input} 800 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CIN model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 1040 30 0 0 {name=l14 lab=g1p}
T {1.2 pF, about 12x the pair input, so little of the tone is lost} 1060 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RIN w=0.5u l=20u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 lab=g1p}
C {lab_pin.sym} 1300 30 0 0 {name=l16 lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M1P l=0.3u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l17 lab=o1n}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=g1p}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=t1}
C {lab_pin.sym} 20 240 0 0 {name=l20 lab=VSS}
T {12 um2 a side for offset, moderate inversion at 275 uA a side} 10 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 0 {name=M1N l=0.3u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=l21 lab=o1p}
C {lab_pin.sym} 240 240 0 0 {name=l22 lab=vb}
C {lab_pin.sym} 280 270 0 0 {name=l23 lab=t1}
C {lab_pin.sym} 280 240 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=MT1 l=0.5u w=4u ng=1 m=55 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l25 lab=t1}
C {lab_pin.sym} 500 240 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 540 270 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 540 240 0 0 {name=l28 lab=VSS}
T {550 uA} 530 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 240 0 0 {name=R1P w=1u l=6u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 210 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 780 270 0 0 {name=l30 lab=o1p}
T {1.6k, 0.44 V drop at tt keeps stage 2 tail above 0.1 V at slow-cold} 800 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 240 0 0 {name=R1N w=1u l=6u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 210 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1040 270 0 0 {name=l32 lab=o1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=MX1P l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 0 {name=l33 lab=o1p}
C {lab_pin.sym} 1280 240 0 0 {name=l34 lab=o1n}
C {lab_pin.sym} 1320 270 0 0 {name=l35 lab=tx1}
C {lab_pin.sym} 1320 240 0 0 {name=l36 lab=VSS}
T {30 uA cross pair, cancels part of the load conductance, gm R well below 1} 1310 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 240 0 0 {name=MX1N l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 210 0 0 {name=l37 lab=o1n}
C {lab_pin.sym} 1540 240 0 0 {name=l38 lab=o1p}
C {lab_pin.sym} 1580 270 0 0 {name=l39 lab=tx1}
C {lab_pin.sym} 1580 240 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 240 0 0 {name=MTX1 l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 210 0 0 {name=l41 lab=tx1}
C {lab_pin.sym} 1800 240 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 1840 270 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1840 240 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M2P l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l45 lab=o2n}
C {lab_pin.sym} -20 720 0 0 {name=l46 lab=o1p}
C {lab_pin.sym} 20 750 0 0 {name=l47 lab=t2}
C {lab_pin.sym} 20 720 0 0 {name=l48 lab=VSS}
T {short pair, highest gain at 2.4 GHz into the small stage 3} 10 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 720 0 0 {name=M2N l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 0 {name=l49 lab=o2p}
C {lab_pin.sym} 240 720 0 0 {name=l50 lab=o1n}
C {lab_pin.sym} 280 750 0 0 {name=l51 lab=t2}
C {lab_pin.sym} 280 720 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MT2 l=0.5u w=4u ng=1 m=70 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l53 lab=t2}
C {lab_pin.sym} 500 720 0 0 {name=l54 lab=IB}
C {lab_pin.sym} 540 750 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 540 720 0 0 {name=l56 lab=VSS}
T {700 uA, stage 2 sets the swing that switches stage 3} 530 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 720 0 0 {name=R2P w=1u l=6.3u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 690 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 780 750 0 0 {name=l58 lab=o2p}
T {1.7k} 800 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 720 0 0 {name=R2N w=1u l=6.3u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1040 750 0 0 {name=l60 lab=o2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 720 0 0 {name=MX2P l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 0 {name=l61 lab=o2p}
C {lab_pin.sym} 1280 720 0 0 {name=l62 lab=o2n}
C {lab_pin.sym} 1320 750 0 0 {name=l63 lab=tx2}
C {lab_pin.sym} 1320 720 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 720 0 0 {name=MX2N l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 0 {name=l65 lab=o2n}
C {lab_pin.sym} 1540 720 0 0 {name=l66 lab=o2p}
C {lab_pin.sym} 1580 750 0 0 {name=l67 lab=tx2}
C {lab_pin.sym} 1580 720 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 720 0 0 {name=MTX2 l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 690 0 0 {name=l69 lab=tx2}
C {lab_pin.sym} 1800 720 0 0 {name=l70 lab=IB}
C {lab_pin.sym} 1840 750 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1840 720 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M3P l=0.13u w=8.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l73 lab=o3n}
C {lab_pin.sym} -20 1200 0 0 {name=l74 lab=o2p}
C {lab_pin.sym} 20 1230 0 0 {name=l75 lab=t3}
C {lab_pin.sym} 20 1200 0 0 {name=l76 lab=VSS}
T {small pair, light load on stage 2} 10 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=M3N l=0.13u w=8.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l77 lab=o3p}
C {lab_pin.sym} 240 1200 0 0 {name=l78 lab=o2n}
C {lab_pin.sym} 280 1230 0 0 {name=l79 lab=t3}
C {lab_pin.sym} 280 1200 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MT3 l=0.5u w=4u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l81 lab=t3}
C {lab_pin.sym} 500 1200 0 0 {name=l82 lab=IB}
C {lab_pin.sym} 540 1230 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 540 1200 0 0 {name=l84 lab=VSS}
T {250 uA} 530 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1200 0 0 {name=R3P w=1u l=20u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1170 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 780 1230 0 0 {name=l86 lab=o3p}
T {5.3k, wide swing for the drivers, o3 is AC coupled} 800 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1200 0 0 {name=R3N w=1u l=20u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1040 1230 0 0 {name=l88 lab=o3n}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CAP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l89 lab=o3p}
C {lab_pin.sym} 0 1470 0 0 {name=l90 lab=ap}
T {AC coupling keeps the duty cycle at 50 %} 20 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1440 0 0 {name=RFP w=0.5u l=80u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1410 0 0 {name=l91 lab=LON}
C {lab_pin.sym} 260 1470 0 0 {name=l92 lab=ap}
T {42k self-bias at the trip point, high-pass corner well below 2.4 GHz} 280 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=MNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 0 {name=l93 lab=LON}
C {lab_pin.sym} 500 1440 0 0 {name=l94 lab=ap}
C {lab_pin.sym} 540 1470 0 0 {name=l95 lab=fp}
C {lab_pin.sym} 540 1440 0 0 {name=l96 lab=VSS}
T {one inverter a side drives two mixer gates} 530 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1440 0 0 {name=MPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1410 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 760 1440 0 0 {name=l98 lab=ap}
C {lab_pin.sym} 800 1470 0 0 {name=l99 lab=LON}
C {lab_pin.sym} 800 1440 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1440 0 0 {name=MFP l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 0 {name=l101 lab=fp}
C {lab_pin.sym} 1020 1440 0 0 {name=l102 lab=wake}
C {lab_pin.sym} 1060 1470 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1060 1440 0 0 {name=l104 lab=VSS}
T {footer, opens when IB is absent so the self-biased inverter draws no current} 1050 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1680 0 0 {name=CAN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1650 0 0 {name=l105 lab=o3n}
C {lab_pin.sym} 0 1710 0 0 {name=l106 lab=an}
C {sg13g2_pr/rppd.sym} 260 1680 0 0 {name=RFN w=0.5u l=80u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1650 0 0 {name=l107 lab=LOP}
C {lab_pin.sym} 260 1710 0 0 {name=l108 lab=an}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1680 0 0 {name=MNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1650 0 0 {name=l109 lab=LOP}
C {lab_pin.sym} 500 1680 0 0 {name=l110 lab=an}
C {lab_pin.sym} 540 1710 0 0 {name=l111 lab=fn}
C {lab_pin.sym} 540 1680 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1680 0 0 {name=MPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1650 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 760 1680 0 0 {name=l114 lab=an}
C {lab_pin.sym} 800 1710 0 0 {name=l115 lab=LOP}
C {lab_pin.sym} 800 1680 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1680 0 0 {name=MFN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1650 0 0 {name=l117 lab=fn}
C {lab_pin.sym} 1020 1680 0 0 {name=l118 lab=wake}
C {lab_pin.sym} 1060 1710 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1060 1680 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MS l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l121 lab=sleep}
C {lab_pin.sym} -20 1920 0 0 {name=l122 lab=IB}
C {lab_pin.sym} 20 1950 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1920 0 0 {name=l124 lab=VSS}
T {pulls sleep low while IB flows} 10 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1920 0 0 {name=MPS l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1890 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 240 1920 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 280 1950 0 0 {name=l127 lab=sleep}
C {lab_pin.sym} 280 1920 0 0 {name=l128 lab=VDD}
T {weak pull-up, a few uA} 270 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1920 0 0 {name=MWN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1890 0 0 {name=l129 lab=wake}
C {lab_pin.sym} 500 1920 0 0 {name=l130 lab=sleep}
C {lab_pin.sym} 540 1950 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 540 1920 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1920 0 0 {name=MWP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1890 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 760 1920 0 0 {name=l134 lab=sleep}
C {lab_pin.sym} 800 1950 0 0 {name=l135 lab=wake}
C {lab_pin.sym} 800 1920 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 0 2160 0 0 {name=CW_ap model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2130 0 0 {name=l137 lab=ap}
C {lab_pin.sym} 0 2190 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 2160 0 0 {name=CW_an model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 260 2130 0 0 {name=l139 lab=an}
C {lab_pin.sym} 260 2190 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 2160 0 0 {name=CW_g1p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 2130 0 0 {name=l141 lab=g1p}
C {lab_pin.sym} 520 2190 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 2160 0 0 {name=CW_o1p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 2130 0 0 {name=l143 lab=o1p}
C {lab_pin.sym} 780 2190 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 2160 0 0 {name=CW_o1n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 2130 0 0 {name=l145 lab=o1n}
C {lab_pin.sym} 1040 2190 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 2160 0 0 {name=CW_o2p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 2130 0 0 {name=l147 lab=o2p}
C {lab_pin.sym} 1300 2190 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 2160 0 0 {name=CW_o2n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 2130 0 0 {name=l149 lab=o2n}
C {lab_pin.sym} 1560 2190 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1820 2160 0 0 {name=CW_o3p model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1820 2130 0 0 {name=l151 lab=o3p}
C {lab_pin.sym} 1820 2190 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CW_o3n model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l153 lab=o3n}
C {lab_pin.sym} 0 2430 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 2400 0 0 {name=CW_LOP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 2370 0 0 {name=l155 lab=LOP}
C {lab_pin.sym} 260 2430 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 2400 0 0 {name=CW_LON model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l157 lab=LON}
C {lab_pin.sym} 520 2430 0 0 {name=l158 lab=VSS}
