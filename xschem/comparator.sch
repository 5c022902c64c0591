v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with a set/clear latch} -300 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=EN}
C {opin.sym} -300 -140 0 0 {name=p5 lab=D}
C {opin.sym} -300 -100 0 0 {name=p6 lab=DOUT}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=VSS}
T {tail} -20 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {input pair. At slow, 1 mV decides in 5.9 ns at the 0.54 V common mode and in 11 ns at 0.50 V, and does not decide within the phase at 0.45 V} 280 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=XA}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=TL}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=XB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=TL}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {kickback neutralisation onto the opposite drain. Half the pair's width with source tied to drain, so that its gate charge follows the pair's Cgd in saturation and in triode} 880 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=XB}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=XB}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=XA}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=XA}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {latch pair} -20 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=OA}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=OB}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=XA}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l25 lab=OB}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=OA}
C {lab_pin.sym} 320 290 0 0 {name=l27 lab=XB}
C {lab_pin.sym} 320 260 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 580 260 0 0 {name=l30 lab=OB}
C {lab_pin.sym} 620 290 0 0 {name=l31 lab=OA}
C {lab_pin.sym} 620 260 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 880 260 0 0 {name=l34 lab=OA}
C {lab_pin.sym} 920 290 0 0 {name=l35 lab=OB}
C {lab_pin.sym} 920 260 0 0 {name=l36 lab=VDD}
T {reset} -20 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 20 550 0 0 {name=l39 lab=OA}
C {lab_pin.sym} 20 520 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 280 520 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 320 550 0 0 {name=l43 lab=OB}
C {lab_pin.sym} 320 520 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 580 520 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 620 550 0 0 {name=l47 lab=XA}
C {lab_pin.sym} 620 520 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 880 520 0 0 {name=l50 lab=CLK}
C {lab_pin.sym} 920 550 0 0 {name=l51 lab=XB}
C {lab_pin.sym} 920 520 0 0 {name=l52 lab=VDD}
T {output inverters skewed to trip at about 0.5 V, so that SA or SB rises only on a clearly low output} -20 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MIAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l53 lab=SA}
C {lab_pin.sym} -20 780 0 0 {name=l54 lab=OA}
C {lab_pin.sym} 20 810 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=MIAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 280 780 0 0 {name=l58 lab=OA}
C {lab_pin.sym} 320 810 0 0 {name=l59 lab=SA}
C {lab_pin.sym} 320 780 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MIBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l61 lab=SB}
C {lab_pin.sym} 580 780 0 0 {name=l62 lab=OB}
C {lab_pin.sym} 620 810 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 780 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=MIBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 880 780 0 0 {name=l66 lab=OB}
C {lab_pin.sym} 920 810 0 0 {name=l67 lab=SB}
C {lab_pin.sym} 920 780 0 0 {name=l68 lab=VDD}
T {set and clear, each needing one output low and the other still high. With both outputs high (reset) or both low (before regeneration) the latch holds} -20 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l69 lab=HB}
C {lab_pin.sym} -20 1040 0 0 {name=l70 lab=SA}
C {lab_pin.sym} 20 1070 0 0 {name=l71 lab=NS}
C {lab_pin.sym} 20 1040 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l73 lab=NS}
C {lab_pin.sym} 280 1040 0 0 {name=l74 lab=OB}
C {lab_pin.sym} 320 1070 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 320 1040 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l77 lab=H}
C {lab_pin.sym} 580 1040 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 620 1070 0 0 {name=l79 lab=NC}
C {lab_pin.sym} 620 1040 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l81 lab=NC}
C {lab_pin.sym} 880 1040 0 0 {name=l82 lab=OA}
C {lab_pin.sym} 920 1070 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 920 1040 0 0 {name=l84 lab=VSS}
T {keeper, weak against the set and clear stacks} -20 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MKP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l86 lab=HB}
C {lab_pin.sym} 20 1330 0 0 {name=l87 lab=H}
C {lab_pin.sym} 20 1300 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MKN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l89 lab=H}
C {lab_pin.sym} 280 1300 0 0 {name=l90 lab=HB}
C {lab_pin.sym} 320 1330 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 320 1300 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MKP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 580 1300 0 0 {name=l94 lab=H}
C {lab_pin.sym} 620 1330 0 0 {name=l95 lab=HB}
C {lab_pin.sym} 620 1300 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MKN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l97 lab=HB}
C {lab_pin.sym} 880 1300 0 0 {name=l98 lab=H}
C {lab_pin.sym} 920 1330 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 920 1300 0 0 {name=l100 lab=VSS}
T {hold cap} 1180 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1300 0 0 {name=CH model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l101 lab=H}
C {lab_pin.sym} 1200 1330 0 0 {name=l102 lab=VSS}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 1560 0 0 {name=XBD VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 1560 0 0 {name=l103 lab=H}
C {lab_pin.sym} 40 1560 0 0 {name=l104 lab=D}
T {D leaves through a buffer, so the reference-select gates and their phase-2 edges neither load nor kick the hold node} 40 1500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 900 1560 0 0 {name=XOUT VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 1540 0 0 {name=l105 lab=H}
C {lab_pin.sym} 840 1580 0 0 {name=l106 lab=EN}
C {lab_pin.sym} 960 1560 0 0 {name=l107 lab=DOUT}
T {estimated wire loads} -20 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=W1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l108 lab=OA}
C {lab_pin.sym} 0 1850 0 0 {name=l109 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 1820 0 0 {name=W2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1790 0 0 {name=l110 lab=OB}
C {lab_pin.sym} 300 1850 0 0 {name=l111 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1820 0 0 {name=W3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1790 0 0 {name=l112 lab=XA}
C {lab_pin.sym} 600 1850 0 0 {name=l113 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1820 0 0 {name=W4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1790 0 0 {name=l114 lab=XB}
C {lab_pin.sym} 900 1850 0 0 {name=l115 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1820 0 0 {name=W5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1790 0 0 {name=l116 lab=TL}
C {lab_pin.sym} 1200 1850 0 0 {name=l117 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 1820 0 0 {name=W6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1790 0 0 {name=l118 lab=HB}
C {lab_pin.sym} 1500 1850 0 0 {name=l119 lab=VSS}
