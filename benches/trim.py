"""Trim search with the tone off: codes 15 and 16, then the predicted code and both its neighbours.

Each code is one ngspice run of the whole macro from its operating point. Every run of a sample
loads the same header, so the same seed draws the same mismatch in each."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from offset import effective_input  # noqa: E402
from waves import MeasureError, read_columns  # noqa: E402

PERIOD = 62.5e-9
FULLSCALE = 0.2
SETTLE_CYCLES = 8
CYCLES = 16
# The window opens this far into a clock cycle, where the integrator holds and DOUT is settled.
WINDOW_PHASE = 0.0
LAG = 0
TOP_CODE = 31

DECK = """* trim search, code {code}
.include {header}
.include {netlist}
.include {root}/spice/det_core.spice
.include {root}/spice/modulator.spice
.include {root}/spice/emetrim.spice
.option method=gear reltol=1e-4

vdd vdd 0 {{vdd}}
ibias vdd ibias dc 20u
vrefp vrefp 0 0.3
vrefn vrefn 0 0.1
vclock clock_source 0 pulse(0 {{vdd}} 20n 100p 100p {half} {period})
rclock clock_source clk 100
rtap tap 0 50
rtest test 0 50
ren vdd en 1k
rsel vdd sel 1k
{bits}
xdut tap test sel en t0 t1 t2 t3 t4 clk dout ibias vrefp vrefn vdd 0 emetrim

.save v(dout) v(xdut.xmod.intp) v(xdut.xmod.intn)
.tran 0.2n {stop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata code{code}.dat v(dout) v(xdut.xmod.intp,xdut.xmod.intn)
.endc
.end
"""


def deck(code, header, netlist, vdd):
    bits = "\n".join(f"vbit{bit} t{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))
    stop = (SETTLE_CYCLES + CYCLES + 2) * PERIOD + 20e-9
    return DECK.format(code=code, header=header, netlist=netlist, root=ROOT, bits=bits, stop=f"{stop:.6g}",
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


def measure(code, folder, header, netlist, vdd):
    path = folder / f"code{code}.sp"
    path.write_text(deck(code, header, netlist, vdd))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"code{code}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout.lower().replace("reltol", ""):
        raise MeasureError(f"ngspice failed on code {code}; see code{code}.log")
    time, dout, vint = read_columns(folder / f"code{code}.dat", 3)
    start = 20e-9 + (SETTLE_CYCLES + WINDOW_PHASE) * PERIOD
    value, gain = effective_input(time, dout, vint, start, PERIOD, CYCLES, FULLSCALE, vdd / 2, LAG)
    print(f"code_{code}_offset_mv = {value * 1e3:.5f}")
    return value


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    offsets = {code: measure(code, folder, header, netlist, vdd) for code in (15, 16)}
    code, step = predicted_code(offsets[15], offsets[16])
    for other in (code - 1, code, code + 1):
        if 0 <= other <= TOP_CODE and other not in offsets:
            offsets[other] = measure(other, folder, header, netlist, vdd)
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
