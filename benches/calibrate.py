"""Two-point calibration of the whole macro through the test port, then three tones read at the tap.

Each tone is one ngspice run from power-up, so the six runs go in parallel."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
from calibration import CalibrationError, solve, worst_error_db  # noqa: E402
from decks import core_include  # noqa: E402
from reading import charge_term, fitted_terms, settled_reading  # noqa: E402
from waves import MeasureError, cycle_means, read_columns, read_settings  # noqa: E402

PERIOD = 62.5e-9
CLOCK_DELAY = 250e-9
RAMP = 200e-9
# Windows open a quarter period after a rising clock edge, in the sampling phase, where the
# integrator holds. 20 cycles after the clock starts is 1.3 us after the tone, 12 filter time
# constants at slow.
WINDOW_START = CLOCK_DELAY + 20.25 * PERIOD
SHORTEST, LONGEST, SHIFT = 16, 20, 4
# RF bias and IF common mode must be within 1 mV of final 0.6 us after the supply is up.
SETTLED = RAMP + 0.6e-6
RF_STEP = 41.67e-12
OFF_STEP = 0.25e-9

# name: port, level (V peak)
TONES = {
    "off": ("test", 0.0),
    "cal_low": ("test", 0.100),
    "cal_high": ("test", 0.186),
    "tap_1": ("tap", 0.050),
    "tap_2": ("tap", 0.120),
    "tap_3": ("tap", 0.250),
}

DECK = """* calibration run, {name}: {level} V at {port}
.include {header}
.include {netlist}
{core}
.include {root}/spice/modulator.spice
.include {root}/spice/emetrim.spice
* 10 GOhm from every node to ground: without it the 250 mV tap run at fast stopped with 'timestep
* too small' in the limiter's npn reference diode. The 20 pA that it draws from each 0.2 V summing
* node is the same on both sides.
.option method=gear rshunt=1e10

* supply, bias current and reference ramp up together
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ibias vdd ibias pwl(0 0 {ramp} 20u)
* bias pin capacitance and the source's output resistance; an ideal current source alone
* into the bias diode stopped runs with 'timestep too small' at node ibias
cpin ibias 0 1p
rpin ibias 0 100meg
vrefp vrefp 0 pwl(0 0 {ramp} 0.3)
vrefn vrefn 0 pwl(0 0 {ramp} 0.1)

* 16 MHz clock with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 100p 100p {half} {period})
rclock clock_source clk 100

* port select, trim at mid-scale (code 16)
ren vdd en 1k
rsel {select} sel 1k
rbit0 t0 0 1k
rbit1 t1 0 1k
rbit2 t2 0 1k
rbit3 t3 0 1k
rbit4 vdd t4 1k

* 2.4 GHz tone from a 50 ohm source once the supply is up; the other port idles terminated
vlevel level 0 pwl(0 0 {ramp} 0 {tone_on} {level})
btone tone_source 0 v = v(level) * sin(2 * pi * 2.4e9 * time)
rsource tone_source {port} 50
ridle {idle} 0 50

xdut tap test sel en t0 t1 t2 t3 t4 clk dout ibias vrefp vrefn vdd 0 emetrim
xload dout_load dout vdd 0 sg13g2_inv_1

* replicas of one filter resistor and one integrating capacitor, for the charge term
vresistor resistor_top 0 0.1
xresistor resistor_top 0 0 rppd w=1e-6 l=30e-6 m=1 b=0
vcapacitor capacitor_top 0 pwl(0 0 10n 0 20n 0.1)
xcapacitor capacitor_top 0 cap_cmim w={cint_w} l={cint_l} m=1

.save v(xdut.outp) v(xdut.outn) v(xdut.xmod.intp) v(xdut.xmod.intn) v(xdut.xcore.rfin) v(xdut.xcore.ifp) v(xdut.xcore.ifn) i(vresistor) i(vcapacitor)
.tran {step} {stop}

.control
run
meas tran resistor_current find i(vresistor) at=100n
meas tran capacitor_current avg i(vcapacitor) from=12n to=18n
let filter_resistance = -0.1 / resistor_current
let integrating_cap = -capacitor_current * 10n / 0.1
echo "filter_resistance = $&filter_resistance"
echo "integrating_cap = $&integrating_cap"
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(xdut.outp,xdut.outn) v(xdut.xmod.intp,xdut.xmod.intn) v(xdut.xcore.rfin) v(xdut.xcore.ifp) v(xdut.xcore.ifn)
.endc
.end
"""


def integrating_cap_size(netlist):
    """Width and length of the integrating capacitor (XCIP, OUTP to SUMP) in sc_integrator."""
    text = Path(netlist).read_text(errors="replace")
    block = re.search(r"(?ims)^\.subckt\s+sc_integrator\b(.*?)^\.ends", text)
    found = block and re.search(r"(?im)^\s*xcip\s+outp\s+sump\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", block[1])
    if not found:
        raise MeasureError(f"{netlist} has no integrating capacitor XCIP in sc_integrator")
    return found[1], found[2]


def deck(name, header, netlist, vdd, cint):
    port, level = TONES[name]
    stop = WINDOW_START + (SHIFT + LONGEST + 1) * PERIOD
    return DECK.format(name=name, port=port, idle="tap" if port == "test" else "test", level=f"{level:g}",
                       select="vdd" if port == "test" else "0", header=header, netlist=netlist, root=ROOT,
                       core=core_include(netlist),
                       vdd="{vdd}", ramp=f"{RAMP:.6g}", tone_on=f"{RAMP + 2e-9:.6g}", clock_delay=f"{CLOCK_DELAY:.6g}",
                       half=f"{PERIOD / 2 - 100e-12:.6g}", period=f"{PERIOD:.6g}", cint_w=cint[0], cint_l=cint[1],
                       step=f"{(RF_STEP if level else OFF_STEP):.6g}", stop=f"{stop:.6g}")


def simulate(folder, header, netlist, vdd):
    """Every tone's run at once, each on one thread. A run that fails stops the bench."""
    cint = integrating_cap_size(netlist)
    runs = {}
    for name in TONES:
        (folder / f"{name}.sp").write_text(deck(name, header, netlist, vdd, cint))
        log = open(folder / f"{name}.log", "w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log)
    failed = []
    for name, (process, log) in runs.items():
        process.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        if process.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", text):
            failed.append(name)
    if failed:
        raise MeasureError(f"ngspice failed on {', '.join(failed)}; see their logs")


def read_waves(folder, name):
    """A tone's waveforms and the integrator term that its replicas predict."""
    log = folder / f"{name}.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    settings = read_settings(log.read_text(errors="replace"), ("filter_resistance", "integrating_cap"))
    columns = read_columns(folder / f"{name}.dat", 6)
    return columns, charge_term(settings["filter_resistance"], settings["integrating_cap"], PERIOD)


def charge_terms(waves):
    """Both charge terms fitted over every tone's windows, and the fit's residual."""
    integrator_term, output_term, residual = fitted_terms([columns[:3] for columns, _ in waves.values()],
                                                          WINDOW_START, PERIOD, SHIFT + 1, SHORTEST, LONGEST)
    predicted = min(term for _, term in waves.values())
    # A fitted term far from what the filter's R predicts means the fit found something else.
    if not 0.5 * predicted < integrator_term < 2 * predicted:
        raise MeasureError(f"the fitted integrator term {integrator_term:.4g} is not within a factor of 2 of R Cint / T = {predicted:.4g}")
    return integrator_term, output_term, residual, predicted


def read_tone(columns, terms):
    """The tone's settled reading, its repeat four cycles later and the operating point over its window."""
    time, vout, vint, rfin, ifp, ifn = columns
    reading = settled_reading(time, vout, vint, WINDOW_START, PERIOD, SHORTEST, LONGEST, *terms[:2])
    repeat = settled_reading(time, vout, vint, WINDOW_START + SHIFT * PERIOD, PERIOD, SHORTEST, LONGEST, *terms[:2])
    last = WINDOW_START + (reading["cycles"] - 1) * PERIOD
    common = (ifp + ifn) / 2
    # Each node's DC over the window's first and last cycle; a cycle holds 150 RF periods exactly.
    first_and_last = lambda values: [cycle_means(time, values, moment, PERIOD, 1)[0] for moment in (WINDOW_START, last)]
    return {
        "vout": reading["value"],
        "shift": abs(repeat["value"] - reading["value"]),
        "cycles": reading["cycles"],
        "change": reading["change"],
        "rfin": first_and_last(rfin),
        "ifcm": first_and_last(common),
        "rfin_early": cycle_means(time, rfin, SETTLED - PERIOD, PERIOD, 1)[0],
        "ifcm_early": cycle_means(time, common, SETTLED - PERIOD, PERIOD, 1)[0],
    }


def conversion_gain(values):
    """Filtered output per volt of tone at the low calibration level, tone off subtracted."""
    return (values["cal_low_vout"] - values["off_vout"]) / values["cal_low_level"]


def evaluate(values):
    """Conversion gain at the low calibration level, the gain and offset, and the worst tap tone error."""
    level = lambda tone: values[f"{tone}_level"]
    vout = lambda tone: values[f"{tone}_vout"]
    gain, offset = solve(vout("cal_low"), vout("cal_high"), (level("cal_low"), level("cal_high")))
    taps = ("tap_1", "tap_2", "tap_3")
    errors, worst = worst_error_db([vout(tone) for tone in taps], [level(tone) for tone in taps], gain, offset)
    return conversion_gain(values), gain, offset, dict(zip(taps, errors)), worst


def report(values):
    """The calibration's figures from the readings; read_error has no figure when the calibration has no solution."""
    print(f"conversion_gain = {conversion_gain(values):.6f}")
    try:
        _, gain, offset, errors, worst = evaluate(values)
    except CalibrationError as error:
        print(f"calibrate: {error}")
        print("calibration_solved = 0")
        return
    print("calibration_solved = 1")
    print(f"calibrated_gain = {gain:.6f}")
    print(f"calibrated_offset_mv = {offset * 1e3:.4f}")
    for tone, error in errors.items():
        print(f"{tone}_error_db = {error:.4f}")
    print(f"read_error_db = {worst:.4f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    waves = {name: read_waves(folder, name) for name in TONES}
    terms = charge_terms(waves)
    print(f"integrator_term = {terms[0]:.5f}")
    print(f"integrator_term_rc = {terms[3]:.5f}")
    print(f"output_term = {terms[1]:.4f}")
    print(f"fit_residual_uv = {terms[2] * 1e6:.2f}")
    values, shifts = {}, {}
    for name, (port, level) in TONES.items():
        tone = read_tone(waves[name][0], terms)
        values[f"{name}_level"], values[f"{name}_vout"] = level, tone["vout"]
        shifts[name] = tone["shift"]
        print(f"{name}_vout_mv = {tone['vout'] * 1e3:.5f}")
        print(f"{name}_window_cycles = {tone['cycles']}")
        print(f"{name}_integrator_change_mv = {tone['change'] * 1e3:.3f}")
        print(f"{name}_shift_uv = {tone['shift'] * 1e6:.2f}")
        print(f"{name}_rfin_mv = {tone['rfin'][0] * 1e3:.3f}")
        print(f"{name}_rfin_end_mv = {tone['rfin'][1] * 1e3:.3f}")
        print(f"{name}_ifcm_mv = {tone['ifcm'][0] * 1e3:.3f}")
        print(f"{name}_ifcm_end_mv = {tone['ifcm'][1] * 1e3:.3f}")
        print(f"{name}_rfin_settling_mv = {(tone['rfin_early'] - tone['rfin'][0]) * 1e3:.3f}")
        print(f"{name}_ifcm_settling_mv = {(tone['ifcm_early'] - tone['ifcm'][0]) * 1e3:.3f}")
    print(f"window_shift_uv = {max(shifts.values()) * 1e6:.2f}")
    report(values)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"calibrate: {error}")
