v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=TAP}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=TEST}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=SEL}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=EN}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=RFIN}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=VREFP}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=VREFN}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VSS}
T {Two identical series-shunt arms, bootstrapped series gates} -300 -520 0 0 0.3 0.3 {}
T {arm A (TAP)} -100 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -350 0 0 {name=CCA model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -380 0 0 {name=l10 lab=TAP}
C {lab_pin.sym} 0 -320 0 0 {name=l11 lab=ARM_A}
T {about 2 pF: 33 ohm at 2.4 GHz, and it keeps the off arm's Im(Y) small} 30 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MSA l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l12 lab=ARM_A}
C {lab_pin.sym} 180 -200 0 0 {name=l13 lab=GATE_A}
C {lab_pin.sym} 220 -170 0 0 {name=l14 lab=RFIN}
C {lab_pin.sym} 220 -200 0 0 {name=l15 lab=VSS}
T {48u: Ron at most 35 ohm over a 250 mV cycle at ss} 260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -80 0 0 {name=RGA w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -110 0 0 {name=l16 lab=ON_A}
C {lab_pin.sym} 100 -50 0 0 {name=l17 lab=GATE_A}
T {30k = 15 x 1/(wCg) at 2.4 GHz, so the gate follows the tone} 130 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MHA l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 20 0 0 {name=l18 lab=ARM_A}
C {lab_pin.sym} 180 50 0 0 {name=l19 lab=OFF_A}
C {lab_pin.sym} 220 80 0 0 {name=l20 lab=VMID}
C {lab_pin.sym} 220 50 0 0 {name=l21 lab=VSS}
T {weak shunt (350 to 610 ohm) keeps the off arm's tap capacitance small} 260 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 -350 0 0 {name=CWA1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 450 -380 0 0 {name=l22 lab=TAP}
C {lab_pin.sym} 450 -320 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 550 -350 0 0 {name=CWA2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 550 -380 0 0 {name=l24 lab=ARM_A}
C {lab_pin.sym} 550 -320 0 0 {name=l25 lab=VSS}
T {arm B (TEST)} 600 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 -350 0 0 {name=CCB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -380 0 0 {name=l26 lab=TEST}
C {lab_pin.sym} 700 -320 0 0 {name=l27 lab=ARM_B}
T {about 2 pF: 33 ohm at 2.4 GHz, and it keeps the off arm's Im(Y) small} 730 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MSB l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l28 lab=ARM_B}
C {lab_pin.sym} 880 -200 0 0 {name=l29 lab=GATE_B}
C {lab_pin.sym} 920 -170 0 0 {name=l30 lab=RFIN}
C {lab_pin.sym} 920 -200 0 0 {name=l31 lab=VSS}
T {48u: Ron at most 35 ohm over a 250 mV cycle at ss} 960 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -80 0 0 {name=RGB w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -110 0 0 {name=l32 lab=ON_B}
C {lab_pin.sym} 800 -50 0 0 {name=l33 lab=GATE_B}
T {30k = 15 x 1/(wCg) at 2.4 GHz, so the gate follows the tone} 830 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MHB l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 20 0 0 {name=l34 lab=ARM_B}
C {lab_pin.sym} 880 50 0 0 {name=l35 lab=OFF_B}
C {lab_pin.sym} 920 80 0 0 {name=l36 lab=VMID}
C {lab_pin.sym} 920 50 0 0 {name=l37 lab=VSS}
T {weak shunt (350 to 610 ohm) keeps the off arm's tap capacitance small} 960 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1150 -350 0 0 {name=CWB1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1150 -380 0 0 {name=l38 lab=TEST}
C {lab_pin.sym} 1150 -320 0 0 {name=l39 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1250 -350 0 0 {name=CWB2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1250 -380 0 0 {name=l40 lab=ARM_B}
C {lab_pin.sym} 1250 -320 0 0 {name=l41 lab=VSS}
T {wire loads} 1380 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -350 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -380 0 0 {name=l42 lab=RFIN}
C {lab_pin.sym} 1400 -320 0 0 {name=l43 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 -350 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -380 0 0 {name=l44 lab=VMID}
C {lab_pin.sym} 1500 -320 0 0 {name=l45 lab=VSS}
T {RF DC of 0.20 V} 1300 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1400 -50 0 0 {name=RD1 w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -80 0 0 {name=l46 lab=VREFP}
C {lab_pin.sym} 1400 -20 0 0 {name=l47 lab=VMID}
T {10k each, 10 uA from the reference} 1430 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 50 0 0 {name=RD2 w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 20 0 0 {name=l48 lab=VMID}
C {lab_pin.sym} 1400 80 0 0 {name=l49 lab=VREFN}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RD3 w=0.5e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l50 lab=VMID}
C {lab_pin.sym} 1600 30 0 0 {name=l51 lab=RFIN}
T {RFIN takes VMID with no DC current, so both sides of an arm sit at the same DC. 10k Thevenin keeps RFIN within 1 mV in 0.2 us after power-up; 50k settled in about 3 us} 1630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=CM model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l52 lab=VMID}
C {lab_pin.sym} 1600 230 0 0 {name=l53 lab=VSS}
T {2 pF bypass of the shunt return, 33 ohm at 2.4 GHz} 1630 180 0 0 0.2 0.2 {}
T {control: ON_A = EN and not SEL, ON_B = EN and SEL} -300 300 0 0 0.3 0.3 {}
T {static logic, small devices} -300 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 420 0 0 {name=MPEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 390 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} -320 420 0 0 {name=l55 lab=EN}
C {lab_pin.sym} -280 450 0 0 {name=l56 lab=EN_N}
C {lab_pin.sym} -280 420 0 0 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 540 0 0 {name=MNEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 510 0 0 {name=l58 lab=EN_N}
C {lab_pin.sym} -320 540 0 0 {name=l59 lab=EN}
C {lab_pin.sym} -280 570 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} -280 540 0 0 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 420 0 0 {name=MPSEL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 390 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} -120 420 0 0 {name=l63 lab=SEL}
C {lab_pin.sym} -80 450 0 0 {name=l64 lab=SEL_N}
C {lab_pin.sym} -80 420 0 0 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 540 0 0 {name=MNSEL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 510 0 0 {name=l66 lab=SEL_N}
C {lab_pin.sym} -120 540 0 0 {name=l67 lab=SEL}
C {lab_pin.sym} -80 570 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} -80 540 0 0 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 420 0 0 {name=MPNA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 390 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 130 420 0 0 {name=l71 lab=EN_N}
C {lab_pin.sym} 170 450 0 0 {name=l72 lab=NA_MID}
C {lab_pin.sym} 170 420 0 0 {name=l73 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 520 0 0 {name=MPNA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 490 0 0 {name=l74 lab=NA_MID}
C {lab_pin.sym} 130 520 0 0 {name=l75 lab=SEL}
C {lab_pin.sym} 170 550 0 0 {name=l76 lab=ON_A}
C {lab_pin.sym} 170 520 0 0 {name=l77 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 640 0 0 {name=MNNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 610 0 0 {name=l78 lab=ON_A}
C {lab_pin.sym} 130 640 0 0 {name=l79 lab=EN_N}
C {lab_pin.sym} 170 670 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 170 640 0 0 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=MNNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 0 {name=l82 lab=ON_A}
C {lab_pin.sym} 280 640 0 0 {name=l83 lab=SEL}
C {lab_pin.sym} 320 670 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 320 640 0 0 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 420 0 0 {name=MPNB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 390 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 480 420 0 0 {name=l87 lab=EN_N}
C {lab_pin.sym} 520 450 0 0 {name=l88 lab=NB_MID}
C {lab_pin.sym} 520 420 0 0 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 520 0 0 {name=MPNB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 490 0 0 {name=l90 lab=NB_MID}
C {lab_pin.sym} 480 520 0 0 {name=l91 lab=SEL_N}
C {lab_pin.sym} 520 550 0 0 {name=l92 lab=ON_B}
C {lab_pin.sym} 520 520 0 0 {name=l93 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=MNNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 0 {name=l94 lab=ON_B}
C {lab_pin.sym} 480 640 0 0 {name=l95 lab=EN_N}
C {lab_pin.sym} 520 670 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 520 640 0 0 {name=l97 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 640 0 0 {name=MNNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 610 0 0 {name=l98 lab=ON_B}
C {lab_pin.sym} 630 640 0 0 {name=l99 lab=SEL_N}
C {lab_pin.sym} 670 670 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 670 640 0 0 {name=l101 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 420 0 0 {name=MPFA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 390 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 830 420 0 0 {name=l103 lab=ON_A}
C {lab_pin.sym} 870 450 0 0 {name=l104 lab=OFF_A}
C {lab_pin.sym} 870 420 0 0 {name=l105 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 540 0 0 {name=MNFA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 510 0 0 {name=l106 lab=OFF_A}
C {lab_pin.sym} 830 540 0 0 {name=l107 lab=ON_A}
C {lab_pin.sym} 870 570 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 870 540 0 0 {name=l109 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 420 0 0 {name=MPFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 390 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1030 420 0 0 {name=l111 lab=ON_B}
C {lab_pin.sym} 1070 450 0 0 {name=l112 lab=OFF_B}
C {lab_pin.sym} 1070 420 0 0 {name=l113 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 540 0 0 {name=MNFB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 510 0 0 {name=l114 lab=OFF_B}
C {lab_pin.sym} 1030 540 0 0 {name=l115 lab=ON_B}
C {lab_pin.sym} 1070 570 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1070 540 0 0 {name=l117 lab=VSS}
