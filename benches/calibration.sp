Emetrim two-point calibration through the test port, then three tones read at the tap
.include spice/det_core.spice
.include spice/modulator.spice
.include spice/emetrim.spice
.option method=gear
.param period=62.5n
.param step=0.5u
.param cal_low=0.1
.param cal_high=0.186
.param tap_1=0.05
.param tap_2=0.12
.param tap_3=0.25

* supply, bias and reference
vdd vdd 0 {vdd}
ibias vdd ibias dc 20u
vrefp vrefp 0 0.3
vrefn vrefn 0 0.1

* 16 MHz clock with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p {period/2-100p} {period})
rclock clock_source clk 100

* test port selected until the tap tones, then the tap; trim at mid-scale
ren vdd en 1k
vselect select 0 pwl(0 {vdd} {3*step-4n} {vdd} {3*step-3n} 0)
rsel select sel 1k
rbit0 t0 0 1k
rbit1 t1 0 1k
rbit2 t2 0 1k
rbit3 t3 0 1k
rbit4 vdd t4 1k

* tones: off, then 100 and 186 mV at the test port, then 50, 120 and 250 mV at the tap
vtest_level test_level 0 pwl(0 0 {step} 0 {step+2n} {cal_low} {2*step} {cal_low} {2*step+2n} {cal_high} {3*step} {cal_high} {3*step+2n} 0)
vtap_level tap_level 0 pwl(0 0 {3*step} 0 {3*step+2n} {tap_1} {4*step} {tap_1} {4*step+2n} {tap_2} {5*step} {tap_2} {5*step+2n} {tap_3})
btest test_source 0 v = v(test_level) * sin(2 * pi * 2.4e9 * time)
btap tap_source 0 v = v(tap_level) * sin(2 * pi * 2.4e9 * time)
rtest test_source test 50
rtap tap_source tap 50

xdut tap test sel en t0 t1 t2 t3 t4 clk dout ibias vrefp vrefn vdd 0 emetrim
xload dout_load dout vdd 0 sg13g2_inv_1

* The summing, integrator and CMFB nodes are reached only through capacitors, so they
* are held near their working values for the operating point, and the phase latch starts
* in phi2; without these the operating point fails at the slow corner.
.ic v(xdut.xmod.sump)=0.2 v(xdut.xmod.sumn)=0.2 v(xdut.xmod.intp)={vdd/2} v(xdut.xmod.intn)={vdd/2} v(xdut.xmod.cmfb)={vdd-0.5}
.nodeset v(clk)=0 v(xdut.xmod.xclk.q1)=0 v(xdut.xmod.xclk.q2)={vdd} v(xdut.xmod.p1)=0 v(xdut.xmod.p1e)=0 v(xdut.xmod.p1b)={vdd}
.nodeset v(xdut.xmod.p2)={vdd} v(xdut.xmod.p2e)={vdd} v(xdut.xmod.p2b)=0 v(xdut.xmod.xclk.fb1)=0 v(xdut.xmod.xclk.fb2)={vdd}
.nodeset v(xdut.xmod.xclk.f1a)={vdd} v(xdut.xmod.xclk.f2a)=0

* filtered output as one vector, for the measures
bdiff vout_diff 0 v = v(xdut.outp) - v(xdut.outn)

.save v(vout_diff) v(xdut.xcore.rfin)
* Steps are held to a tenth of the RF period, as in the chain bench; the shift that this
* gives the mixer's output is the same for every tone, so calibration takes it out.
.tran 41.67p {6*step}

* filtered output over the last two clock cycles of each step
.meas tran off_vout avg v(vout_diff) from={step-2*period} to={step}
.meas tran cal_low_vout avg v(vout_diff) from={2*step-2*period} to={2*step}
.meas tran cal_high_vout avg v(vout_diff) from={3*step-2*period} to={3*step}
.meas tran tap_1_vout avg v(vout_diff) from={4*step-2*period} to={4*step}
.meas tran tap_2_vout avg v(vout_diff) from={5*step-2*period} to={5*step}
.meas tran tap_3_vout avg v(vout_diff) from={6*step-2*period} to={6*step}
.meas tran cal_low_level param='cal_low'
.meas tran cal_high_level param='cal_high'
.meas tran tap_1_level param='tap_1'
.meas tran tap_2_level param='tap_2'
.meas tran tap_3_level param='tap_3'

* RFIN's DC over the first clock cycle of each tap tone, after SEL has moved
.meas tran rfin_dc_tap_1 avg v(xdut.xcore.rfin) from={3*step} to={3*step+period}
.meas tran rfin_dc_tap_2 avg v(xdut.xcore.rfin) from={4*step} to={4*step+period}
.meas tran rfin_dc_tap_3 avg v(xdut.xcore.rfin) from={5*step} to={5*step+period}
.end
