"""Conversion gain of the detector core, term by term."""

import math


def conversion_gain(k, phi):
    """Gconv = (2/pi) k cos(phi) of a hard-switched mixer, phi in radians."""
    return 2 / math.pi * k * math.cos(phi)


def switch_loss(rfin_amplitude, level):
    """RFIN amplitude per volt of open-circuit tone, through the selected arm."""
    if not level > 0:
        raise ValueError(f"a tone of {level} V has no switch loss")
    return rfin_amplitude / level


def ladder_attenuation(rf_amplitude, rfin_amplitude):
    """k of the RF+ ladder: differential RF+ amplitude at the mixer per volt at RFIN."""
    if not rfin_amplitude > 0:
        raise ValueError(f"an RFIN amplitude of {rfin_amplitude} V gives no attenuation")
    return rf_amplitude / rfin_amplitude


def duty_cycle_factor(duty):
    """LO fundamental of a line with the given duty cycle, against a square wave."""
    if not 0 <= duty <= 1:
        raise ValueError(f"a duty cycle of {duty} is outside 0 to 1")
    return math.sin(math.pi * duty)


def limiter_offset_factor(offset, drive):
    """An offset against a drive of amplitude A moves each edge by asin(offset/A), which scales the LO
    fundamental by cos(asin(offset/A))."""
    if not drive > 0:
        raise ValueError(f"a drive of {drive} V cannot switch the LO")
    ratio = abs(offset) / drive
    if ratio >= 1:
        return 0.0
    return math.sqrt(1 - ratio * ratio)


def am_pm_error_db(phi, phase_change):
    """Gain change between two tone levels when the LO phase moves by phase_change (radians) about phi."""
    return 20 * math.log10(math.cos(phi + phase_change) / math.cos(phi))


def incomplete_limiting_db(low_amplitude, full_amplitude):
    """Loss of the third stage's fundamental at a low tone against a fully limited one."""
    if not (low_amplitude > 0 and full_amplitude > 0):
        raise ValueError("a stage output of zero has no level in dB")
    return 20 * math.log10(full_amplitude / low_amplitude)
