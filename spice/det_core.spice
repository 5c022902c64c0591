* Emetrim detector core: RF switch, limiter, mixer with phase network, IF filter
.subckt det_core TAP TEST SEL EN IB VREFP VREFN OUTP OUTN VDD VSS
xsw TAP TEST SEL EN rfin VREFP VREFN VDD VSS rf_switch
xlim rfin lop lon IB VDD VSS limiter
xmix rfin lop lon ifp ifn VREFP VREFN VSS mixer
xlpf ifp ifn OUTP OUTN VSS lpf
.ends det_core
