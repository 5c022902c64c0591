Emetrim two-point calibration through the test port, then three tones read at the tap
.include spice/det_core.spice
.include spice/modulator.spice
.include spice/emetrim.spice
.option method=gear
.param period=62.5n
.param step=0.5u
.param warmup=0.5u
.param cal_low=0.1
.param cal_high=0.186
.param tap_1=0.05
.param tap_2=0.12
.param tap_3=0.25

* supply, bias current and reference ramp up together, and the first step is longer by the
* warm-up; started from an operating point instead, the modulator's loop stuck at slow
vdd vdd 0 pwl(0 0 200n {vdd})
ibias vdd ibias pwl(0 0 200n 20u)
vrefp vrefp 0 pwl(0 0 200n 0.3)
vrefn vrefn 0 pwl(0 0 200n 0.1)

* 16 MHz clock with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 250n 100p 100p {period/2-100p} {period})
rclock clock_source clk 100

* test port selected until the tap tones, then the tap; trim at mid-scale
ren vdd en 1k
vselect select 0 pwl(0 {vdd} {warmup+3*step-4n} {vdd} {warmup+3*step-3n} 0)
rsel select sel 1k
rbit0 t0 0 1k
rbit1 t1 0 1k
rbit2 t2 0 1k
rbit3 t3 0 1k
rbit4 vdd t4 1k

* tones: off, then 100 and 186 mV at the test port, then 50, 120 and 250 mV at the tap
vtest_level test_level 0 pwl(0 0 {warmup+step} 0 {warmup+step+2n} {cal_low} {warmup+2*step} {cal_low} {warmup+2*step+2n} {cal_high} {warmup+3*step} {cal_high} {warmup+3*step+2n} 0)
vtap_level tap_level 0 pwl(0 0 {warmup+3*step} 0 {warmup+3*step+2n} {tap_1} {warmup+4*step} {tap_1} {warmup+4*step+2n} {tap_2} {warmup+5*step} {tap_2} {warmup+5*step+2n} {tap_3})
btest test_source 0 v = v(test_level) * sin(2 * pi * 2.4e9 * time)
btap tap_source 0 v = v(tap_level) * sin(2 * pi * 2.4e9 * time)
rtest test_source test 50
rtap tap_source tap 50

xdut tap test sel en t0 t1 t2 t3 t4 clk dout ibias vrefp vrefn vdd 0 emetrim
xload dout_load dout vdd 0 sg13g2_inv_1

* filtered output as one vector, for the measures
bdiff vout_diff 0 v = v(xdut.outp) - v(xdut.outn)

.save v(vout_diff) v(xdut.xcore.rfin)
* Steps are held to a tenth of the RF period, as in the chain bench; the shift that this
* gives the mixer's output is the same for every tone, so calibration takes it out.
.tran 41.67p {warmup+6*step}

.csparam step={step}
.csparam warmup={warmup}
.csparam period={period}
.csparam cal_low={cal_low}
.csparam cal_high={cal_high}
.csparam tap_1={tap_1}
.csparam tap_2={tap_2}
.csparam tap_3={tap_3}

.control
run

* filtered output over the last two clock cycles of each step
let window = 2 * period
let stop_1 = warmup + 1 * step
let stop_2 = warmup + 2 * step
let stop_3 = warmup + 3 * step
let stop_4 = warmup + 4 * step
let stop_5 = warmup + 5 * step
let stop_6 = warmup + 6 * step
let start_1 = stop_1 - window
let start_2 = stop_2 - window
let start_3 = stop_3 - window
let start_4 = stop_4 - window
let start_5 = stop_5 - window
let start_6 = stop_6 - window
meas tran off_vout avg v(vout_diff) from=start_1 to=stop_1
meas tran cal_low_vout avg v(vout_diff) from=start_2 to=stop_2
meas tran cal_high_vout avg v(vout_diff) from=start_3 to=stop_3
meas tran tap_1_vout avg v(vout_diff) from=start_4 to=stop_4
meas tran tap_2_vout avg v(vout_diff) from=start_5 to=stop_5
meas tran tap_3_vout avg v(vout_diff) from=start_6 to=stop_6
echo "cal_low_level = $&cal_low"
echo "cal_high_level = $&cal_high"
echo "tap_1_level = $&tap_1"
echo "tap_2_level = $&tap_2"
echo "tap_3_level = $&tap_3"

* RFIN's DC over the first clock cycle of each tap tone, after SEL has moved
let first_3 = stop_3 + period
let first_4 = stop_4 + period
let first_5 = stop_5 + period
meas tran rfin_dc_tap_1 avg v(xdut.xcore.rfin) from=stop_3 to=first_3
meas tran rfin_dc_tap_2 avg v(xdut.xcore.rfin) from=stop_4 to=first_4
meas tran rfin_dc_tap_3 avg v(xdut.xcore.rfin) from=stop_5 to=first_5
.endc
.end
