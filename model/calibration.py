"""Two-point gain and offset calibration: Vout = G * A + O, solved from two known tone levels."""

import itertools
import math

from modulator import CYCLES, FULLSCALE

CALIBRATION_LEVELS = (0.100, 0.186)
CHECK_LEVELS = (0.050, 0.120, 0.250)


class CalibrationError(ValueError):
    pass


def solve(low, high, levels=CALIBRATION_LEVELS):
    """Gain and offset from the readings at the two calibration levels."""
    if levels[1] <= levels[0]:
        raise CalibrationError(f"calibration levels {levels} are not rising")
    gain = (high - low) / (levels[1] - levels[0])
    if not gain > 0:
        raise CalibrationError(f"the reading falls from {low:.6g} to {high:.6g} as the tone rises, so there is no gain to solve")
    return gain, low - gain * levels[0]


def amplitude(reading, gain, offset):
    return (reading - offset) / gain


def error_db(estimate, level):
    if not (estimate > 0 and level > 0):
        raise CalibrationError(f"an estimate of {estimate:.6g} V for a {level:.6g} V tone has no level in dB")
    return 20 * math.log10(estimate / level)


def worst_error_db(readings, levels, gain, offset):
    """Each tone's error in dB and the largest of their magnitudes."""
    errors = [error_db(amplitude(reading, gain, offset), level) for reading, level in zip(readings, levels, strict=True)]
    return errors, max(abs(error) for error in errors)


def counts_per_volt(conversion_gain, cycles=CYCLES, fullscale=FULLSCALE):
    """Reading change for one volt of tone at a given conversion gain."""
    return conversion_gain * cycles / (2 * fullscale)


def quantisation_error_db(level, conversion_gain, tap_error, sum_error, windows=8, levels=CALIBRATION_LEVELS):
    """Worst error in dB of one tone's estimate when the tap reading is off by up to tap_error counts and the
    sum of each calibration point's windows by up to sum_error counts, and the signs that give it.

    Every sign pattern is solved through the calibration itself rather than from its linear weights, since
    the gain's error divides and the two sides of a tone are not alike."""
    slope = counts_per_volt(conversion_gain)
    exact = [slope * value for value in (level, *levels)]
    worst, signs = -1.0, None
    for pattern in itertools.product((-1, 1), repeat=3):
        tap = exact[0] + pattern[0] * tap_error
        low, high = (value + sign * sum_error / windows for value, sign in zip(exact[1:], pattern[1:]))
        gain, offset = solve(low, high, levels)
        error = abs(error_db(amplitude(tap, gain, offset), level))
        if error > worst:
            worst, signs = error, pattern
    return worst, signs
