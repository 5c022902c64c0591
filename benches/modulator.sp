Emetrim modulator: ones counted over 256 cycles at a DC input through the filter

.param vin=0.16
.param period=62.5n settle=8 cycles=256 maxstep=0.5n
.param tstart='10n + settle*period'
.param tstop='tstart + cycles*period + 2n'
.csparam tstart={tstart}
.csparam tcount={cycles*period}
.csparam vhalf={vdd/2}

.include spice/modulator.spice

* supply, bias and reference
VDD vdd 0 {vdd}
IBIAS vdd ibias dc 20u
* bias pin capacitance and the source's output resistance
CPIN ibias 0 1p
RPIN ibias 0 100meg
VREFP vrefp 0 0.30
VREFN vrefn 0 0.10
VEN en 0 {vdd}

* 16 MHz clock with 100 ps edges through a kit buffer
VDDC vddc 0 {vdd}
VCLK clkraw 0 pulse(0 {vdd} 10n 100p 100p {period/2-100p} {period})
xclkbuf clk clkraw vddc 0 sg13g2_buf_4

* DC input through the filter
VSRCP srcp 0 {0.2+vin/2}
VSRCN srcn 0 {0.2-vin/2}
xlpf srcp srcn inp inn 0 lpf

* the OTA's current comes through the bias block, as in the macro
xbias ibias en ib_lim ib dac_bias vdd 0 bias
xmod inp inn vrefp vrefn clk en ib dout vdd 0 modulator

* DOUT drives a kit inverter, as the decimator input would
xload doutb dout vddc 0 sg13g2_inv_1

* A second comparator, on its own supply and clock buffer, sees the integrator's
* common mode with 1 mV of overdrive whose sign changes every cycle, so its D
* toggles each decision and the delay from its clock to D is the decision time.
VDDT vddt 0 {vdd}
xclkt clkt clkraw vddc 0 sg13g2_buf_4
ECMT cmt 0 vol='(v(xmod.intp)+v(xmod.intn))/2'
VDIF dift 0 pulse(-1m 1m {10n+0.75*period} 100p 100p {period-100p} {2*period})
ETP tinp cmt dift 0 0.5
ETN tinn cmt dift 0 -0.5
xcmpt tinp tinn clkt en dt doutt vddt 0 comparator

* The summing nodes and the CMFB control node are reached only through
* capacitors, so they are held near their working values for the operating
* point. The nodesets start the phase latch in phi2, where CLK = 0 puts it;
* without them the operating point fails at the slow corner.
.ic v(xmod.sump)=0.2 v(xmod.sumn)=0.2 v(xmod.intp)={vdd/2} v(xmod.intn)={vdd/2} v(xmod.cmfb)={vdd-0.5}
.nodeset v(clk)=0 v(xmod.xclk.q1)=0 v(xmod.xclk.q2)={vdd} v(xmod.p1)=0 v(xmod.p1e)=0 v(xmod.p1b)={vdd}
.nodeset v(xmod.p2)={vdd} v(xmod.p2e)={vdd} v(xmod.p2b)=0 v(xmod.xclk.fb1)=0 v(xmod.xclk.fb2)={vdd}
.nodeset v(xmod.xclk.f1a)={vdd} v(xmod.xclk.f2a)=0

* A 0.5 ns maximum step keeps a run near 2.7 CPU-minutes. With 8 ns steps a step of
* about 1 ns across the P2E edge now and then landed the comparator's latch in its
* other state, which put a wrong reference into that cycle (1 to 5 counts at the slow
* corner). Runs can still stop with 'timestep too small' within a few ns of a clock
* edge, at every step size, trtol, reltol, abstol and vntol tried. A looser trtol
* (30 or more) costs the charge accuracy. The half-step check runs with
* maxstep=0.25n. gmin=1e-10 puts 20 pA on a summing node, which moves the count by
* far less than 0.01.
.option method=gear reltol=1e-3 trtol=20 gmin=1e-10
.save v(dout) v(inp) v(inn) v(xmod.intp) v(xmod.intn) v(xmod.p1) v(xmod.p1e) v(xmod.p2) v(xmod.p2e) i(VDD)
.save v(clkt) v(dt) i(VDDT)
.tran {maxstep} {tstop} 0 {maxstep}

.control
run
set wr_singlescale
set wr_vecnames
wrdata count.dat v(dout) v(inp,inn) v(xmod.intp,xmod.intn)

* clock phases in the first counted cycle
meas tran p1_rise when v(xmod.p1)=vhalf rise=1 from=tstart
meas tran p1_fall when v(xmod.p1)=vhalf fall=1 from=tstart
meas tran p2e_rise when v(xmod.p2e)=vhalf rise=1 from=tstart
meas tran p2_rise when v(xmod.p2)=vhalf rise=1 from=tstart
meas tran p2_fall when v(xmod.p2)=vhalf fall=2 from=tstart
meas tran p1e_rise when v(xmod.p1e)=vhalf rise=2 from=tstart
let nonoverlap_12 = (p2e_rise - p1_fall)*1e9
let nonoverlap_21 = (p1e_rise - p2_fall)*1e9
let nonoverlap = min(nonoverlap_12, nonoverlap_21)
let phase1 = (p1_fall - p1_rise)*1e9
let phase2 = (p2_fall - p2_rise)*1e9
let phase = min(phase1, phase2)
echo "nonoverlap_ns = $&nonoverlap"
echo "phase_width_ns = $&phase"

* comparator kickback on the integrator output in the first counted decision
let vint = v(xmod.intp) - v(xmod.intn)
let tk0 = p1_rise - 0.2e-9
let tk1 = p1_rise + 6e-9
meas tran vint_pre find vint at=tk0
meas tran vint_max max vint from=tk0 to=tk1
meas tran vint_min min vint from=tk0 to=tk1
let kick = 1e3*max(vint_max - vint_pre, vint_pre - vint_min)
echo "kickback_mv = $&kick"
meas tran vint_post find vint at=tk1
let kick_left = 1e3*abs(vint_post - vint_pre)
echo "kickback_left_mv = $&kick_left"

* supply current of the modulator over the counted window, IB excluded
let tend = tstart + tcount
meas tran idd_avg avg i(VDD) from=tstart to=tend
let idd_ua = -idd_avg*1e6
echo "supply_current_ua = $&idd_ua"

* integrator output common mode, which is the comparator's input common mode
let vcm_int = (v(xmod.intp) + v(xmod.intn))/2
meas tran cm_avg avg vcm_int from=tstart to=tend
echo "integrator_cm_v = $&cm_avg"

* decision time at 1 mV, one decision of each sign, and the comparator's current
meas tran tclk_a when v(clkt)=vhalf rise=1 from=tstart
meas tran tdec_a when v(dt)=vhalf cross=1 td=tclk_a
let tnext = tclk_a + 0.5*62.5e-9
meas tran tclk_b when v(clkt)=vhalf rise=1 from=tnext
meas tran tdec_b when v(dt)=vhalf cross=1 td=tclk_b
let decision = 1e9*max(tdec_a - tclk_a, tdec_b - tclk_b)
echo "comparator_decision_ns = $&decision"
meas tran icmp_avg avg i(VDDT) from=tstart to=tend
let icmp_ua = -icmp_avg*1e6
echo "comparator_current_ua = $&icmp_ua"

echo "count_from = $&tstart"
echo "count_period = 62.5e-9"
echo "count_cycles = 256"
echo "count_fullscale = 0.2"
echo "count_gain = 0.5"
.endc
.end
