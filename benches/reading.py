"""Filtered-output reading over whole clock cycles, corrected for the charge that the modulator took."""

import numpy as np

from waves import MeasureError, check_window, cycle_means, level_at


def charge_term(resistance, integrating_cap, period):
    """Volts of filter output per volt of integrator change and cycle. Over a window the sampling
    capacitor takes Cint times the integrator's change from each filter output, so the window's mean
    sits R Cint / T times the change per cycle below the mixer's output."""
    if not (resistance > 0 and integrating_cap > 0 and period > 0):
        raise MeasureError(f"R = {resistance:.4g} ohm, Cint = {integrating_cap:.4g} F and T = {period:.4g} s give no charge term")
    return resistance * integrating_cap / period


def window_reading(time, vout, vint, start, cycles, period, term):
    """Mean output over cycles whole periods from start, plus the charge term for the integrator's change."""
    mean = float(np.mean(cycle_means(time, vout, start, period, cycles)))
    change = float(level_at(time, vint, start + cycles * period) - level_at(time, vint, start))
    return mean + term * change / cycles, change


def settled_reading(time, vout, vint, start, period, shortest, longest, term):
    """The window of shortest to longest cycles from start whose integrator ends nearest its start value,
    and its reading."""
    if not 1 <= shortest <= longest:
        raise MeasureError(f"a window of {shortest} to {longest} cycles is no window")
    check_window(time, start, start + longest * period)
    lengths = range(shortest, longest + 1)
    changes = [abs(float(level_at(time, vint, start + cycles * period) - level_at(time, vint, start))) for cycles in lengths]
    cycles = lengths[int(np.argmin(changes))]
    value, change = window_reading(time, vout, vint, start, cycles, period, term)
    return {"value": value, "cycles": cycles, "change": change}
