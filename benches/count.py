"""Modulator ones against the ideal count for the input that the modulator saw."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import MeasureError, cycle_means, level_at, read_columns, read_settings  # noqa: E402

SETTINGS = ("count_from", "count_period", "count_cycles", "count_fullscale", "count_gain")


def count(time, dout, vin, vint, start, period, cycles, fullscale, gain, threshold):
    """Ones, the ideal count, and the error. The ideal count is corrected by the integrator's
    change over the window, since a first-order loop holds the rest of the input there."""
    if cycles < 1 or cycles != int(cycles) or period <= 0 or fullscale <= 0:
        raise MeasureError(f"a window of {cycles} cycles of {period} s at a full scale of {fullscale} V is no window")
    cycles = int(cycles)
    moments = start + period * (np.arange(cycles) + 0.5)
    ones = int(np.sum(level_at(time, dout, moments) > threshold))
    ideal = float(np.sum((1 + cycle_means(time, vin, start, period, cycles) / fullscale) / 2))
    if gain:
        change = level_at(time, vint, start + cycles * period) - level_at(time, vint, start)
        ideal -= change / (2 * fullscale * gain)
    return ones, ideal, abs(ones - ideal)


def longest_run(time, dout, start, period, cycles, threshold):
    """The most consecutive equal decisions in the window. A loop that settles at a
    mid-scale input alternates, so this is 1 or 2 there; a limit cycle shows as a long run."""
    moments = start + period * (np.arange(int(cycles)) + 0.5)
    bits = level_at(time, dout, moments) > threshold
    changes = np.flatnonzero(np.diff(bits.astype(int)) != 0)
    edges = np.concatenate(([-1], changes, [len(bits) - 1]))
    return int(np.max(np.diff(edges)))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("SIGNOFF_VDD is not set, so DOUT has no threshold")
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    settings = read_settings(log.read_text(errors="replace"), SETTINGS)
    time, dout, vin, vint = read_columns(folder / "count.dat", 4)
    ones, ideal, error = count(time, dout, vin, vint, settings["count_from"], settings["count_period"], settings["count_cycles"],
                               settings["count_fullscale"], settings["count_gain"], float(os.environ["SIGNOFF_VDD"]) / 2)
    print(f"count_ones = {ones}")
    print(f"count_ideal = {ideal:.4f}")
    print(f"count_error = {error:.4f}")
    run = longest_run(time, dout, settings["count_from"], settings["count_period"], settings["count_cycles"],
                      float(os.environ["SIGNOFF_VDD"]) / 2)
    print(f"dout_longest_run = {run}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"count: {error}")
