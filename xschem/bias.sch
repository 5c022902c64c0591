v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=EN}
C {opin.sym} -600 -320 0 0 {name=p3 lab=IB_LIM}
C {opin.sym} -600 -280 0 0 {name=p4 lab=IB_OTA}
C {opin.sym} -600 -240 0 0 {name=p5 lab=IB_DAC}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=VSS}
T {IBIAS mirrored to the limiter, OTA and trim DAC, gated by EN} -300 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN0T l=1u w=16u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l8 lab=IBIAS}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 20 130 0 0 {name=l10 lab=NSPLIT0}
C {lab_pin.sym} 20 100 0 0 {name=l11 lab=VSS}
T {IBIAS 20 uA into this split-length diode} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0B l=4u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l12 lab=NSPLIT0}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} 20 230 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN1T l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l16 lab=PBIAS}
C {lab_pin.sym} 280 100 0 0 {name=l17 lab=IBIAS}
C {lab_pin.sym} 320 130 0 0 {name=l18 lab=NSPLIT1}
C {lab_pin.sym} 320 100 0 0 {name=l19 lab=VSS}
T {half of MN0: 10 uA into the PMOS diode} 360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN1B l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l20 lab=NSPLIT1}
C {lab_pin.sym} 280 200 0 0 {name=l21 lab=IBIAS}
C {lab_pin.sym} 320 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l23 lab=VSS}
T {The upper device holds the lower one's drain, so MN1 copies MN0 while PBIAS moves from 0.4 V to 0.75 V} -100 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP0 l=4u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l25 lab=PBIAS}
C {lab_pin.sym} 320 -170 0 0 {name=l26 lab=PBIAS}
C {lab_pin.sym} 320 -200 0 0 {name=l27 lab=VDD}
T {10 units of 1 uA} 360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPL l=4u w=2u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l29 lab=PBIAS}
C {lab_pin.sym} 620 -170 0 0 {name=l30 lab=IB_LIM}
C {lab_pin.sym} 620 -200 0 0 {name=l31 lab=VDD}
T {20 units} 660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPO l=4u w=2u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l33 lab=PBIAS}
C {lab_pin.sym} 920 -170 0 0 {name=l34 lab=IB_OTA}
C {lab_pin.sym} 920 -200 0 0 {name=l35 lab=VDD}
T {20 units} 960 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPD l=4u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l37 lab=PBIAS}
C {lab_pin.sym} 1220 -170 0 0 {name=l38 lab=IB_DAC}
C {lab_pin.sym} 1220 -200 0 0 {name=l39 lab=VDD}
T {4 units, so the trim DAC's mirrors charge their gates within 0.2 us} 1260 -220 0 0 0.2 0.2 {}
T {L = 4u keeps each output within 2.5 % down to 0.28 V across the device} 560 -120 0 0 0.2 0.2 {}
T {EN low pulls both mirror gates to their rails} -300 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 520 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 490 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} -320 520 0 0 {name=l41 lab=EN}
C {lab_pin.sym} -280 550 0 0 {name=l42 lab=EN_N}
C {lab_pin.sym} -280 520 0 0 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 640 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 610 0 0 {name=l44 lab=EN_N}
C {lab_pin.sym} -320 640 0 0 {name=l45 lab=EN}
C {lab_pin.sym} -280 670 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} -280 640 0 0 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l48 lab=IBIAS}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=EN_N}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l51 lab=VSS}
T {also sinks IBIAS while off} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 280 520 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 320 550 0 0 {name=l54 lab=PBIAS}
C {lab_pin.sym} 320 520 0 0 {name=l55 lab=VDD}
T {enable devices carry no signal current, so they are minimum length} -300 760 0 0 0.2 0.2 {}
T {wire loads} 680 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 200 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l56 lab=PBIAS}
C {lab_pin.sym} 700 230 0 0 {name=l57 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l58 lab=IBIAS}
C {lab_pin.sym} 800 230 0 0 {name=l59 lab=VSS}
