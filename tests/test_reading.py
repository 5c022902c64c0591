import numpy as np
import pytest

from reading import charge_term, settled_reading, window_reading

SHIFT = 4
from synthetic import modulate
from waves import MeasureError

PERIOD = 62.5e-9
TERM = 0.0624


def filtered(vin, cycles, term=TERM, ripple=2.5e-3):
    """Filter output whose mean over each cycle sits term times that cycle's integrator step below
    vin, with a zero-mean ripple on top, as the shared sampling capacitor leaves it. The dip is a
    raised cosine, so the waveform is continuous at the cycle edges."""
    time, _, _, integrator, _ = modulate(vin, cycles, period=PERIOD)
    index = np.minimum((time / PERIOD).astype(int), cycles - 1)
    boundaries = np.interp(PERIOD * np.arange(cycles + 1), time, integrator)
    steps = np.diff(boundaries)
    phase = 2 * np.pi * (time / PERIOD % 1.0)
    vout = vin - term * steps[index] * (1 - np.cos(phase)) + ripple * np.sin(phase)
    return time, vout, integrator


def test_charge_term_of_the_filter():
    assert charge_term(7.8e3, 0.5e-12, PERIOD) == pytest.approx(0.0624)


def test_a_window_reads_the_input_whatever_its_integrator_change():
    time, vout, vint = filtered(0.0137, 40)
    for start, cycles in ((0, 16), (3, 17), (5, 20), (11, 16)):
        value, change = window_reading(time, vout, vint, start * PERIOD, cycles, PERIOD, TERM)
        assert value == pytest.approx(0.0137, abs=1e-9)


def test_a_doubled_or_reversed_term_is_seen():
    time, vout, vint = filtered(0.0137, 40)
    value, change = window_reading(time, vout, vint, 0, 17, PERIOD, TERM)
    assert abs(change) > 0.01
    doubled, _ = window_reading(time, vout, vint, 0, 17, PERIOD, 2 * TERM)
    reversed_, _ = window_reading(time, vout, vint, 0, 17, PERIOD, -TERM)
    assert abs(doubled - 0.0137) == pytest.approx(TERM * abs(change) / 17, rel=1e-6)
    assert abs(reversed_ - 0.0137) == pytest.approx(2 * TERM * abs(change) / 17, rel=1e-6)


def test_the_window_ends_where_the_integrator_is_back_nearest_its_start():
    time = np.linspace(0, 30 * PERIOD, 30 * 40 + 1)
    vint = np.zeros_like(time)
    vout = np.full_like(time, 0.02)
    # integrator 50 mV off its start everywhere but at cycle 18, where it is 1 mV off
    cycle = time / PERIOD
    vint[cycle > 0.5] = 0.05
    vint[np.abs(cycle - 18) < 0.5] = 0.001
    reading = settled_reading(time, vout, vint, 0, PERIOD, 16, 20, TERM)
    assert reading["cycles"] == 18
    assert reading["change"] == pytest.approx(0.001)
    assert reading["value"] == pytest.approx(0.02 + TERM * 0.001 / 18)


def test_the_shifted_repeat_agrees_on_a_sound_reading():
    time, vout, vint = filtered(-0.061, 50)
    reading = settled_reading(time, vout, vint, 0, PERIOD, 16, 20, TERM)
    repeat = settled_reading(time, vout, vint, SHIFT * PERIOD, PERIOD, 16, 20, TERM)
    assert reading["value"] == pytest.approx(-0.061, abs=1e-9)
    assert abs(repeat["value"] - reading["value"]) < 1e-9


def test_a_window_outside_the_run_fails():
    time, vout, vint = filtered(0.01, 20)
    with pytest.raises(MeasureError):
        settled_reading(time, vout, vint, 2 * PERIOD, PERIOD, 16, 20, TERM)


def test_bad_lengths_and_components_fail():
    time, vout, vint = filtered(0.01, 30)
    with pytest.raises(MeasureError):
        settled_reading(time, vout, vint, 0, PERIOD, 20, 16, TERM)
    with pytest.raises(MeasureError):
        charge_term(0, 0.5e-12, PERIOD)
    with pytest.raises(MeasureError):
        charge_term(7.8e3, -0.5e-12, PERIOD)
