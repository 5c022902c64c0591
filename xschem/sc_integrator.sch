v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator switch and capacitor network} -300 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=P1}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=P1E}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=P2E}
C {ipin.sym} -300 -20 0 0 {name=p8 lab=P2P}
C {ipin.sym} -300 20 0 0 {name=p9 lab=P2N}
C {iopin.sym} -300 60 0 0 {name=p10 lab=SUMP}
C {iopin.sym} -300 100 0 0 {name=p11 lab=SUMN}
C {iopin.sym} -300 140 0 0 {name=p12 lab=OUTP}
C {iopin.sym} -300 180 0 0 {name=p13 lab=OUTN}
C {iopin.sym} -300 220 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VREFP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VCM}
T {40 kOhm a side, VCM at the mean of the references} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=VCM}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=VREFN}
T {matched to R1} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C0 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=VSS}
T {about 1 pF, absorbs the right-plate charge in phi1} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=P1}
C {lab_pin.sym} 920 30 0 0 {name=l9 lab=LP}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=VSS}
T {nMOS only, every plate node stays below 0.4 V; 2 um is under 2 kOhm at the slow corner} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=VREFP}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=P2P}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=LP}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=VSS}
T {same size as M1} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=VREFN}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=P2N}
C {lab_pin.sym} 1520 30 0 0 {name=l17 lab=LP}
C {lab_pin.sym} 1520 0 0 0 {name=l18 lab=VSS}
T {same size as M1} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CSP model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l19 lab=RP}
C {lab_pin.sym} 0 290 0 0 {name=l20 lab=LP}
T {Cs 0.25 pF, top plate on the summing side} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l21 lab=RP}
C {lab_pin.sym} 280 260 0 0 {name=l22 lab=P1E}
C {lab_pin.sym} 320 290 0 0 {name=l23 lab=VCM}
C {lab_pin.sym} 320 260 0 0 {name=l24 lab=VSS}
T {bottom-plate sampling, opens first} 340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l25 lab=RP}
C {lab_pin.sym} 580 260 0 0 {name=l26 lab=P2E}
C {lab_pin.sym} 620 290 0 0 {name=l27 lab=SUMP}
C {lab_pin.sym} 620 260 0 0 {name=l28 lab=VSS}
T {early phase, same size as M4} 640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 260 0 0 {name=CIP model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 900 290 0 0 {name=l30 lab=SUMP}
T {Cint 0.5 pF, Cs/Cint = 0.5} 940 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=INN}
C {lab_pin.sym} 1180 260 0 0 {name=l32 lab=P1}
C {lab_pin.sym} 1220 290 0 0 {name=l33 lab=LN}
C {lab_pin.sym} 1220 260 0 0 {name=l34 lab=VSS}
T {N side mirrors the P side} 1240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l35 lab=VREFN}
C {lab_pin.sym} 1480 260 0 0 {name=l36 lab=P2P}
C {lab_pin.sym} 1520 290 0 0 {name=l37 lab=LN}
C {lab_pin.sym} 1520 260 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l39 lab=VREFP}
C {lab_pin.sym} -20 520 0 0 {name=l40 lab=P2N}
C {lab_pin.sym} 20 550 0 0 {name=l41 lab=LN}
C {lab_pin.sym} 20 520 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 520 0 0 {name=CSN model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 300 490 0 0 {name=l43 lab=RN}
C {lab_pin.sym} 300 550 0 0 {name=l44 lab=LN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l45 lab=RN}
C {lab_pin.sym} 580 520 0 0 {name=l46 lab=P1E}
C {lab_pin.sym} 620 550 0 0 {name=l47 lab=VCM}
C {lab_pin.sym} 620 520 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l49 lab=RN}
C {lab_pin.sym} 880 520 0 0 {name=l50 lab=P2E}
C {lab_pin.sym} 920 550 0 0 {name=l51 lab=SUMN}
C {lab_pin.sym} 920 520 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=CIN model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l53 lab=OUTN}
C {lab_pin.sym} 1200 550 0 0 {name=l54 lab=SUMN}
C {sg13g2_pr/cap_cpara.sym} 1500 520 0 0 {name=W1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l55 lab=SUMP}
C {lab_pin.sym} 1500 550 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=W2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l57 lab=SUMN}
C {lab_pin.sym} 0 810 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 780 0 0 {name=W3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l59 lab=LP}
C {lab_pin.sym} 300 810 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 780 0 0 {name=W4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=l61 lab=LN}
C {lab_pin.sym} 600 810 0 0 {name=l62 lab=VSS}
