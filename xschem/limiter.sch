v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Limiter: three npn13G2 CML stages with PTAT tails, AC coupling between stages, one split-gate CMOS inverter per LO line} -400 -460 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -260 0 0 {name=p2 lab=LOP}
C {opin.sym} -400 -220 0 0 {name=p3 lab=LON}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
T {bias} -400 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MB0 l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 160 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 190 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l4 lab=VSS}
T {IB diode, 10 uA a unit} 10 90 0 0 0.2 0.2 {}
T {tail reference and base bias} -400 400 0 0 0.3 0.3 {}
T {The Widlar current rises with T about as VT does, so gm x R of stages 1 and 2 holds from -40 to 125 C and from wcs to bcs resistors.} -400 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=MPW l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 580 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 20 610 0 0 {name=l7 lab=nr}
C {lab_pin.sym} 20 580 0 0 {name=l8 lab=VDD}
T {20 uA reference} 10 510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 580 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 550 0 0 {name=l9 lab=nr}
C {lab_pin.sym} 240 580 0 0 {name=l10 lab=nr}
C {lab_pin.sym} 280 610 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 280 580 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 580 0 0 {name=QW model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 540 550 0 0 {name=l13 lab=pt}
C {lab_pin.sym} 500 580 0 0 {name=l14 lab=nr}
C {lab_pin.sym} 540 610 0 0 {name=l15 lab=ew}
C {lab_pin.sym} 540 580 0 0 {name=l16 lab=VSS}
T {Widlar, 8x area, about 10 uA at 27 C} 530 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 580 0 0 {name=RE w=1u l=27.6u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 550 0 0 {name=l17 lab=ew}
C {lab_pin.sym} 780 610 0 0 {name=l18 lab=VSS}
T {7.2k, same rppd as the loads} 790 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 580 0 0 {name=MPT l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 550 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1020 580 0 0 {name=l20 lab=pt}
C {lab_pin.sym} 1060 610 0 0 {name=l21 lab=pt}
C {lab_pin.sym} 1060 580 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 580 0 0 {name=MPT2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 550 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1280 580 0 0 {name=l24 lab=pt}
C {lab_pin.sym} 1320 610 0 0 {name=l25 lab=tb}
C {lab_pin.sym} 1320 580 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 580 0 0 {name=MTB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 550 0 0 {name=l27 lab=tb}
C {lab_pin.sym} 1540 580 0 0 {name=l28 lab=tb}
C {lab_pin.sym} 1580 610 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1580 580 0 0 {name=l30 lab=VSS}
T {tail unit diode} 1570 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 580 0 0 {name=MPB l=0.5u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 550 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1800 580 0 0 {name=l32 lab=pt}
C {lab_pin.sym} 1840 610 0 0 {name=l33 lab=vb}
C {lab_pin.sym} 1840 580 0 0 {name=l34 lab=VDD}
T {30 uA, well above the six base currents} 1830 510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2080 580 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2100 550 0 0 {name=l35 lab=vb}
C {lab_pin.sym} 2060 580 0 0 {name=l36 lab=vb}
C {lab_pin.sym} 2100 610 0 0 {name=l37 lab=vbs}
C {lab_pin.sym} 2100 580 0 0 {name=l38 lab=VSS}
T {vb follows VBE} 2090 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2340 580 0 0 {name=RBS w=1u l=30.0u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2340 550 0 0 {name=l39 lab=vbs}
C {lab_pin.sym} 2340 610 0 0 {name=l40 lab=VSS}
T {7.8k, tail headroom} 2350 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 820 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 790 0 0 {name=l41 lab=vb}
C {lab_pin.sym} 0 850 0 0 {name=l42 lab=VSS}
T {AC ground of the base bias} 10 750 0 0 0.2 0.2 {}
T {stage 1} -400 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Q1P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1170 0 0 {name=l43 lab=o1n}
C {lab_pin.sym} -20 1200 0 0 {name=l44 lab=g1p}
C {lab_pin.sym} 20 1230 0 0 {name=l45 lab=t1}
C {lab_pin.sym} 20 1200 0 0 {name=l46 lab=VSS}
T {smallest emitter, least capacitance} 10 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 1200 0 0 {name=Q1N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1170 0 0 {name=l47 lab=o1p}
C {lab_pin.sym} 240 1200 0 0 {name=l48 lab=g1n}
C {lab_pin.sym} 280 1230 0 0 {name=l49 lab=t1}
C {lab_pin.sym} 280 1200 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MT1 l=0.5u w=4u ng=1 m=44 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l51 lab=t1}
C {lab_pin.sym} 500 1200 0 0 {name=l52 lab=tb}
C {lab_pin.sym} 540 1230 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 540 1200 0 0 {name=l54 lab=VSS}
T {44 units, about 0.4 mA at 27 C, rises with T} 530 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1200 0 0 {name=R1P w=1u l=3.6u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1170 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 780 1230 0 0 {name=l56 lab=o1p}
T {1.0k, 0.2 V drop at 27 C} 790 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1200 0 0 {name=R1N w=1u l=3.6u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1040 1230 0 0 {name=l58 lab=o1n}
C {sg13g2_pr/cap_cmim.sym} 1300 1200 0 0 {name=CIN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l59 lab=IN}
C {lab_pin.sym} 1300 1230 0 0 {name=l60 lab=g1p}
T {150 fF, 25x the base} 1310 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1200 0 0 {name=RIN w=0.5u l=78.0u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l61 lab=g1p}
C {lab_pin.sym} 1560 1230 0 0 {name=l62 lab=vb}
T {40k, corner near 27 MHz} 1570 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 1200 0 0 {name=RREF w=0.5u l=78.0u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l63 lab=g1n}
C {lab_pin.sym} 1820 1230 0 0 {name=l64 lab=vb}
T {matches RIN, so base currents leave no offset} 1830 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 1200 0 0 {name=CREF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 1170 0 0 {name=l65 lab=g1n}
C {lab_pin.sym} 2080 1230 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2340 1200 0 0 {name=C1P model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2340 1170 0 0 {name=l67 lab=o1p}
C {lab_pin.sym} 2340 1230 0 0 {name=l68 lab=g2p}
T {interstage coupling, offset stops here} 2350 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=C1N model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l69 lab=o1n}
C {lab_pin.sym} 0 1470 0 0 {name=l70 lab=g2n}
C {sg13g2_pr/rppd.sym} 260 1440 0 0 {name=RG2P w=0.5u l=78.0u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1410 0 0 {name=l71 lab=g2p}
C {lab_pin.sym} 260 1470 0 0 {name=l72 lab=vb}
C {sg13g2_pr/rppd.sym} 520 1440 0 0 {name=RG2N w=0.5u l=78.0u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1410 0 0 {name=l73 lab=g2n}
C {lab_pin.sym} 520 1470 0 0 {name=l74 lab=vb}
T {stage 2} -400 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1820 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1790 0 0 {name=l75 lab=o2n}
C {lab_pin.sym} -20 1820 0 0 {name=l76 lab=g2p}
C {lab_pin.sym} 20 1850 0 0 {name=l77 lab=t2}
C {lab_pin.sym} 20 1820 0 0 {name=l78 lab=VSS}
T {smallest emitter, least capacitance} 10 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 1820 0 0 {name=Q2N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1790 0 0 {name=l79 lab=o2p}
C {lab_pin.sym} 240 1820 0 0 {name=l80 lab=g2n}
C {lab_pin.sym} 280 1850 0 0 {name=l81 lab=t2}
C {lab_pin.sym} 280 1820 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1820 0 0 {name=MT2 l=0.5u w=4u ng=1 m=44 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1790 0 0 {name=l83 lab=t2}
C {lab_pin.sym} 500 1820 0 0 {name=l84 lab=tb}
C {lab_pin.sym} 540 1850 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 540 1820 0 0 {name=l86 lab=VSS}
T {44 units, about 0.4 mA at 27 C, rises with T} 530 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1820 0 0 {name=R2P w=1u l=3.6u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1790 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 780 1850 0 0 {name=l88 lab=o2p}
T {1.0k, 0.2 V drop at 27 C} 790 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1820 0 0 {name=R2N w=1u l=3.6u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1040 1850 0 0 {name=l90 lab=o2n}
C {sg13g2_pr/cap_cmim.sym} 1300 1820 0 0 {name=C2P model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l91 lab=o2p}
C {lab_pin.sym} 1300 1850 0 0 {name=l92 lab=g3p}
T {interstage coupling, offset stops here} 1310 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1820 0 0 {name=C2N model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1790 0 0 {name=l93 lab=o2n}
C {lab_pin.sym} 1560 1850 0 0 {name=l94 lab=g3n}
C {sg13g2_pr/rppd.sym} 1820 1820 0 0 {name=RG3P w=0.5u l=78.0u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 0 {name=l95 lab=g3p}
C {lab_pin.sym} 1820 1850 0 0 {name=l96 lab=vb}
C {sg13g2_pr/rppd.sym} 2080 1820 0 0 {name=RG3N w=0.5u l=78.0u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 1790 0 0 {name=l97 lab=g3n}
C {lab_pin.sym} 2080 1850 0 0 {name=l98 lab=vb}
T {stage 3} -400 2060 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 2200 0 0 {name=Q3P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2170 0 0 {name=l99 lab=o3n}
C {lab_pin.sym} -20 2200 0 0 {name=l100 lab=g3p}
C {lab_pin.sym} 20 2230 0 0 {name=l101 lab=t3}
C {lab_pin.sym} 20 2200 0 0 {name=l102 lab=VSS}
T {smallest emitter, least capacitance} 10 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 2200 0 0 {name=Q3N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 2170 0 0 {name=l103 lab=o3p}
C {lab_pin.sym} 240 2200 0 0 {name=l104 lab=g3n}
C {lab_pin.sym} 280 2230 0 0 {name=l105 lab=t3}
C {lab_pin.sym} 280 2200 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=MT3 l=0.5u w=4u ng=1 m=44 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l107 lab=t3}
C {lab_pin.sym} 500 2200 0 0 {name=l108 lab=IB}
C {lab_pin.sym} 540 2230 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 540 2200 0 0 {name=l110 lab=VSS}
T {44 units, about 0.4 mA at 27 C, fixed} 530 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 2200 0 0 {name=R3P w=1u l=3.6u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 2170 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 780 2230 0 0 {name=l112 lab=o3p}
T {1.0k, 0.2 V drop at 27 C} 790 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2200 0 0 {name=R3N w=1u l=3.6u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2170 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1040 2230 0 0 {name=l114 lab=o3n}
T {LO drivers} -400 2440 0 0 0.3 0.3 {}
T {Each inverter has its nMOS and pMOS gates coupled separately and biased apart around the replica trip point. LON is fed from o3n. The chain and inverter lag the input by about 90 degrees at tt, and the RF+ ladder in the mixer takes most of that out.} -400 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2620 0 0 {name=CDPN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2590 0 0 {name=l115 lab=o3n}
C {lab_pin.sym} 0 2650 0 0 {name=l116 lab=apn}
T {10x the inverter gate} 10 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 2620 0 0 {name=CDPP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 2590 0 0 {name=l117 lab=o3n}
C {lab_pin.sym} 260 2650 0 0 {name=l118 lab=app}
C {sg13g2_pr/rppd.sym} 520 2620 0 0 {name=RDPN w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2590 0 0 {name=l119 lab=apn}
C {lab_pin.sym} 520 2650 0 0 {name=l120 lab=vtn}
T {21k, settles in 2 ns} 530 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 2620 0 0 {name=RDPP w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 2590 0 0 {name=l121 lab=app}
C {lab_pin.sym} 780 2650 0 0 {name=l122 lab=vtp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2620 0 0 {name=MNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2590 0 0 {name=l123 lab=LON}
C {lab_pin.sym} 1020 2620 0 0 {name=l124 lab=apn}
C {lab_pin.sym} 1060 2650 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1060 2620 0 0 {name=l126 lab=VSS}
T {one inverter, drives two mixer gates and 5 fF} 1050 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2620 0 0 {name=MPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2590 0 0 {name=l127 lab=hp}
C {lab_pin.sym} 1280 2620 0 0 {name=l128 lab=app}
C {lab_pin.sym} 1320 2650 0 0 {name=l129 lab=LON}
C {lab_pin.sym} 1320 2620 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1560 2620 0 0 {name=CDNN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 2590 0 0 {name=l131 lab=o3p}
C {lab_pin.sym} 1560 2650 0 0 {name=l132 lab=ann}
C {sg13g2_pr/cap_cmim.sym} 1820 2620 0 0 {name=CDNP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 2590 0 0 {name=l133 lab=o3p}
C {lab_pin.sym} 1820 2650 0 0 {name=l134 lab=anp}
C {sg13g2_pr/rppd.sym} 2080 2620 0 0 {name=RDNN w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 2590 0 0 {name=l135 lab=ann}
C {lab_pin.sym} 2080 2650 0 0 {name=l136 lab=vtn}
C {sg13g2_pr/rppd.sym} 2340 2620 0 0 {name=RDNP w=0.5u l=40u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2340 2590 0 0 {name=l137 lab=anp}
C {lab_pin.sym} 2340 2650 0 0 {name=l138 lab=vtp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l139 lab=LOP}
C {lab_pin.sym} -20 2860 0 0 {name=l140 lab=ann}
C {lab_pin.sym} 20 2890 0 0 {name=l141 lab=fn}
C {lab_pin.sym} 20 2860 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2860 0 0 {name=MPN l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2830 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 240 2860 0 0 {name=l144 lab=anp}
C {lab_pin.sym} 280 2890 0 0 {name=l145 lab=LOP}
C {lab_pin.sym} 280 2860 0 0 {name=l146 lab=VDD}
T {replica trip point and split bias} -400 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3240 0 0 {name=MNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3210 0 0 {name=l147 lab=vt}
C {lab_pin.sym} -20 3240 0 0 {name=l148 lab=vt}
C {lab_pin.sym} 20 3270 0 0 {name=l149 lab=fr}
C {lab_pin.sym} 20 3240 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3240 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3210 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 240 3240 0 0 {name=l152 lab=vt}
C {lab_pin.sym} 280 3270 0 0 {name=l153 lab=vt}
C {lab_pin.sym} 280 3240 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3240 0 0 {name=MFR l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3210 0 0 {name=l155 lab=fr}
C {lab_pin.sym} 500 3240 0 0 {name=l156 lab=wake}
C {lab_pin.sym} 540 3270 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 540 3240 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 3240 0 0 {name=CT model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 3210 0 0 {name=l159 lab=vt}
C {lab_pin.sym} 780 3270 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3240 0 0 {name=MOD l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3210 0 0 {name=l161 lab=pd}
C {lab_pin.sym} 1020 3240 0 0 {name=l162 lab=IB}
C {lab_pin.sym} 1060 3270 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1060 3240 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3240 0 0 {name=MPD l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3210 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 1280 3240 0 0 {name=l166 lab=pd}
C {lab_pin.sym} 1320 3270 0 0 {name=l167 lab=pd}
C {lab_pin.sym} 1320 3240 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3240 0 0 {name=MSPT l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3210 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 1540 3240 0 0 {name=l170 lab=pd}
C {lab_pin.sym} 1580 3270 0 0 {name=l171 lab=vtn}
C {lab_pin.sym} 1580 3240 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/rppd.sym} 1820 3240 0 0 {name=RSTN w=0.5u l=20u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 3210 0 0 {name=l173 lab=vtn}
C {lab_pin.sym} 1820 3270 0 0 {name=l174 lab=vt}
C {sg13g2_pr/rppd.sym} 2080 3240 0 0 {name=RSTP w=0.5u l=29u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 3210 0 0 {name=l175 lab=vt}
C {lab_pin.sym} 2080 3270 0 0 {name=l176 lab=vtp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 3240 0 0 {name=MSNT l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 3210 0 0 {name=l177 lab=vtp}
C {lab_pin.sym} 2320 3240 0 0 {name=l178 lab=IB}
C {lab_pin.sym} 2360 3270 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 2360 3240 0 0 {name=l180 lab=VSS}
T {rest state} -400 3480 0 0 0.2 0.2 {}
T {With the tone off the footer and header open, so LOP is held at VDD and LON at VSS by the driver's other device while the gate bias stays put. The small ties keep the open device's drain from leaking through its driver.} -400 3520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3620 0 0 {name=MFN l=0.13u w=4u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3590 0 0 {name=l181 lab=fn}
C {lab_pin.sym} -20 3620 0 0 {name=l182 lab=tone}
C {lab_pin.sym} 20 3650 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 20 3620 0 0 {name=l184 lab=VSS}
T {8x the driver, little series loss} 10 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3620 0 0 {name=MHP l=0.13u w=8u ng=4 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3590 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 240 3620 0 0 {name=l186 lab=quiet}
C {lab_pin.sym} 280 3650 0 0 {name=l187 lab=hp}
C {lab_pin.sym} 280 3620 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3620 0 0 {name=MTF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3590 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 500 3620 0 0 {name=l190 lab=tone}
C {lab_pin.sym} 540 3650 0 0 {name=l191 lab=fn}
C {lab_pin.sym} 540 3620 0 0 {name=l192 lab=VDD}
T {tie} 530 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3620 0 0 {name=MTH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3590 0 0 {name=l193 lab=hp}
C {lab_pin.sym} 760 3620 0 0 {name=l194 lab=quiet}
C {lab_pin.sym} 800 3650 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 800 3620 0 0 {name=l196 lab=VSS}
T {tone detector} -400 3860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4000 0 0 {name=CKP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3970 0 0 {name=l197 lab=o3p}
C {lab_pin.sym} 0 4030 0 0 {name=l198 lab=kp}
C {sg13g2_pr/cap_cmim.sym} 260 4000 0 0 {name=CKN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 3970 0 0 {name=l199 lab=o3n}
C {lab_pin.sym} 260 4030 0 0 {name=l200 lab=kn}
C {sg13g2_pr/rppd.sym} 520 4000 0 0 {name=RKP w=0.5u l=100u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 520 3970 0 0 {name=l201 lab=kp}
C {lab_pin.sym} 520 4030 0 0 {name=l202 lab=kb}
C {sg13g2_pr/rppd.sym} 780 4000 0 0 {name=RKN w=0.5u l=100u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 3970 0 0 {name=l203 lab=kn}
C {lab_pin.sym} 780 4030 0 0 {name=l204 lab=kb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4000 0 0 {name=MKP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3970 0 0 {name=l205 lab=kd}
C {lab_pin.sym} 1020 4000 0 0 {name=l206 lab=kp}
C {lab_pin.sym} 1060 4030 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1060 4000 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4000 0 0 {name=MKN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3970 0 0 {name=l209 lab=kd}
C {lab_pin.sym} 1280 4000 0 0 {name=l210 lab=kn}
C {lab_pin.sym} 1320 4030 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1320 4000 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4000 0 0 {name=MKB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3970 0 0 {name=l213 lab=kb}
C {lab_pin.sym} 1540 4000 0 0 {name=l214 lab=kb}
C {lab_pin.sym} 1580 4030 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1580 4000 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 4000 0 0 {name=MKS l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 3970 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 1800 4000 0 0 {name=l218 lab=pd}
C {lab_pin.sym} 1840 4030 0 0 {name=l219 lab=kb}
C {lab_pin.sym} 1840 4000 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 4000 0 0 {name=MKM l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 3970 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 2060 4000 0 0 {name=l222 lab=pd}
C {lab_pin.sym} 2100 4030 0 0 {name=l223 lab=kd}
C {lab_pin.sym} 2100 4000 0 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 4000 0 0 {name=MQN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 3970 0 0 {name=l225 lab=tone}
C {lab_pin.sym} 2320 4000 0 0 {name=l226 lab=kd}
C {lab_pin.sym} 2360 4030 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 2360 4000 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4240 0 0 {name=MQP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4210 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} -20 4240 0 0 {name=l230 lab=kd}
C {lab_pin.sym} 20 4270 0 0 {name=l231 lab=tone}
C {lab_pin.sym} 20 4240 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4240 0 0 {name=MSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4210 0 0 {name=l233 lab=quiet}
C {lab_pin.sym} 240 4240 0 0 {name=l234 lab=tone}
C {lab_pin.sym} 280 4270 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 280 4240 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4240 0 0 {name=MSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4210 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 500 4240 0 0 {name=l238 lab=tone}
C {lab_pin.sym} 540 4270 0 0 {name=l239 lab=quiet}
C {lab_pin.sym} 540 4240 0 0 {name=l240 lab=VDD}
T {sleep detector} -400 4480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4620 0 0 {name=MS l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4590 0 0 {name=l241 lab=sleep}
C {lab_pin.sym} -20 4620 0 0 {name=l242 lab=IB}
C {lab_pin.sym} 20 4650 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 20 4620 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4620 0 0 {name=MPS l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4590 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 240 4620 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 280 4650 0 0 {name=l247 lab=sleep}
C {lab_pin.sym} 280 4620 0 0 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4620 0 0 {name=MWN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4590 0 0 {name=l249 lab=wake}
C {lab_pin.sym} 500 4620 0 0 {name=l250 lab=sleep}
C {lab_pin.sym} 540 4650 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 540 4620 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 4620 0 0 {name=MWP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 4590 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 760 4620 0 0 {name=l254 lab=sleep}
C {lab_pin.sym} 800 4650 0 0 {name=l255 lab=wake}
C {lab_pin.sym} 800 4620 0 0 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4620 0 0 {name=MZD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4590 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 1020 4620 0 0 {name=l258 lab=wake}
C {lab_pin.sym} 1060 4650 0 0 {name=l259 lab=pd}
C {lab_pin.sym} 1060 4620 0 0 {name=l260 lab=VDD}
T {wire loads at the drawn core's extracted node totals, rounded up; MIM bottom plates at 0.01 fF/um2 of plate} -400 4860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 5000 0 0 {name=CW_g1p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 4970 0 0 {name=l261 lab=g1p}
C {lab_pin.sym} 0 5030 0 0 {name=l262 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 5000 0 0 {name=CW_o1p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 4970 0 0 {name=l263 lab=o1p}
C {lab_pin.sym} 260 5030 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 5000 0 0 {name=CW_o1n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 4970 0 0 {name=l265 lab=o1n}
C {lab_pin.sym} 520 5030 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 5000 0 0 {name=CW_o2p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 4970 0 0 {name=l267 lab=o2p}
C {lab_pin.sym} 780 5030 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 5000 0 0 {name=CW_o2n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 4970 0 0 {name=l269 lab=o2n}
C {lab_pin.sym} 1040 5030 0 0 {name=l270 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 5000 0 0 {name=CW_o3p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 4970 0 0 {name=l271 lab=o3p}
C {lab_pin.sym} 1300 5030 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 5000 0 0 {name=CW_o3n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 4970 0 0 {name=l273 lab=o3n}
C {lab_pin.sym} 1560 5030 0 0 {name=l274 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1820 5000 0 0 {name=CW_g2p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1820 4970 0 0 {name=l275 lab=g2p}
C {lab_pin.sym} 1820 5030 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 5000 0 0 {name=CW_g2n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2080 4970 0 0 {name=l277 lab=g2n}
C {lab_pin.sym} 2080 5030 0 0 {name=l278 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2340 5000 0 0 {name=CW_g3p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2340 4970 0 0 {name=l279 lab=g3p}
C {lab_pin.sym} 2340 5030 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 5240 0 0 {name=CW_g3n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 5210 0 0 {name=l281 lab=g3n}
C {lab_pin.sym} 0 5270 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 5240 0 0 {name=CW_apn model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 260 5210 0 0 {name=l283 lab=apn}
C {lab_pin.sym} 260 5270 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 5240 0 0 {name=CW_app model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 520 5210 0 0 {name=l285 lab=app}
C {lab_pin.sym} 520 5270 0 0 {name=l286 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 5240 0 0 {name=CW_ann model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 780 5210 0 0 {name=l287 lab=ann}
C {lab_pin.sym} 780 5270 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 5240 0 0 {name=CW_anp model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1040 5210 0 0 {name=l289 lab=anp}
C {lab_pin.sym} 1040 5270 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 5240 0 0 {name=CW_LOP model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 1300 5210 0 0 {name=l291 lab=LOP}
C {lab_pin.sym} 1300 5270 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 5240 0 0 {name=CW_LON model=cparasitic C=17f spiceprefix=X}
C {lab_pin.sym} 1560 5210 0 0 {name=l293 lab=LON}
C {lab_pin.sym} 1560 5270 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1820 5240 0 0 {name=CP_CIN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1820 5210 0 0 {name=l295 lab=g1p}
C {lab_pin.sym} 1820 5270 0 0 {name=l296 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 5240 0 0 {name=CP_C1P model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2080 5210 0 0 {name=l297 lab=g2p}
C {lab_pin.sym} 2080 5270 0 0 {name=l298 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2340 5240 0 0 {name=CP_C1N model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2340 5210 0 0 {name=l299 lab=g2n}
C {lab_pin.sym} 2340 5270 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 5480 0 0 {name=CP_C2P model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 5450 0 0 {name=l301 lab=g3p}
C {lab_pin.sym} 0 5510 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 5480 0 0 {name=CP_C2N model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 260 5450 0 0 {name=l303 lab=g3n}
C {lab_pin.sym} 260 5510 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 5480 0 0 {name=CP_CDPN model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 520 5450 0 0 {name=l305 lab=apn}
C {lab_pin.sym} 520 5510 0 0 {name=l306 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 5480 0 0 {name=CP_CDPP model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 780 5450 0 0 {name=l307 lab=app}
C {lab_pin.sym} 780 5510 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 5480 0 0 {name=CP_CDNN model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 1040 5450 0 0 {name=l309 lab=ann}
C {lab_pin.sym} 1040 5510 0 0 {name=l310 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 5480 0 0 {name=CP_CDNP model=cparasitic C=0.6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1560 5480 0 0 {name=CW_fn model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} 1560 5450 0 0 {name=l313 lab=fn}
C {lab_pin.sym} 1560 5510 0 0 {name=l314 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1820 5480 0 0 {name=CW_hp model=cparasitic C=22f spiceprefix=X}
C {lab_pin.sym} 1820 5450 0 0 {name=l315 lab=hp}
C {lab_pin.sym} 1820 5510 0 0 {name=l316 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2080 5480 0 0 {name=CW_kp model=cparasitic C=19f spiceprefix=X}
C {lab_pin.sym} 2080 5450 0 0 {name=l317 lab=kp}
C {lab_pin.sym} 2080 5510 0 0 {name=l318 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2340 5480 0 0 {name=CW_kn model=cparasitic C=13f spiceprefix=X}
C {lab_pin.sym} 2340 5450 0 0 {name=l319 lab=kn}
C {lab_pin.sym} 2340 5510 0 0 {name=l320 lab=VSS}
C {lab_pin.sym} 1300 5450 0 0 {name=l311 lab=anp}
C {lab_pin.sym} 1300 5510 0 0 {name=l312 lab=VSS}
