v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IF low-pass, one differential pole at 2 MHz} -300 -300 0 0 0.3 0.3 {}
T {7.8k a side} 60 -230 0 0 0.2 0.2 {}
T {2.5 pF each way between the outputs, 5 pF in all: the same 2 MHz differential pole as 10 pF a side to ground, 20 x the 0.25 pF sampling cap; 67 dB at 4.8 GHz} 160 -260 0 0 0.2 0.2 {}
T {The large cap sits across the outputs, so the common mode sees only 1 pF a side and settles within 0.3 us of power-up. The two halves are drawn top plate to opposite outputs so each output sees the same bottom-plate load.} 160 -340 0 0 0.2 0.2 {}
T {1 pF a side to ground holds the common mode against the 2.4 GHz feedthrough and the sampling kicks} 420 -230 0 0 0.2 0.2 {}
T {wire loads} 700 -160 0 0 0.2 0.2 {}
C {ipin.sym} -250 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -250 -150 0 0 {name=p2 lab=INN}
C {opin.sym} -150 -200 0 0 {name=p3 lab=OUTP}
C {opin.sym} -150 -150 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -250 -100 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=R1 w=1e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=OUTP}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=R2 w=1e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 20 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 0 80 0 0 {name=l4 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=C1 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 200 -120 0 0 {name=l6 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 200 50 0 0 {name=C2 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 20 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 200 80 0 0 {name=l8 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 450 -150 0 0 {name=CCP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -180 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 450 -120 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 450 50 0 0 {name=CCN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 20 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 450 80 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 -150 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 700 -120 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 -150 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -180 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 800 -120 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 50 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 20 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} 700 80 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 50 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 20 0 0 {name=l19 lab=OUTN}
C {lab_pin.sym} 800 80 0 0 {name=l20 lab=VSS}
