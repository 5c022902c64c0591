v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=T0}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=T1}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=T2}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=T3}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=T4}
C {opin.sym} -700 -200 0 0 {name=p6 lab=OUTP}
C {opin.sym} -700 -160 0 0 {name=p7 lab=OUTN}
C {ipin.sym} -700 -120 0 0 {name=p8 lab=IB}
C {iopin.sym} -700 -80 0 0 {name=p9 lab=VDD}
C {iopin.sym} -700 -40 0 0 {name=p10 lab=VSS}
T {5-bit current steering: every unit goes to OUTP or OUTN, the sinks take half of the total from each side} -400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MNDT l=1u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 0 {name=l11 lab=IB}
C {lab_pin.sym} -420 100 0 0 {name=l12 lab=IB}
C {lab_pin.sym} -380 130 0 0 {name=l13 lab=NSPLIT_D}
C {lab_pin.sym} -380 100 0 0 {name=l14 lab=VSS}
T {IB (4 uA) into a split-length diode} -340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MNDB l=4u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l15 lab=NSPLIT_D}
C {lab_pin.sym} -420 200 0 0 {name=l16 lab=IB}
C {lab_pin.sym} -380 230 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} -380 200 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 100 0 0 {name=MNPT l=1u w=1u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 70 0 0 {name=l19 lab=PREF}
C {lab_pin.sym} -170 100 0 0 {name=l20 lab=IB}
C {lab_pin.sym} -130 130 0 0 {name=l21 lab=NSPLIT_P}
C {lab_pin.sym} -130 100 0 0 {name=l22 lab=VSS}
T {9/16 of MNDT and MNDB, so PREF carries 2.25 uA} -90 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 200 0 0 {name=MNPB l=4u w=1u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 170 0 0 {name=l23 lab=NSPLIT_P}
C {lab_pin.sym} -170 200 0 0 {name=l24 lab=IB}
C {lab_pin.sym} -130 230 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -130 200 0 0 {name=l26 lab=VSS}
T {The upper devices hold both lower drains at the same voltage, so PREF draws IB at every corner} -450 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -200 0 0 {name=MPD l=2u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -170 -200 0 0 {name=l28 lab=PREF}
C {lab_pin.sym} -130 -170 0 0 {name=l29 lab=PREF}
C {lab_pin.sym} -130 -200 0 0 {name=l30 lab=VDD}
T {W/L of about 80 units, so a unit carries about 27 nA} -90 -220 0 0 0.2 0.2 {}
T {The unit current sets the LSB: 0.5 mV at the filter output needs about 27 nA around the 18 kOhm differential loop through lpf, the ring and RS with the tone off. PREF must settle in well under a microsecond after power-up, so the reference carries 2.25 uA through a short diode: at 20 um2 a unit and 0.25 uA the gate load took about 30 us} -190 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=MPR l=2u w=6.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -230 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 130 -200 0 0 {name=l32 lab=PREF}
C {lab_pin.sym} 170 -170 0 0 {name=l33 lab=NREP}
C {lab_pin.sym} 170 -200 0 0 {name=l34 lab=VDD}
T {16 units, a fifth of MPD} 210 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=MNR l=2u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l35 lab=NREP}
C {lab_pin.sym} 130 200 0 0 {name=l36 lab=NREP}
C {lab_pin.sym} 170 230 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 170 200 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 200 0 0 {name=MSP l=2u w=0.5u ng=1 m=31 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 170 0 0 {name=l39 lab=OUTP}
C {lab_pin.sym} 330 200 0 0 {name=l40 lab=NREP}
C {lab_pin.sym} 370 230 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 370 200 0 0 {name=l42 lab=VSS}
T {31/32 of the replica, 15.5 units a side} 410 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 200 0 0 {name=MSN l=2u w=0.5u ng=1 m=31 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 170 0 0 {name=l43 lab=OUTN}
C {lab_pin.sym} 530 200 0 0 {name=l44 lab=NREP}
C {lab_pin.sym} 570 230 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 570 200 0 0 {name=l46 lab=VSS}
T {Sink mismatch only moves the common mode, because both sides always take the same} 150 280 0 0 0.2 0.2 {}
T {bit 0} 900 -480 0 0 0.3 0.3 {}
T {1u/5u unit fingers, 2^k of them in bit k: 5 um2 a unit in moderate inversion keeps the MSB step's DNL near 0.2 LSB (one sigma)} 1060 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MU0_0 l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l48 lab=PREF}
C {lab_pin.sym} 1020 -370 0 0 {name=l49 lab=B0}
C {lab_pin.sym} 1020 -400 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -280 0 0 {name=MWP0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -310 0 0 {name=l51 lab=B0}
C {lab_pin.sym} 680 -280 0 0 {name=l52 lab=T0_N}
C {lab_pin.sym} 720 -250 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 720 -280 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -280 0 0 {name=MWN0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -310 0 0 {name=l55 lab=B0}
C {lab_pin.sym} 830 -280 0 0 {name=l56 lab=T0}
C {lab_pin.sym} 870 -250 0 0 {name=l57 lab=OUTN}
C {lab_pin.sym} 870 -280 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l60 lab=T0}
C {lab_pin.sym} 420 -370 0 0 {name=l61 lab=T0_N}
C {lab_pin.sym} 420 -400 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -280 0 0 {name=MNI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -310 0 0 {name=l63 lab=T0_N}
C {lab_pin.sym} 380 -280 0 0 {name=l64 lab=T0}
C {lab_pin.sym} 420 -250 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 420 -280 0 0 {name=l66 lab=VSS}
T {bit 1} 900 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -140 0 0 {name=MU1_0 l=5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 980 -140 0 0 {name=l68 lab=PREF}
C {lab_pin.sym} 1020 -110 0 0 {name=l69 lab=B1}
C {lab_pin.sym} 1020 -140 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -20 0 0 {name=MWP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -50 0 0 {name=l75 lab=B1}
C {lab_pin.sym} 680 -20 0 0 {name=l76 lab=T1_N}
C {lab_pin.sym} 720 10 0 0 {name=l77 lab=OUTP}
C {lab_pin.sym} 720 -20 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -20 0 0 {name=MWN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -50 0 0 {name=l79 lab=B1}
C {lab_pin.sym} 830 -20 0 0 {name=l80 lab=T1}
C {lab_pin.sym} 870 10 0 0 {name=l81 lab=OUTN}
C {lab_pin.sym} 870 -20 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -140 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 380 -140 0 0 {name=l84 lab=T1}
C {lab_pin.sym} 420 -110 0 0 {name=l85 lab=T1_N}
C {lab_pin.sym} 420 -140 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -20 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 0 {name=l87 lab=T1_N}
C {lab_pin.sym} 380 -20 0 0 {name=l88 lab=T1}
C {lab_pin.sym} 420 10 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 420 -20 0 0 {name=l90 lab=VSS}
T {bit 2} 900 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MU2_0 l=5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 90 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 980 120 0 0 {name=l92 lab=PREF}
C {lab_pin.sym} 1020 150 0 0 {name=l93 lab=B2}
C {lab_pin.sym} 1020 120 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 240 0 0 {name=MWP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 210 0 0 {name=l107 lab=B2}
C {lab_pin.sym} 680 240 0 0 {name=l108 lab=T2_N}
C {lab_pin.sym} 720 270 0 0 {name=l109 lab=OUTP}
C {lab_pin.sym} 720 240 0 0 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 240 0 0 {name=MWN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 210 0 0 {name=l111 lab=B2}
C {lab_pin.sym} 830 240 0 0 {name=l112 lab=T2}
C {lab_pin.sym} 870 270 0 0 {name=l113 lab=OUTN}
C {lab_pin.sym} 870 240 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 380 120 0 0 {name=l116 lab=T2}
C {lab_pin.sym} 420 150 0 0 {name=l117 lab=T2_N}
C {lab_pin.sym} 420 120 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l119 lab=T2_N}
C {lab_pin.sym} 380 240 0 0 {name=l120 lab=T2}
C {lab_pin.sym} 420 270 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 420 240 0 0 {name=l122 lab=VSS}
T {bit 3} 900 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 380 0 0 {name=MU3_0 l=5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 350 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 980 380 0 0 {name=l124 lab=PREF}
C {lab_pin.sym} 1020 410 0 0 {name=l125 lab=B3}
C {lab_pin.sym} 1020 380 0 0 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MWP3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l155 lab=B3}
C {lab_pin.sym} 680 500 0 0 {name=l156 lab=T3_N}
C {lab_pin.sym} 720 530 0 0 {name=l157 lab=OUTP}
C {lab_pin.sym} 720 500 0 0 {name=l158 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 500 0 0 {name=MWN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 470 0 0 {name=l159 lab=B3}
C {lab_pin.sym} 830 500 0 0 {name=l160 lab=T3}
C {lab_pin.sym} 870 530 0 0 {name=l161 lab=OUTN}
C {lab_pin.sym} 870 500 0 0 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 380 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 380 380 0 0 {name=l164 lab=T3}
C {lab_pin.sym} 420 410 0 0 {name=l165 lab=T3_N}
C {lab_pin.sym} 420 380 0 0 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l167 lab=T3_N}
C {lab_pin.sym} 380 500 0 0 {name=l168 lab=T3}
C {lab_pin.sym} 420 530 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l170 lab=VSS}
T {bit 4} 900 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 640 0 0 {name=MU4_0 l=5u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 610 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 980 640 0 0 {name=l172 lab=PREF}
C {lab_pin.sym} 1020 670 0 0 {name=l173 lab=B4}
C {lab_pin.sym} 1020 640 0 0 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 760 0 0 {name=MWP4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 730 0 0 {name=l235 lab=B4}
C {lab_pin.sym} 680 760 0 0 {name=l236 lab=T4_N}
C {lab_pin.sym} 720 790 0 0 {name=l237 lab=OUTP}
C {lab_pin.sym} 720 760 0 0 {name=l238 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 760 0 0 {name=MWN4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 730 0 0 {name=l239 lab=B4}
C {lab_pin.sym} 830 760 0 0 {name=l240 lab=T4}
C {lab_pin.sym} 870 790 0 0 {name=l241 lab=OUTN}
C {lab_pin.sym} 870 760 0 0 {name=l242 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=MPI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 380 640 0 0 {name=l244 lab=T4}
C {lab_pin.sym} 420 670 0 0 {name=l245 lab=T4_N}
C {lab_pin.sym} 420 640 0 0 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=MNI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l247 lab=T4_N}
C {lab_pin.sym} 380 760 0 0 {name=l248 lab=T4}
C {lab_pin.sym} 420 790 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 420 760 0 0 {name=l250 lab=VSS}
T {pMOS steering: an nMOS switch with 1.1 V on its gate leaked about 0.3 nA a bit into the output at ff 125 C, which cost 0.3 LSB of DNL} 670 -640 0 0 0.2 0.2 {}
T {static inverters, small devices} 360 860 0 0 0.2 0.2 {}
T {wire loads} -320 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 500 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 470 0 0 {name=l251 lab=OUTP}
C {lab_pin.sym} -300 530 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 500 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -200 470 0 0 {name=l253 lab=OUTN}
C {lab_pin.sym} -200 530 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 500 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -100 470 0 0 {name=l255 lab=PREF}
C {lab_pin.sym} -100 530 0 0 {name=l256 lab=VSS}
