* First-order switched-capacitor delta-sigma modulator

.subckt modulator INP INN VREFP VREFN CLK EN IB DOUT VDD VSS
xclk CLK EN D P1 P1E P1B P2 P2E P2B P2P P2N VDD VSS clock_phases
xint INP INN VREFP VREFN P1 P1E P2E P2P P2N SUMP SUMN INTP INTN VSS sc_integrator
xota SUMN SUMP INTP INTN CMFB VBT IB EN VDD VSS ota
xcmfb INTP INTN CMFB VBT P1B P2B VDD VSS cmfb
xcmp INTP INTN P1 EN D DOUT VDD VSS comparator
.ends modulator
