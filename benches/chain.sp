Emetrim whole circuit: supply ramp with the tone off, then a tone at the tap
.include spice/det_core.spice
.include spice/modulator.spice
.include spice/emetrim.spice
.option method=gear
.param tone=0.12
.param period=62.5n
.param clock_delay=250n
.param ton={clock_delay + 8 * period}
.param count_from={ton + 5 * period}
.param cycles=32

* supply, bias current and reference ramp up together
vdd vdd 0 pwl(0 0 200n {vdd})
ibias vdd ibias pwl(0 0 200n 20u)
vrefp vrefp 0 pwl(0 0 200n 0.3)
vrefn vrefn 0 pwl(0 0 200n 0.1)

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

* 2.4 GHz tone from a 50 ohm source at the tap; the test port idles terminated
vlevel level 0 pwl(0 0 {ton} 0 {ton+2n} {tone})
btone tone_source 0 v = v(level) * sin(2 * pi * 2.4e9 * time)
rtap tone_source tap 50
rtest test 0 50

xdut tap test sel en t0 t1 t2 t3 t4 clk dout ibias vrefp vrefn vdd 0 emetrim
xload dout_load dout vdd 0 sg13g2_inv_1

* filtered output as one vector, for the measures
bdiff vout_diff 0 v = v(xdut.outp) - v(xdut.outn)

* Steps are held to a tenth of the RF period. Against 10 ps steps, 20 ps read the mixer's
* output 0.7 % low and 40 ps 4.5 % low. The count is judged against the filtered output of
* the same run, so that shift moves only the gain, and it halves the CPU time.
.save v(dout) v(vout_diff) v(xdut.outp) v(xdut.outn) v(xdut.xmod.intp) v(xdut.xmod.intn) i(vdd)
.tran 41.67p {count_from + (cycles + 1) * period}

.csparam tone={tone}
.csparam ton={ton}
.csparam off_from={ton - 4 * period}
.csparam count_from={count_from}
.csparam count_to={count_from + cycles * period}
.csparam period={period}
.csparam cycles={cycles}

.control
run

* tone off against tone on, and the supply over the counted cycles
meas tran vout_off avg v(vout_diff) from=off_from to=ton
meas tran vout_on avg v(vout_diff) from=count_from to=count_to
meas tran supply_avg avg i(vdd) from=count_from to=count_to
let conversion_gain = (vout_on - vout_off) / tone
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
