"""Readers for ngspice wrdata files and run logs, and per-cycle arithmetic on them."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_settings(log_text, names):
    """The last 'name = number' of each name in a run log. A measure's own trailer
    (from= ... to= ..., at= ...) may follow the number."""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)(?:\s+\w+=.*)?\s*$", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{match[1]} is not a number: {match[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the run log has no {', '.join(missing)}")
    return found


def read_columns(path, count):
    """Time and count - 1 vectors from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != count:
        raise MeasureError(f"{path} has {table.shape[-1] if table.ndim == 2 else 'ragged'} columns, not {count}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return [table[:, column] for column in range(count)]


def check_window(time, start, stop):
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-9)):
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s is not inside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")


def cycle_means(time, values, start, period, cycles):
    """Mean of values over each of cycles periods from start (trapezoidal integral)."""
    check_window(time, start, start + cycles * period)
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    edges = start + period * np.arange(cycles + 1)
    return np.diff(np.interp(edges, time, integral)) / period


def level_at(time, values, moments):
    return np.interp(moments, time, values)


def decibels(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise MeasureError(f"a ratio of {ratio} has no level in dB")
    return 20 * math.log10(ratio)
