"""Input seen by a first-order modulator over a short window, from its decisions and integrator steps."""

import numpy as np

from waves import MeasureError, check_window, level_at


def effective_input(time, dout, vint, start, period, cycles, fullscale, threshold, lag=0):
    """Fit each cycle's integrator step to a - b * (2d - 1), where d is the decision fed back in it.
    Then b is the integrator gain times full scale, and the input is a * fullscale / b. The step of
    cycle k uses the decision sampled in the middle of cycle k + lag. The pairing must be given,
    because an alternating pattern fits as well with its neighbour's decisions, at the opposite sign."""
    cycles = int(cycles)
    if cycles < 4:
        raise MeasureError(f"{cycles} cycles are too few to fit the integrator")
    check_window(time, start - period, start + (cycles + 1) * period)
    steps = np.diff(level_at(time, vint, start + period * np.arange(cycles + 1)))
    decisions = level_at(time, dout, start + period * (np.arange(-1, cycles + 1) + 0.5)) > threshold
    if lag not in (-1, 0, 1):
        raise MeasureError(f"a lag of {lag} cycles is not -1, 0 or 1")
    signs = 2.0 * decisions[1 + lag: 1 + lag + cycles] - 1
    if np.all(signs == signs[0]):
        raise MeasureError("every decision in the window is the same, so the input is outside full scale")
    matrix = np.column_stack([np.ones(cycles), -signs])
    (offset_term, gain_term), *_ = np.linalg.lstsq(matrix, steps, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ [offset_term, gain_term] - steps) ** 2)))
    if gain_term == 0 or residual > 0.1 * abs(gain_term):
        raise MeasureError(f"the integrator steps do not follow the decisions (residual {residual:.3g} V against a step of {abs(gain_term):.3g} V)")
    return offset_term * fullscale / gain_term, gain_term / fullscale
