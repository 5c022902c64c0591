Emetrim whole circuit: supply ramp, then the tone at the tap against a tone-off run over the same cycles
.include spice/det_core.spice
.include spice/modulator.spice
.include spice/emetrim.spice
.option method=gear
.param tone=0.12
.param level=0
.param period=62.5n
.param clock_delay=250n
.param ramp=200n
* 10 cycles after the clock starts the operating point has settled and the filter has had 8 of its
* time constants since the tone came on, 0.03 % of the step left.
.param count_from={clock_delay + 10.25 * period}
.param cycles=32

* supply, bias current and reference ramp up together
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ibias vdd ibias pwl(0 0 {ramp} 20u)
* bias pin capacitance and the source's output resistance; an ideal current source alone
* into the bias diode stopped runs with 'timestep too small' at node ibias
cpin ibias 0 1p
rpin ibias 0 100meg
vrefp vrefp 0 pwl(0 0 {ramp} 0.3)
vrefn vrefn 0 pwl(0 0 {ramp} 0.1)

* 16 MHz clock with 100 ps edges, running once the supply is up
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 100p 100p {period/2-100p} {period})
rclock clock_source clk 100

* tap selected, trim at mid-scale (code 16)
ren vdd en 1k
rsel sel 0 1k
rbit0 t0 0 1k
rbit1 t1 0 1k
rbit2 t2 0 1k
rbit3 t3 0 1k
rbit4 vdd t4 1k

* 2.4 GHz tone from a 50 ohm source at the tap once the supply is up; the test port idles terminated
vlevel level_node 0 pwl(0 0 {ramp} 0 {ramp+2n} {level})
btone tone_source 0 v = v(level_node) * sin(2 * pi * 2.4e9 * time)
rtap tone_source tap 50
rtest test 0 50

xdut tap test sel en t0 t1 t2 t3 t4 clk dout ibias vrefp vrefn vdd 0 emetrim
xload dout_load dout vdd 0 sg13g2_inv_1

* filtered output and IF common mode as single vectors, for the measures
bdiff vout_diff 0 v = v(xdut.outp) - v(xdut.outn)
bcommon if_common 0 v = (v(xdut.xcore.ifp) + v(xdut.xcore.ifn)) / 2

.save v(dout) v(vout_diff) v(if_common) v(xdut.xcore.rfin) v(xdut.outp) v(xdut.outn) v(xdut.xmod.intp) v(xdut.xmod.intn) i(vdd)
.tran 41.67p {count_from + (cycles + 1) * period}

.csparam tone={tone}
.csparam count_from={count_from}
.csparam count_to={count_from + cycles * period}
.csparam period={period}
.csparam cycles={cycles}
.csparam stop={count_from + (cycles + 1) * period}

.control
* Tone off first, with steps set by the clock edges, since nothing else moves fast. The reference
* is read over the same cycles as the count, so both runs see the same operating point.
alterparam level=0
reset
tran 0.25n $&stop
meas tran vout_off avg v(vout_diff) from=count_from to=count_to
meas tran rfin_off avg v(xdut.xcore.rfin) from=count_from to=count_to
meas tran ifcm_off avg v(if_common) from=count_from to=count_to
let rfin_off_mv = rfin_off * 1e3
let ifcm_off_mv = ifcm_off * 1e3
echo "rfin_off_mv = $&rfin_off_mv"
echo "ifcm_off_mv = $&ifcm_off_mv"
set vout_off = "$&vout_off"

* Steps are held to a tenth of the RF period with the tone on. Against 10 ps steps, 20 ps read the
* mixer's output 0.7 % low and 40 ps 4.5 % low. The count is judged against the filtered output of
* the same run, so that shift moves only the gain, and it halves the CPU time.
alterparam level=$&tone
reset
run
meas tran vout_on avg v(vout_diff) from=count_from to=count_to
meas tran supply_avg avg i(vdd) from=count_from to=count_to
let window_end = count_from + period
meas tran rfin_start avg v(xdut.xcore.rfin) from=count_from to=window_end
meas tran ifcm_start avg v(if_common) from=count_from to=window_end
let window_start = count_to - period
meas tran rfin_end avg v(xdut.xcore.rfin) from=window_start to=count_to
meas tran ifcm_end avg v(if_common) from=window_start to=count_to
let rfin_start_mv = rfin_start * 1e3
let ifcm_start_mv = ifcm_start * 1e3
let rfin_end_mv = rfin_end * 1e3
let ifcm_end_mv = ifcm_end * 1e3
echo "rfin_start_mv = $&rfin_start_mv"
echo "ifcm_start_mv = $&ifcm_start_mv"
echo "rfin_end_mv = $&rfin_end_mv"
echo "ifcm_end_mv = $&ifcm_end_mv"
let conversion_gain = (vout_on - $vout_off) / tone
let supply_current_ma = -supply_avg * 1e3
echo "conversion_gain = $&conversion_gain"
echo "supply_current_ma = $&supply_current_ma"

* waveforms and settings of the count (benches/count.py)
set wr_singlescale
set wr_vecnames
wrdata count.dat v(dout) v(xdut.outp,xdut.outn) v(xdut.xmod.intp,xdut.xmod.intn)
echo "count_from = $&count_from"
echo "count_period = $&period"
echo "count_cycles = $&cycles"
echo "count_fullscale = 0.2"
echo "count_gain = 0.5"
.endc
.end
