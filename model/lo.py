"""LO terms against the tone level: phase (AM-PM), duty cycle and RF amplitudes from the limiter runs."""

import math

import numpy as np


class LevelCurve:
    """A quantity measured at a few tone levels, read at any level by a polynomial in log(level) through
    every point. Outside the measured range it is held at the nearest end, since the fit is not trusted
    there."""

    def __init__(self, levels, values):
        levels = np.asarray(levels, dtype=float)
        values = np.asarray(values, dtype=float)
        if levels.ndim != 1 or levels.shape != values.shape or len(levels) < 1:
            raise ValueError("a level curve needs as many values as levels")
        if np.any(levels <= 0) or np.any(np.diff(levels) <= 0):
            raise ValueError(f"levels {levels.tolist()} are not positive and rising")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"values {values.tolist()} are not all finite")
        self.levels = levels
        self.values = values
        self.coefficients = np.polyfit(np.log(levels), values, len(levels) - 1)

    def __call__(self, level):
        level = min(max(level, self.levels[0]), self.levels[-1])
        return float(np.polyval(self.coefficients, math.log(level)))


def lo_phase(phases_deg, levels):
    """phi(level) in radians from the LO phase against RF+ at each limiter run."""
    return LevelCurve(levels, np.radians(phases_deg))


def am_pm_deg(phases_deg):
    """Largest LO phase change between the measured tone levels."""
    return float(max(phases_deg) - min(phases_deg))
