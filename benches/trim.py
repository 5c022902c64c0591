"""Trim search with the tone off: codes 15 and 16, then the predicted code and both its neighbours.

Each group of codes is one ngspice run of the whole macro that steps the trim bits. Both runs of a
sample load the same header, so the same seed draws the same mismatch in each."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from decks import core_include  # noqa: E402
from offset import effective_input  # noqa: E402
from waves import MeasureError, cycle_means, read_columns  # noqa: E402

PERIOD = 62.5e-9
FULLSCALE = 0.2
CLOCK_DELAY = 250e-9
FIRST_SETTLE = 26
SETTLE = 10
CYCLES = 8
EDGE = 1e-9
# The window opens this far into a clock cycle, where the integrator holds and DOUT is settled.
WINDOW_PHASE = 0.0
LAG = 0
TOP_CODE = 31

DECK = """* trim search, codes {codes}
.include {header}
.include {netlist}
{core}
.include {root}/spice/modulator.spice
.include {root}/spice/emetrim.spice
.option method=gear itl4=100

* supply, bias current and reference ramp up together; from an operating point the
* modulator's loop stuck at slow
vdd vdd 0 pwl(0 0 200n {{vdd}})
ibias vdd ibias pwl(0 0 200n 20u)
* bias pin capacitance and the source's output resistance; an ideal current source alone
* into the bias diode stopped runs with 'timestep too small' at node ibias
cpin ibias 0 1p
rpin ibias 0 100meg
vrefp vrefp 0 pwl(0 0 200n 0.3)
vrefn vrefn 0 pwl(0 0 200n 0.1)
vclock clock_source 0 pulse(0 {{vdd}} {delay} 100p 100p {half} {period})
rclock clock_source clk 100
rtap tap 0 50
rtest test 0 50
ren vdd en 1k
rsel vdd sel 1k
{bits}
xdut tap test sel en t0 t1 t2 t3 t4 clk dout ibias vrefp vrefn vdd 0 emetrim
xload dout_load dout vdd 0 sg13g2_inv_1

.save v(dout) v(xdut.xmod.intp) v(xdut.xmod.intn) v(xdut.xcore.rfin) v(xdut.xcore.ifp) v(xdut.xcore.ifn)
.tran 0.5n {stop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(dout) v(xdut.xmod.intp,xdut.xmod.intn) v(xdut.xcore.rfin) v(xdut.xcore.ifp) v(xdut.xcore.ifn)
.endc
.end
"""


def schedule(codes):
    """Switching time of each code and the start of its counted window, then the end of the run."""
    switches, windows, moment = [], [], CLOCK_DELAY
    for index, code in enumerate(codes):
        switches.append(moment)
        windows.append(moment + ((FIRST_SETTLE if index == 0 else SETTLE) + WINDOW_PHASE) * PERIOD)
        moment += ((FIRST_SETTLE if index == 0 else SETTLE) + CYCLES) * PERIOD
    return switches, windows, moment + 2 * PERIOD


def bit_sources(codes, switches, vdd):
    """One PWL source a trim bit, stepping with 1 ns edges at each code change."""
    lines = []
    for bit in range(5):
        levels = [vdd if code >> bit & 1 else 0 for code in codes]
        points = [f"0 {levels[0]:g}"]
        for moment, before, after in zip(switches[1:], levels, levels[1:]):
            points.append(f"{moment:.6g} {before:g} {moment + EDGE:.6g} {after:g}")
        lines.append(f"vbit{bit} t{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def deck(codes, name, header, netlist, vdd):
    switches, windows, stop = schedule(codes)
    return DECK.format(codes=" ".join(map(str, codes)), name=name, header=header, netlist=netlist, root=ROOT,
                       core=core_include(netlist),
                       bits=bit_sources(codes, switches, vdd), stop=f"{stop:.6g}", delay=f"{CLOCK_DELAY:.6g}",
                       half=f"{PERIOD / 2 - 100e-12:.6g}", period=f"{PERIOD:.6g}")


def predicted_code(low, high):
    """The code that the step between codes 15 and 16 points at, and that step."""
    step = high - low
    if not step > 0:
        raise MeasureError(f"the step from code 15 to 16 is {step * 1e3:.4g} mV, not positive")
    return min(max(16 + round(-high / step), 0), TOP_CODE), step


def chosen(offsets):
    """The measured code whose input lies nearest zero; ties go to the lower code."""
    return min(sorted(offsets), key=lambda code: abs(offsets[code]))


def measure(codes, name, folder, header, netlist, vdd):
    """Effective input at the modulator for each code, from one run that steps through them."""
    path = folder / f"{name}.sp"
    path.write_text(deck(codes, name, header, netlist, vdd))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed on codes {codes}; see {name}.log")
    time, dout, vint, rfin, ifp, ifn = read_columns(folder / f"{name}.dat", 6)
    offsets = {}
    for code, start in zip(codes, schedule(codes)[1]):
        offsets[code] = effective_input(time, dout, vint, start, PERIOD, CYCLES, FULLSCALE, vdd / 2, LAG)[0]
        print(f"code_{code}_offset_mv = {offsets[code] * 1e3:.5f}")
        print(f"code_{code}_rfin_mv = {cycle_means(time, rfin, start, PERIOD, CYCLES).mean() * 1e3:.3f}")
        print(f"code_{code}_ifcm_mv = {cycle_means(time, (ifp + ifn) / 2, start, PERIOD, CYCLES).mean() * 1e3:.3f}")
    return offsets


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    offsets = measure([15, 16], "middle", folder, header, netlist, vdd)
    code, step = predicted_code(offsets[15], offsets[16])
    around = [other for other in (code - 1, code, code + 1) if 0 <= other <= TOP_CODE]
    offsets |= measure(around, "around", folder, header, netlist, vdd)
    best = chosen(offsets)
    print(f"lsb_mv = {step * 1e3:.5f}")
    print(f"trim_code = {best}")
    for other in (best - 1, best + 1):
        if other in offsets:
            print(f"neighbour_{'below' if other < best else 'above'}_lsb = {abs(offsets[other]) / step:.4f}")
    print(f"search_at_rail = {int(best in (0, TOP_CODE))}")
    print(f"residual_offset_lsb = {abs(offsets[best]) / step:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"trim: {error}")
