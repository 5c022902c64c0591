* Emetrim macro: detector core, trim DAC, bias and modulator
.subckt emetrim TAP TEST SEL EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK DOUT IBIAS VREFP VREFN VDD VSS
xbias IBIAS EN ib_lim ib_ota ib_dac VDD VSS bias
xcore TAP TEST SEL EN ib_lim VREFP VREFN outp outn VDD VSS det_core
xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 outp outn ib_dac VDD VSS trim_dac
xmod outp outn VREFP VREFN CLK EN ib_ota DOUT VDD VSS modulator
.ends emetrim
