"""Filtered-output reading over whole clock cycles, corrected for the charge that the modulator took."""

import numpy as np

from waves import MeasureError, check_window, cycle_means, level_at


def charge_term(resistance, integrating_cap, period):
    """R Cint / T: what the filter's resistance alone predicts for the integrator term."""
    if not (resistance > 0 and integrating_cap > 0 and period > 0):
        raise MeasureError(f"R = {resistance:.4g} ohm, Cint = {integrating_cap:.4g} F and T = {period:.4g} s give no charge term")
    return resistance * integrating_cap / period


def window_parts(time, vout, vint, start, cycles, period):
    """Mean output over cycles whole periods from start, and the integrator's and the output's own
    change over them, each per cycle."""
    stop = start + cycles * period
    mean = float(np.mean(cycle_means(time, vout, start, period, cycles)))
    integrator = float(level_at(time, vint, stop) - level_at(time, vint, start)) / cycles
    output = float(level_at(time, vout, stop) - level_at(time, vout, start)) / cycles
    return mean, integrator, output


def fitted_terms(runs, start, period, starts, shortest, longest):
    """The two charge terms, fitted over every window of shortest to longest cycles that opens at one
    of starts cycles from start, in every run, each run with its own level. Over a window the mixer's
    output feeds both what the sampling capacitor took (Cint times the integrator's change) and what
    the filter's own capacitance gained (C times the output's change), so the window's mean sits
    (R / T)(Cint dVint + C dVout) / N below it. R here includes the ring's on-resistance, which is why
    the terms are fitted, not computed. A run whose pattern alternates barely moves either change, so
    the runs are fitted together."""
    if not runs:
        raise MeasureError("no run to fit the charge terms over")
    levels, changes, means = [], [], []
    for index, (time, vout, vint) in enumerate(runs):
        for offset in range(starts):
            for cycles in range(shortest, longest + 1):
                mean, integrator, output = window_parts(time, vout, vint, start + offset * period, cycles, period)
                levels.append(index)
                changes.append((integrator, output))
                means.append(mean)
    matrix = np.column_stack([np.eye(len(runs))[levels], np.array(changes)])
    if np.linalg.matrix_rank(matrix) < len(runs) + 2:
        raise MeasureError("the windows' integrator and output changes do not vary independently, so the charge terms cannot be fitted")
    solution, *_ = np.linalg.lstsq(matrix, np.array(means), rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - np.array(means)) ** 2)))
    return -solution[-2], -solution[-1], residual


def window_reading(time, vout, vint, start, cycles, period, integrator_term, output_term):
    """Mean output over the window plus both charge terms, and the integrator's change."""
    mean, integrator, output = window_parts(time, vout, vint, start, cycles, period)
    return mean + integrator_term * integrator + output_term * output, integrator * cycles


def settled_reading(time, vout, vint, start, period, shortest, longest, integrator_term, output_term):
    """The window of shortest to longest cycles from start whose integrator ends nearest its start value,
    and its reading."""
    if not 1 <= shortest <= longest:
        raise MeasureError(f"a window of {shortest} to {longest} cycles is no window")
    check_window(time, start, start + longest * period)
    lengths = range(shortest, longest + 1)
    changes = [abs(float(level_at(time, vint, start + cycles * period) - level_at(time, vint, start))) for cycles in lengths]
    cycles = lengths[int(np.argmin(changes))]
    value, change = window_reading(time, vout, vint, start, cycles, period, integrator_term, output_term)
    return {"value": value, "cycles": cycles, "change": change}
