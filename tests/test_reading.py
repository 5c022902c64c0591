import numpy as np
import pytest

from reading import charge_term, fitted_terms, settled_reading, window_reading
from synthetic import filtered_output
from waves import MeasureError

PERIOD = 62.5e-9
INTEGRATOR_TERM = 0.072
OUTPUT_TERM = 1.57
SHIFT = 4


def test_charge_term_of_the_filter():
    assert charge_term(7.8e3, 0.5e-12, PERIOD) == pytest.approx(0.0624)


def test_a_window_reads_the_input_whatever_its_changes():
    time, vout, vint = filtered_output(0.0137, 40)
    for start, cycles in ((0, 16), (3, 17), (5, 20), (11, 16)):
        value, _ = window_reading(time, vout, vint, start * PERIOD, cycles, PERIOD, INTEGRATOR_TERM, OUTPUT_TERM)
        assert value == pytest.approx(0.0137, abs=1e-9)


def test_a_doubled_or_reversed_term_is_seen():
    time, vout, vint = filtered_output(0.0137, 40)
    value, change = window_reading(time, vout, vint, 0, 17, PERIOD, INTEGRATOR_TERM, OUTPUT_TERM)
    assert abs(change) > 0.01
    doubled, _ = window_reading(time, vout, vint, 0, 17, PERIOD, 2 * INTEGRATOR_TERM, OUTPUT_TERM)
    reversed_, _ = window_reading(time, vout, vint, 0, 17, PERIOD, -INTEGRATOR_TERM, OUTPUT_TERM)
    assert abs(doubled - 0.0137) == pytest.approx(INTEGRATOR_TERM * abs(change) / 17, rel=1e-6)
    assert abs(reversed_ - 0.0137) == pytest.approx(2 * INTEGRATOR_TERM * abs(change) / 17, rel=1e-6)


def test_the_terms_are_fitted_from_several_runs():
    runs = [filtered_output(vin, 40) for vin in (0.0137, -0.061, 0.12)]
    integrator_term, output_term, residual = fitted_terms(runs, 0, PERIOD, SHIFT + 1, 16, 20)
    assert integrator_term == pytest.approx(INTEGRATOR_TERM, rel=1e-4)
    assert output_term == pytest.approx(OUTPUT_TERM, rel=1e-4)
    assert residual < 1e-8


def test_the_terms_are_not_swapped():
    runs = [filtered_output(vin, 40, integrator_term=0.05, output_term=2.0) for vin in (0.0137, -0.061)]
    integrator_term, output_term, _ = fitted_terms(runs, 0, PERIOD, SHIFT + 1, 16, 20)
    assert integrator_term == pytest.approx(0.05, rel=1e-4)
    assert output_term == pytest.approx(2.0, rel=1e-4)


def test_no_run_cannot_be_fitted():
    with pytest.raises(MeasureError):
        fitted_terms([], 0, PERIOD, SHIFT + 1, 16, 20)


def test_windows_that_do_not_move_cannot_be_fitted():
    time = np.linspace(0, 30 * PERIOD, 30 * 40 + 1)
    flat = np.full_like(time, 0.02)
    with pytest.raises(MeasureError):
        fitted_terms([(time, flat, np.zeros_like(time))], 0, PERIOD, SHIFT + 1, 16, 20)


def test_the_window_ends_where_the_integrator_is_back_nearest_its_start():
    time = np.linspace(0, 30 * PERIOD, 30 * 40 + 1)
    vint = np.zeros_like(time)
    vout = np.full_like(time, 0.02)
    # integrator 50 mV off its start everywhere but at cycle 18, where it is 1 mV off
    cycle = time / PERIOD
    vint[cycle > 0.5] = 0.05
    vint[np.abs(cycle - 18) < 0.5] = 0.001
    reading = settled_reading(time, vout, vint, 0, PERIOD, 16, 20, INTEGRATOR_TERM, OUTPUT_TERM)
    assert reading["cycles"] == 18
    assert reading["change"] == pytest.approx(0.001)
    assert reading["value"] == pytest.approx(0.02 + INTEGRATOR_TERM * 0.001 / 18)


def test_the_shifted_repeat_agrees_on_a_sound_reading():
    time, vout, vint = filtered_output(-0.061, 50)
    reading = settled_reading(time, vout, vint, 0, PERIOD, 16, 20, INTEGRATOR_TERM, OUTPUT_TERM)
    repeat = settled_reading(time, vout, vint, SHIFT * PERIOD, PERIOD, 16, 20, INTEGRATOR_TERM, OUTPUT_TERM)
    assert reading["value"] == pytest.approx(-0.061, abs=1e-9)
    assert abs(repeat["value"] - reading["value"]) < 1e-9


def test_a_window_outside_the_run_fails():
    time, vout, vint = filtered_output(0.01, 20)
    with pytest.raises(MeasureError):
        settled_reading(time, vout, vint, 2 * PERIOD, PERIOD, 16, 20, INTEGRATOR_TERM, OUTPUT_TERM)


def test_bad_lengths_and_components_fail():
    time, vout, vint = filtered_output(0.01, 30)
    with pytest.raises(MeasureError):
        settled_reading(time, vout, vint, 0, PERIOD, 20, 16, INTEGRATOR_TERM, OUTPUT_TERM)
    with pytest.raises(MeasureError):
        charge_term(0, 0.5e-12, PERIOD)
    with pytest.raises(MeasureError):
        charge_term(7.8e3, -0.5e-12, PERIOD)
