v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping clock phases} -300 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=EN}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=D}
C {opin.sym} -300 -180 0 0 {name=p4 lab=P1}
C {opin.sym} -300 -140 0 0 {name=p5 lab=P1E}
C {opin.sym} -300 -100 0 0 {name=p6 lab=P1B}
C {opin.sym} -300 -60 0 0 {name=p7 lab=P2}
C {opin.sym} -300 -20 0 0 {name=p8 lab=P2E}
C {opin.sym} -300 20 0 0 {name=p9 lab=P2B}
C {opin.sym} -300 60 0 0 {name=p10 lab=P2P}
C {opin.sym} -300 100 0 0 {name=p11 lab=P2N}
C {iopin.sym} -300 140 0 0 {name=p12 lab=VDD}
C {iopin.sym} -300 180 0 0 {name=p13 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=XCB VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=CLKB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 0 0 0 {name=XNA VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 -20 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 240 20 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 360 0 0 0 {name=l5 lab=AN}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 0 0 0 {name=XNB VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 -20 0 0 {name=l6 lab=CLKB}
C {lab_pin.sym} 540 20 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 660 0 0 0 {name=l8 lab=BN}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 0 0 0 {name=XQ1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 -20 0 0 {name=l9 lab=AN}
C {lab_pin.sym} 840 20 0 0 {name=l10 lab=FB2}
C {lab_pin.sym} 960 0 0 0 {name=l11 lab=Q1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 0 0 0 {name=XQ2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 -20 0 0 {name=l12 lab=BN}
C {lab_pin.sym} 1140 20 0 0 {name=l13 lab=FB1}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=Q2}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1500 0 0 0 {name=XE1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 0 0 0 {name=l15 lab=Q1}
C {lab_pin.sym} 1540 0 0 0 {name=l16 lab=P1E}
T {buf_2 drives the four right-plate switch gates} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 260 0 0 {name=XE2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 260 0 0 {name=l17 lab=Q2}
C {lab_pin.sym} 40 260 0 0 {name=l18 lab=P2E}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 300 260 0 0 {name=XP1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 260 0 0 {name=l19 lab=P1E}
C {lab_pin.sym} 340 260 0 0 {name=l20 lab=P1}
T {one buffer delay after the early phase} 340 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 600 260 0 0 {name=XP2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 260 0 0 {name=l21 lab=P2E}
C {lab_pin.sym} 640 260 0 0 {name=l22 lab=P2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 260 0 0 {name=XI1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 260 0 0 {name=l23 lab=P1}
C {lab_pin.sym} 940 260 0 0 {name=l24 lab=P1B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 260 0 0 {name=XI2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 260 0 0 {name=l25 lab=P2}
C {lab_pin.sym} 1240 260 0 0 {name=l26 lab=P2B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 260 0 0 {name=XDB VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 260 0 0 {name=l27 lab=D}
C {lab_pin.sym} 1540 260 0 0 {name=l28 lab=DB}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 520 0 0 {name=XRP VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 500 0 0 {name=l29 lab=P2E}
C {lab_pin.sym} -60 540 0 0 {name=l30 lab=D}
C {lab_pin.sym} 60 520 0 0 {name=l31 lab=P2P}
T {reference select, timed like P2} 40 460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 520 0 0 {name=XRN VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 500 0 0 {name=l32 lab=P2E}
C {lab_pin.sym} 240 540 0 0 {name=l33 lab=DB}
C {lab_pin.sym} 360 520 0 0 {name=l34 lab=P2N}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 520 0 0 {name=XF1A VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 520 0 0 {name=l35 lab=P1}
C {lab_pin.sym} 640 520 0 0 {name=l36 lab=F1A}
T {inv_1 into 0.25 pF, about 0.5 ns a stage at the fast corner} 640 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 520 0 0 {name=CF1A model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 900 490 0 0 {name=l37 lab=F1A}
C {lab_pin.sym} 900 550 0 0 {name=l38 lab=VSS}
T {no resistor here, the poly model stalls the transient solver on a switching edge} 940 460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 520 0 0 {name=XF1B VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 520 0 0 {name=l39 lab=F1A}
C {lab_pin.sym} 1240 520 0 0 {name=l40 lab=FB1}
C {sg13g2_pr/cap_cmim.sym} 1500 520 0 0 {name=CF1B model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l41 lab=FB1}
C {lab_pin.sym} 1500 550 0 0 {name=l42 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 780 0 0 {name=XF2A VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 780 0 0 {name=l43 lab=P2}
C {lab_pin.sym} 40 780 0 0 {name=l44 lab=F2A}
C {sg13g2_pr/cap_cmim.sym} 300 780 0 0 {name=CF2A model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l45 lab=F2A}
C {lab_pin.sym} 300 810 0 0 {name=l46 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 780 0 0 {name=XF2B VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 780 0 0 {name=l47 lab=F2A}
C {lab_pin.sym} 640 780 0 0 {name=l48 lab=FB2}
C {sg13g2_pr/cap_cmim.sym} 900 780 0 0 {name=CF2B model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l49 lab=FB2}
C {lab_pin.sym} 900 810 0 0 {name=l50 lab=VSS}
