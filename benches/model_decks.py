"""Block decks of the model bench. Each one is short and prints 'name = number' lines."""

import re
from pathlib import Path

from decks import core_include
from waves import MeasureError

LEVELS = (0.050, 0.100, 0.250)
PERIOD = 1 / 2.4e9

# Core gain run: 0.6 us at 40 ps, windows of 240 RF periods (0.1 us) each
CORE_STEP = 0.04e-9
CORE_STOP = 0.6e-6
CORE_WINDOWS = (0.3e-6, 0.4e-6, 0.5e-6)
CORE_WINDOW = 0.1e-6

CORE_BENCH = """\
* supplies, references, bench bias current
vdd vdd 0 {vdd}
vrefp vrefp 0 0.3
vrefn vrefn 0 0.1
iib vdd ib 20u
vsel sel 0 {vdd}
ven en 0 {vdd}

* tone on TEST from a 50 ohm source, tap terminated
vtone src 0 dc 0 sin(0 {amp} 2.4g 0 0 0) ac 1
rsrc src test 50
rtap tap 0 50

xcore tap test sel en ib vrefp vrefn outp outn vdd 0 det_core

* modulator sampling capacitors as load
xcsp outp 0 cap_cmim w=13e-6 l=13e-6 m=1
xcsn outn 0 cap_cmim w=13e-6 l=13e-6 m=1
"""

RF = """* model block run: RF path at 2.4 GHz, core noise and tone-off output at {temp} C
.include {header}
.include {netlist}
{core}
.param amp=0
{bench}
.option method=gear reltol=1e-4

.control
op
let offset = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
echo "core_offset_v = $&offset"
echo "core_output_cm_v = $&cm"

* switch arm and RF+ ladder, small signal, LO at rest
ac lin 1 2.4g 2.4g
let ladder = (v(xcore.xmix.rfp) - v(xcore.xmix.rfm)) / v(xcore.rfin)
let switch_gain = mag(v(xcore.rfin))
let ladder_gain = mag(ladder)
let ladder_phase = 180 / pi * ph(ladder)
echo "switch_gain = $&switch_gain"
echo "ladder_gain = $&ladder_gain"
echo "ladder_phase_deg = $&ladder_phase"

* output noise with the LO at rest, differential
noise v(outp, outn) vtone dec 10 1 10meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {name}_noise.dat onoise_spectrum
let points = length(onoise_spectrum)
echo "noise_points = $&points"
.endc
.end
"""

RPPD = """* model block run: thermal noise of one rppd filter resistor in .noise at {temp} C
.include {header}
.include {netlist}

* The kit's rppd is an r3_cmc device; .noise only counts it if the model gives it noise.
iprobe 0 top dc 1u ac 1
xres top 0 0 rppd w=1e-6 l=30e-6 m=1 b=0

* one modulator sampling capacitor
vcap ctop 0 dc 0.2 ac 1
xcap ctop 0 cap_cmim w=13e-6 l=13e-6 m=1

.control
op
let resistance = v(top) / 1u
echo "rppd_resistance = $&resistance"
ac lin 1 1meg 1meg
let capacitance = mag(i(vcap)) / (2 * pi * 1e6)
echo "sampling_cap = $&capacitance"
noise v(top) iprobe dec 10 1k 10k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata rppd_noise.dat onoise_spectrum
.endc
.end
"""

LIMITER = """* model block run: LO phase, duty cycle and limiting at 50, 100 and 250 mV at {temp} C
.include {header}
.include {netlist}
{core}
.param amp=0.05
{bench}
.option method=gear reltol=1e-4
.save v(xcore.rfin) v(xcore.lop) v(xcore.lon) v(xcore.xlim.o3p) v(xcore.xlim.o3n)
+ v(xcore.xlim.apn) v(xcore.xlim.ann) v(xcore.xmix.rfp) v(xcore.xmix.rfm) v(vdd)

.control
let period = 1/2.4e9
let wstart = 20e-9 - 8*period
{levels}quit
.endc
.end
"""

TRIM = """* model block run: trim DAC steps at the filter output, tone off, at {temp} C
.include {header}
.include {netlist}
{core}

vdd vdd 0 {{vdd}}
vrefp vrefp 0 0.3
vrefn vrefn 0 0.1
iibias vdd ibias 20u
vsel sel 0 {{vdd}}
ven en 0 {{vdd}}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
rtap tap 0 50
rtest test 0 50

xbias ibias en ib_lim ib_ota ib_dac vdd 0 bias
xcore tap test sel en ib_lim vrefp vrefn outp outn vdd 0 det_core
xtrim t0 t1 t2 t3 t4 outp outn ib_dac vdd 0 trim_dac
xcsp outp 0 cap_cmim w=13e-6 l=13e-6 m=1
xcsn outn 0 cap_cmim w=13e-6 l=13e-6 m=1
.option method=gear reltol=1e-4

.control
{codes}
.endc
.end
"""

CODE = """alter vt0 dc = {b0}
alter vt1 dc = {b1}
alter vt2 dc = {b2}
alter vt3 dc = {b3}
alter vt4 dc = {b4}
op
let out = v(outp) - v(outn)
echo "trim_output_{code} = $&out"
"""

OTA = """* model block run: integrator OTA DC gain in the integrating phase at {temp} C
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
ibias vddb ib dc 20u
vrefp vrefp 0 0.30
vrefn vrefn 0 0.10
vip inp 0 0.2
vin inn 0 0.2
ven en 0 {{vdd}}

* switches held in the integrating phase, decision 1
vp1 p1 0 0
vp1e p1e 0 0
vp1b p1b 0 {{vdd}}
vp2e p2e 0 {{vdd}}
vp2p p2p 0 {{vdd}}
vp2n p2n 0 0
vp2b p2b 0 0

xint inp inn vrefp vrefn p1 p1e p2e p2p p2n sump sumn intp intn 0 sc_integrator
xota gn gp intp intn ctrl vbt ib en vdd 0 ota
xcmfb intp intn ctrl vbt p1b p2b vdd 0 cmfb
xcmp intp intn 0 en d dout vdd 0 comparator

* loop broken at the OTA inputs for AC, closed at DC by 1e12 H
vtp gp sump dc 0 ac 1
vtn gn sumn dc 0 ac -1
vcm cm 0 0.2
lsp sump cm 1e12
lsn sumn cm 1e12

* The switched-capacitor CMFB has no DC path, so its output is held at DC the way the
* integrator_loop bench holds it.
ecm cmdc 0 vol='v(vbt) + (v(intp)+v(intn))/2 - vdd/2'
lcm ctrl cmdc 1e12

.control
op
ac lin 1 10 10
let gain = mag((v(intp) - v(intn)) / (v(gp) - v(gn)))
let gain_db = db(gain)
echo "ota_dc_gain_db = $&gain_db"
.endc
.end
"""

CORE = """* model block run: core output at {amp} V through the test arm
.include {header}
.include {netlist}
{core}
.param amp={amp}
{bench}
.option method=gear reltol=1e-4
.save v(outp) v(outn) v(xcore.rfin) v(xcore.ifp) v(xcore.ifn)

.control
tran {step} {stop} 0 {step}
let vdiff = v(outp) - v(outn)
{measures}
.endc
.end
"""

LIMITER_LEVEL = """alterparam amp={level}
reset
tran 5.208333p 20n 0 10p
linearize v(xcore.rfin) v(xcore.lop) v(xcore.lon) v(xcore.xlim.o3p) v(xcore.xlim.o3n) v(xcore.xlim.apn) v(xcore.xlim.ann) v(xcore.xmix.rfp) v(xcore.xmix.rfm) v(vdd)

* The linearized step is exactly 1/80 of a period, so the window holds eight whole periods. At
* 125 C the tone detector releases the LO's rest state late, and 10 ns runs still showed it at 250 mV.
let window = time ge wstart
let count = mean(window)
let norm = 2 / count
let vmax = mean(v(vdd))
let wcos = cos(2*pi*2.4e9*time) * window * norm
let wsin = sin(2*pi*2.4e9*time) * window * norm
let rf = v(xcore.xmix.rfp) - v(xcore.xmix.rfm)
let o3diff = v(xcore.xlim.o3p) - v(xcore.xlim.o3n)
let lodiff = v(xcore.lon) - v(xcore.lop)
let rfin_phasor = mean(v(xcore.rfin) * wcos) - j(mean(v(xcore.rfin) * wsin))
let rf_phasor = mean(rf * wcos) - j(mean(rf * wsin))
let lo_phasor = mean(lodiff * wcos) - j(mean(lodiff * wsin))
let o3 = mag(mean(o3diff * wcos) - j(mean(o3diff * wsin)))
let rfin_amp = mag(rfin_phasor)
let rf_amp = mag(rf_phasor)
let phi = (ph(lo_phasor) - ph(rf_phasor)) * 180 / pi
let phi = phi - 360 * floor((phi + 180) / 360)
let lon_duty = mean(window * (v(xcore.lon) gt vmax / 2)) / count
let lop_duty = mean(window * (v(xcore.lop) gt vmax / 2)) / count
let drive = mag(mean(v(xcore.xlim.apn) * wcos) - j(mean(v(xcore.xlim.apn) * wsin)))
let drive_n = mag(mean(v(xcore.xlim.ann) * wcos) - j(mean(v(xcore.xlim.ann) * wsin)))
if drive_n < drive
  let drive = drive_n
end
let voff = abs(mean((v(xcore.xlim.ann) - v(xcore.xlim.apn)) * window) / count / 2)
echo "rfin_amplitude_{tag} = $&rfin_amp"
echo "rf_amplitude_{tag} = $&rf_amp"
echo "o3_amplitude_{tag} = $&o3"
echo "lo_phase_{tag} = $&phi"
echo "lon_duty_{tag} = $&lon_duty"
echo "lop_duty_{tag} = $&lop_duty"
echo "driver_drive_{tag} = $&drive"
echo "driver_offset_{tag} = $&voff"
"""

MEASURE = """meas tran vdiff_{index} avg vdiff from={start} to={end}
meas tran rfin_{index} avg v(xcore.rfin) from={start} to={end}
meas tran ifp_{index} avg v(xcore.ifp) from={start} to={end}
meas tran ifn_{index} avg v(xcore.ifn) from={start} to={end}
let ifcm_{index} = (ifp_{index} + ifn_{index}) / 2
echo "core_vdiff_{index} = $&vdiff_{index}"
echo "core_rfin_{index} = $&rfin_{index}"
echo "core_ifcm_{index} = $&ifcm_{index}"
"""


def header_at(header, temp, folder):
    """A copy of the corner's header at another temperature."""
    text = Path(header).read_text(errors="replace")
    if not re.search(r"(?im)^\.temp\s", text):
        raise MeasureError(f"{header} sets no temperature")
    path = Path(folder) / f"header_{temp:g}.spice"
    path.write_text(re.sub(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", text))
    return path


def rf_deck(name, header, netlist, temp):
    return RF.format(name=name, header=header, netlist=netlist, core=core_include(netlist), temp=f"{temp:g}",
                     bench=CORE_BENCH)


def rppd_deck(header, netlist, temp):
    return RPPD.format(header=header, netlist=netlist, temp=f"{temp:g}")


def limiter_deck(header, netlist, temp):
    return LIMITER.format(header=header, netlist=netlist, core=core_include(netlist), temp=f"{temp:g}",
                          levels="".join(LIMITER_LEVEL.format(level=f"{level:g}", tag=round(level * 1e3)) for level in LEVELS),
                          bench=CORE_BENCH)


def trim_deck(header, netlist, temp, vdd):
    codes = "".join(CODE.format(code=code, **{f"b{bit}": f"{vdd:g}" if code >> bit & 1 else 0 for bit in range(5)})
                    for code in range(32))
    return TRIM.format(header=header, netlist=netlist, core=core_include(netlist), temp=f"{temp:g}", codes=codes)


def ota_deck(header, netlist, temp):
    return OTA.format(header=header, netlist=netlist, temp=f"{temp:g}")


def core_deck(header, netlist, amp):
    """Tone on from the operating point; three window means for the settling fit."""
    measures = "".join(MEASURE.format(index=index, start=f"{start:.6g}", end=f"{start + CORE_WINDOW:.6g}")
                       for index, start in enumerate(CORE_WINDOWS))
    step = CORE_STEP if amp else 1e-9
    return CORE.format(header=header, netlist=netlist, core=core_include(netlist), amp=f"{amp:g}",
                       bench=CORE_BENCH,
                       step=f"{step:.6g}", stop=f"{CORE_STOP:.6g}", measures=measures)
