v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with SR latch} -300 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=EN}
C {opin.sym} -300 -140 0 0 {name=p5 lab=D}
C {opin.sym} -300 -100 0 0 {name=p6 lab=DOUT}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {tail as wide as one input device} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=XA}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=TL}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {8 um so that the pair still conducts at the slow corner, where the input common mode (VDD/2, 0.54 V) sits near Vth; 1 mV resolves in about 1.7 ns there} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=XB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=TL}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=OA}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=OB}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=XA}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {latch pair} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=OB}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=OA}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=XB}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=OB}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=OA}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {weak pMOS so the nMOS side wins at low supply} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=OA}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=OB}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 320 290 0 0 {name=l31 lab=OA}
C {lab_pin.sym} 320 260 0 0 {name=l32 lab=VDD}
T {minimum reset switches} 340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 620 290 0 0 {name=l35 lab=OB}
C {lab_pin.sym} 620 260 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 920 290 0 0 {name=l39 lab=XA}
C {lab_pin.sym} 920 260 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 1220 290 0 0 {name=l43 lab=XB}
C {lab_pin.sym} 1220 260 0 0 {name=l44 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 260 0 0 {name=XBA VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 260 0 0 {name=l45 lab=OA}
C {lab_pin.sym} 1540 260 0 0 {name=l46 lab=SA}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 520 0 0 {name=XBB VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 520 0 0 {name=l47 lab=OB}
C {lab_pin.sym} 40 520 0 0 {name=l48 lab=SB}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 520 0 0 {name=XL1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 500 0 0 {name=l49 lab=SB}
C {lab_pin.sym} 240 540 0 0 {name=l50 lab=QB}
C {lab_pin.sym} 360 520 0 0 {name=l51 lab=DL}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 520 0 0 {name=XL2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 500 0 0 {name=l52 lab=SA}
C {lab_pin.sym} 540 540 0 0 {name=l53 lab=DL}
C {lab_pin.sym} 660 520 0 0 {name=l54 lab=QB}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 900 520 0 0 {name=XOUT VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 500 0 0 {name=l55 lab=DL}
C {lab_pin.sym} 840 540 0 0 {name=l56 lab=EN}
C {lab_pin.sym} 960 520 0 0 {name=l57 lab=DOUT}
C {sg13g2_pr/cap_cpara.sym} 1200 520 0 0 {name=W1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l58 lab=OA}
C {lab_pin.sym} 1200 550 0 0 {name=l59 lab=VSS}
T {10 fF on the latch outputs, wire load with margin; the slower regeneration also eases the transient solver through the decision} 1240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 520 0 0 {name=W2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l60 lab=OB}
C {lab_pin.sym} 1500 550 0 0 {name=l61 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=W3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l62 lab=XA}
C {lab_pin.sym} 0 810 0 0 {name=l63 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 780 0 0 {name=W4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l64 lab=XB}
C {lab_pin.sym} 300 810 0 0 {name=l65 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 780 0 0 {name=W5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=l66 lab=TL}
C {lab_pin.sym} 600 810 0 0 {name=l67 lab=VSS}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 780 0 0 {name=XBD VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 780 0 0 {name=l76 lab=DL}
C {lab_pin.sym} 1540 780 0 0 {name=l77 lab=D}
T {D leaves through a buffer, so the reference-select gates and their phase-2 edges neither load nor kick the latch node} 1540 720 0 0 0.2 0.2 {}
