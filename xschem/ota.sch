v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode integrator OTA, pMOS input} -300 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -220 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -180 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=CMFB}
C {opin.sym} -300 -100 0 0 {name=p6 lab=VBT}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=IB}
C {ipin.sym} -300 -20 0 0 {name=p8 lab=EN}
C {iopin.sym} -300 20 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {20 uA diode, same density as the fold sinks} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB1 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {10 uA to the tail reference} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB2 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VBT}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {10 uA replica of the top sources for the CMFB} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MB3 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VBPC}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {10 uA into the pMOS cascode bias} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=PB0 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {tail reference, 1/10 of XP0} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=PB1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=VBT}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VBT}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {0.4 x the top source density} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=PB2 l=1u w=12.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=PX}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=VBPC}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VDD}
T {0.4 x the pMOS cascode} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=RP w=0.5u l=48u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 300 290 0 0 {name=l30 lab=PX}
T {25 kOhm sets the top source Vds near 0.25 V} 340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=PB3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 580 260 0 0 {name=l32 lab=VBP}
C {lab_pin.sym} 620 290 0 0 {name=l33 lab=VBNC}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=VDD}
T {10 uA into each nMOS cascode bias stack} 640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=PB5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 880 260 0 0 {name=l36 lab=VBP}
C {lab_pin.sym} 920 290 0 0 {name=l37 lab=VBNS}
C {lab_pin.sym} 920 260 0 0 {name=l38 lab=VDD}
T {same as PB3} 940 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MB4 l=1u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=VBNC}
C {lab_pin.sym} 1180 260 0 0 {name=l40 lab=VBNC}
C {lab_pin.sym} 1220 290 0 0 {name=l41 lab=NX}
C {lab_pin.sym} 1220 260 0 0 {name=l42 lab=VSS}
T {0.4 x the output cascode} 1240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=RN w=0.5u l=52u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 0 {name=l43 lab=NX}
C {lab_pin.sym} 1500 290 0 0 {name=l44 lab=VSS}
T {fold nodes near 0.33 V from 10 uA} 1540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MB6 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l45 lab=VBNS}
C {lab_pin.sym} -20 520 0 0 {name=l46 lab=VBNS}
C {lab_pin.sym} 20 550 0 0 {name=l47 lab=NY}
C {lab_pin.sym} 20 520 0 0 {name=l48 lab=VSS}
T {replica of the sink cascode} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=RS w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 490 0 0 {name=l49 lab=NY}
C {lab_pin.sym} 300 550 0 0 {name=l50 lab=VSS}
T {sink Vds near 0.18 V} 340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 520 0 0 {name=CDX model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 600 490 0 0 {name=l51 lab=NX}
C {lab_pin.sym} 600 550 0 0 {name=l52 lab=VSS}
T {0.25 pF on each bias node, also keeps the transient solver stable around the poly resistors} 640 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 520 0 0 {name=CDY model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 900 490 0 0 {name=l53 lab=NY}
C {lab_pin.sym} 900 550 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=CDP model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1200 550 0 0 {name=l56 lab=PX}
C {sg13g2_pr/cap_cmim.sym} 1500 520 0 0 {name=CDC model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l57 lab=VBNC}
C {lab_pin.sym} 1500 550 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=CDS model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l59 lab=VBNS}
C {lab_pin.sym} 0 810 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 780 0 0 {name=CDB model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 300 810 0 0 {name=l62 lab=VBPC}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 780 0 0 {name=XIEN VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 780 0 0 {name=l63 lab=EN}
C {lab_pin.sym} 640 780 0 0 {name=l64 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=MK0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l65 lab=IB}
C {lab_pin.sym} 880 780 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 920 810 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 920 780 0 0 {name=l68 lab=VSS}
T {takes IB when EN is low} 940 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=PK0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1180 780 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 1220 810 0 0 {name=l71 lab=VBP}
C {lab_pin.sym} 1220 780 0 0 {name=l72 lab=VDD}
T {minimum size, pulls the pMOS bias up when EN is low} 1240 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=PK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1480 780 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 1520 810 0 0 {name=l75 lab=VBT}
C {lab_pin.sym} 1520 780 0 0 {name=l76 lab=VDD}
T {same as PK0} 1540 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=P0 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 20 1070 0 0 {name=l79 lab=TAIL}
C {lab_pin.sym} 20 1040 0 0 {name=l80 lab=VDD}
T {100 uA tail} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1040 0 0 {name=P1 l=0.63u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l81 lab=TAIL}
C {lab_pin.sym} 280 1040 0 0 {name=l82 lab=INP}
C {lab_pin.sym} 320 1070 0 0 {name=l83 lab=F1}
C {lab_pin.sym} 320 1040 0 0 {name=l84 lab=VDD}
T {30 um2 a side for offset, weak inversion for gm} 340 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=P2 l=0.63u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l85 lab=TAIL}
C {lab_pin.sym} 580 1040 0 0 {name=l86 lab=INN}
C {lab_pin.sym} 620 1070 0 0 {name=l87 lab=F2}
C {lab_pin.sym} 620 1040 0 0 {name=l88 lab=VDD}
T {matched to P1} 640 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=N1 l=2u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l89 lab=S1}
C {lab_pin.sym} 880 1040 0 0 {name=l90 lab=IB}
C {lab_pin.sym} 920 1070 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 920 1040 0 0 {name=l92 lab=VSS}
T {75 uA, wide so it saturates at 0.18 V} 940 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=N2 l=2u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l93 lab=S2}
C {lab_pin.sym} 1180 1040 0 0 {name=l94 lab=IB}
C {lab_pin.sym} 1220 1070 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1220 1040 0 0 {name=l96 lab=VSS}
T {matched to N1} 1240 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=NS1 l=1u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l97 lab=F1}
C {lab_pin.sym} 1480 1040 0 0 {name=l98 lab=VBNS}
C {lab_pin.sym} 1520 1070 0 0 {name=l99 lab=S1}
C {lab_pin.sym} 1520 1040 0 0 {name=l100 lab=VSS}
T {sink cascode, restores the gain lost to the halo implant; L = 1 um keeps its drain small on the fold node} 1540 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=NS2 l=1u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l101 lab=F2}
C {lab_pin.sym} -20 1300 0 0 {name=l102 lab=VBNS}
C {lab_pin.sym} 20 1330 0 0 {name=l103 lab=S2}
C {lab_pin.sym} 20 1300 0 0 {name=l104 lab=VSS}
T {matched to NS1} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=NC1 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l105 lab=OUTN}
C {lab_pin.sym} 280 1300 0 0 {name=l106 lab=VBNC}
C {lab_pin.sym} 320 1330 0 0 {name=l107 lab=F1}
C {lab_pin.sym} 320 1300 0 0 {name=l108 lab=VSS}
T {25 uA output cascode; L = 1 um shrinks the fold-node capacitance, which lifts the second pole to about four times the phase-2 crossover} 340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=NC2 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l109 lab=OUTP}
C {lab_pin.sym} 580 1300 0 0 {name=l110 lab=VBNC}
C {lab_pin.sym} 620 1330 0 0 {name=l111 lab=F2}
C {lab_pin.sym} 620 1300 0 0 {name=l112 lab=VSS}
T {matched to NC1} 640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=PT1 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 880 1300 0 0 {name=l114 lab=CMFB}
C {lab_pin.sym} 920 1330 0 0 {name=l115 lab=T1}
C {lab_pin.sym} 920 1300 0 0 {name=l116 lab=VDD}
T {top source, small gate area to keep the CMFB divider ratio up} 940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=PT2 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1180 1300 0 0 {name=l118 lab=CMFB}
C {lab_pin.sym} 1220 1330 0 0 {name=l119 lab=T2}
C {lab_pin.sym} 1220 1300 0 0 {name=l120 lab=VDD}
T {matched to PT1} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=PC1 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l121 lab=T1}
C {lab_pin.sym} 1480 1300 0 0 {name=l122 lab=VBPC}
C {lab_pin.sym} 1520 1330 0 0 {name=l123 lab=OUTN}
C {lab_pin.sym} 1520 1300 0 0 {name=l124 lab=VDD}
T {25 uA pMOS cascode, wide to keep its Vds small at 1.08 V} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=PC2 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l125 lab=T2}
C {lab_pin.sym} -20 1560 0 0 {name=l126 lab=VBPC}
C {lab_pin.sym} 20 1590 0 0 {name=l127 lab=OUTP}
C {lab_pin.sym} 20 1560 0 0 {name=l128 lab=VDD}
T {matched to PC1} 40 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1560 0 0 {name=CC1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1530 0 0 {name=l129 lab=OUTP}
C {lab_pin.sym} 300 1590 0 0 {name=l130 lab=VSS}
T {load compensation, sets the loop crossover} 340 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1560 0 0 {name=CC2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1530 0 0 {name=l131 lab=OUTN}
C {lab_pin.sym} 600 1590 0 0 {name=l132 lab=VSS}
T {matched to CC1} 640 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1560 0 0 {name=W1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 1530 0 0 {name=l133 lab=OUTP}
C {lab_pin.sym} 900 1590 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1560 0 0 {name=W2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1530 0 0 {name=l135 lab=OUTN}
C {lab_pin.sym} 1200 1590 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 1560 0 0 {name=W3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 1530 0 0 {name=l137 lab=F1}
C {lab_pin.sym} 1500 1590 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=W4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l139 lab=F2}
C {lab_pin.sym} 0 1850 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 1820 0 0 {name=W5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1790 0 0 {name=l141 lab=INP}
C {lab_pin.sym} 300 1850 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1820 0 0 {name=W6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 1790 0 0 {name=l143 lab=INN}
C {lab_pin.sym} 600 1850 0 0 {name=l144 lab=VSS}
