"""Two-point gain and offset calibration: Vout = G * A + O, solved from two known tone levels."""

import math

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
