"""Decimator bench: modulator streams from the Python model through the RTL in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from modulator import CYCLES, FULLSCALE, bitstream  # noqa: E402

BENCH = ROOT / "tb" / "decimator_tb.sv"
RTL = ROOT / "rtl" / "decimator.sv"
FIGURES = ("failures", "reset_unknowns")
DONE = "bench complete"
TIMEOUT = 300

# Held inputs (V) and their windows, played back to back from the reset release. The loop's state
# carries over, so each full-scale input gets a second window, which is all ones or all zeros.
SEGMENTS = [(0.0, 2), (FULLSCALE, 2), (-FULLSCALE, 2), (0.16, 1), (-0.16, 1),
            (0.0123, 1), (-0.0777, 1), (0.1999, 1), (-0.1871, 1), (0.05, 2)]
TAIL = (0.03, 1500)
RESTART = 0.11


class BenchError(Exception):
    pass


def stimulus(segments=SEGMENTS, tail=TAIL, restart=RESTART, cycles=CYCLES):
    """Bits of the whole run and the expected count of each window. The windows are followed by a
    partial window that the reset cuts short, and one more window from a fresh modulator state."""
    bits, state = [], 0.0
    for vin, windows in segments:
        played, state = bitstream(vin, windows * cycles, state=state)
        bits.extend(int(bit) for bit in played)
    counts = [sum(bits[start:start + cycles]) for start in range(0, len(bits), cycles)]
    played, _ = bitstream(tail[0], tail[1], state=state)
    bits.extend(int(bit) for bit in played)
    played, _ = bitstream(restart, cycles)
    bits.extend(int(bit) for bit in played)
    counts.append(int(played.sum()))
    return bits, counts


def figures(text):
    """failures and reset_unknowns from the simulator's output, which must have run to its end."""
    if DONE not in text:
        raise BenchError("the bench did not run to its end")
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{name} is printed {len(values)} times")
        found[name] = int(values[0])
    return found


def run(folder, rtl=RTL):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    bits, counts = stimulus()
    (folder / "stream.txt").write_text("".join(f"{bit}\n" for bit in bits))
    (folder / "expected.txt").write_text("".join(f"{count}\n" for count in counts))

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(folder / "decimator.vvp"), str(BENCH), str(rtl)],
                              capture_output=True, text=True, timeout=TIMEOUT)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")

    windows = sum(count for _, count in SEGMENTS)
    simulated = subprocess.run(["vvp", "-n", str(folder / "decimator.vvp"), f"+stream={folder / 'stream.txt'}",
                                f"+expected={folder / 'expected.txt'}", f"+windows={windows}", f"+tail={TAIL[1]}"],
                               capture_output=True, text=True, timeout=TIMEOUT)
    (folder / "simulation.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}")
    return figures(simulated.stdout), simulated.stdout


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    rtl = Path(sys.argv[1]) if len(sys.argv) > 1 else RTL
    found, log = run(Path(os.environ["SIGNOFF_DIR"]), rtl)
    for line in log.splitlines():
        if line.startswith(("mismatch", "error")) or "VALID pulses" in line:
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as problem:
        print(f"decimator bench: {problem}", file=sys.stderr)
        sys.exit(1)
