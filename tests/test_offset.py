import numpy as np
import pytest

from offset import effective_input
from synthetic import modulate
from waves import MeasureError

PERIOD = 62.5e-9


def test_known_small_input_is_found():
    time, dout, vin, vint, ones = modulate(0.0013, 24)
    value, gain = effective_input(time, dout, vint, PERIOD, PERIOD, 16, 0.2, 0.6)
    assert value == pytest.approx(0.0013, abs=1e-7)
    assert gain == pytest.approx(0.5)


def test_negative_input_and_a_doubled_gain():
    time, dout, vin, vint, ones = modulate(-0.0071, 24, gain=1.0)
    value, gain = effective_input(time, dout, vint, PERIOD, PERIOD, 16, 0.2, 0.6)
    assert value == pytest.approx(-0.0071, abs=1e-7)
    assert gain == pytest.approx(1.0)


def test_an_inverting_integrator_reads_the_same_input():
    time, dout, vin, vint, ones = modulate(0.004, 24)
    value, gain = effective_input(time, dout, -vint, PERIOD, PERIOD, 16, 0.2, 0.6)
    assert value == pytest.approx(0.004, abs=1e-7)
    assert gain == pytest.approx(-0.5)


def test_a_late_decision_is_paired_with_its_step():
    time, dout, vin, vint, ones = modulate(0.0025, 24)
    late = np.interp(time - PERIOD, time, dout)
    value, gain = effective_input(time, late, vint, 2 * PERIOD, PERIOD, 16, 0.2, 0.6, lag=1)
    assert value == pytest.approx(0.0025, abs=1e-7)


def test_a_decision_paired_with_the_wrong_step_fails():
    time, dout, vin, vint, ones = modulate(0.0025, 24)
    late = np.interp(time - PERIOD, time, dout)
    with pytest.raises(MeasureError):
        effective_input(time, late, vint, 2 * PERIOD, PERIOD, 16, 0.2, 0.6)


def test_a_full_scale_off_by_two_scales_the_answer():
    time, dout, vin, vint, ones = modulate(0.003, 24)
    assert effective_input(time, dout, vint, PERIOD, PERIOD, 16, 0.4, 0.6)[0] == pytest.approx(0.006, abs=1e-7)


def test_input_beyond_full_scale_fails():
    time, dout, vin, vint, ones = modulate(0.3, 24)
    with pytest.raises(MeasureError):
        effective_input(time, dout, vint, PERIOD, PERIOD, 16, 0.2, 0.6)


def test_steps_that_ignore_the_decisions_fail():
    time, dout, vin, vint, ones = modulate(0.001, 24)
    noise = np.random.default_rng(3).normal(0, 0.1, time.size)
    with pytest.raises(MeasureError):
        effective_input(time, dout, noise, PERIOD, PERIOD, 16, 0.2, 0.6)


def test_window_outside_the_run_fails():
    time, dout, vin, vint, ones = modulate(0.001, 16)
    with pytest.raises(MeasureError):
        effective_input(time, dout, vint, 0, PERIOD, 16, 0.2, 0.6)
