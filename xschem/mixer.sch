v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mixer: three-section RC lag into RF+, RF- bypassed at 0.2 V, four-switch ring} -400 -460 0 0 0.3 0.3 {}
T {LON drives the RF+ to IFP switch. The ladder lags RF+ by about 67 degrees at k near 0.55, and its lag grows with wcs passives, so it takes back part of the extra LO delay at the slow corner.} -400 -420 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=RF}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=LOP}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=LON}
C {opin.sym} -400 -180 0 0 {name=p4 lab=IFP}
C {opin.sym} -400 -140 0 0 {name=p5 lab=IFN}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=VREFP}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=VREFN}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RDP w=0.5u l=19.2u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VREFP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rfm}
T {10k each, mean of VREFP and VREFN; 5k Thevenin so RF- and the IF common mode settle within 0.6 us} 20 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RDN w=0.5u l=19.2u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=rfm}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=VREFN}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CM model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=rfm}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=VSS}
T {1.4 pF, RF- at AC ground} 540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 720 0 0 {name=RA1 w=2u l=0.5u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 780 690 0 0 {name=l101 lab=RF}
C {lab_pin.sym} 780 750 0 0 {name=l102 lab=rfa}
T {100 ohm, impedance rises 1.5x a section so each loads the last lightly} 800 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 720 0 0 {name=CA1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l103 lab=rfa}
C {lab_pin.sym} 1040 750 0 0 {name=l104 lab=VSS}
T {about 200 fF, 22 degrees a section} 1060 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 720 0 0 {name=RA2 w=2u l=0.88u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l105 lab=rfa}
C {lab_pin.sym} 1300 750 0 0 {name=l106 lab=rfb}
C {sg13g2_pr/cap_cmim.sym} 1560 720 0 0 {name=CA2 model=cap_cmim w=9.4e-6 l=9.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 690 0 0 {name=l107 lab=rfb}
C {lab_pin.sym} 1560 750 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 720 0 0 {name=RA3 w=2u l=1.46u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l109 lab=rfb}
C {lab_pin.sym} 1820 750 0 0 {name=l110 lab=rfp}
C {sg13g2_pr/cap_cmim.sym} 2080 720 0 0 {name=CL model=cap_cmim w=7.7e-6 l=7.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 690 0 0 {name=l111 lab=rfp}
C {lab_pin.sym} 2080 750 0 0 {name=l112 lab=VSS}
T {last section, switch and wire capacitance included} 2100 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RS w=1u l=30.7u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 lab=rfp}
C {lab_pin.sym} 1040 30 0 0 {name=l10 lab=rfm}
T {8k re-biases RF+ to RF-, and k is 0.52 to 0.63 with the ladder and the filter load} 1060 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l11 lab=rfp}
C {lab_pin.sym} -20 240 0 0 {name=l12 lab=LON}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=IFP}
C {lab_pin.sym} 20 240 0 0 {name=l14 lab=VSS}
T {small switch, light LO load, Ron far below the 7.8k filter} 10 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=l15 lab=rfm}
C {lab_pin.sym} 240 240 0 0 {name=l16 lab=LON}
C {lab_pin.sym} 280 270 0 0 {name=l17 lab=IFN}
C {lab_pin.sym} 280 240 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l19 lab=rfp}
C {lab_pin.sym} 500 240 0 0 {name=l20 lab=LOP}
C {lab_pin.sym} 540 270 0 0 {name=l21 lab=IFN}
C {lab_pin.sym} 540 240 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 240 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 0 {name=l23 lab=rfm}
C {lab_pin.sym} 760 240 0 0 {name=l24 lab=LOP}
C {lab_pin.sym} 800 270 0 0 {name=l25 lab=IFP}
C {lab_pin.sym} 800 240 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=CW_rfp model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l27 lab=rfp}
C {lab_pin.sym} 0 510 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 480 0 0 {name=CW_rfm model=cparasitic C=17f spiceprefix=X}
C {lab_pin.sym} 260 450 0 0 {name=l29 lab=rfm}
C {lab_pin.sym} 260 510 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 480 0 0 {name=CW_IFP model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l31 lab=IFP}
C {lab_pin.sym} 520 510 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 480 0 0 {name=CW_IFN model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} 780 450 0 0 {name=l33 lab=IFN}
C {lab_pin.sym} 780 510 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 480 0 0 {name=CW_rfa model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1040 450 0 0 {name=l200 lab=rfa}
C {lab_pin.sym} 1040 510 0 0 {name=l201 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 480 0 0 {name=CW_rfb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 450 0 0 {name=l202 lab=rfb}
C {lab_pin.sym} 1300 510 0 0 {name=l203 lab=VSS}
