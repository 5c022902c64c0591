import math

import numpy as np
import pytest

from calibration import CALIBRATION_LEVELS, CalibrationError, amplitude, error_db, solve
from gain import am_pm_error_db, conversion_gain, duty_cycle_factor, incomplete_limiting_db, ladder_attenuation, limiter_offset_factor, switch_loss
from lo import LevelCurve, am_pm_deg
from noise import kelvin, ktc_variance, sampling_noise, thermal_density, window_noise
from offsets import TrimDac, mismatch_offset, nearest_code, offset_after_trim, offset_before_trim
from part import BlockParameters, Part

LEVELS = (0.05, 0.1, 0.25)
# counts per volt at the filter output: 4096 counts over 0.4 V
COUNTS_PER_VOLT = 4096 / 0.4


def ideal_parameters(k=0.3 * math.pi / 2, phases=(0.0, 0.0, 0.0), lsb=0.5e-3, centre=0.0, ota_gain_db=200.0):
    """A part whose gain is exactly k (2/pi) at every level and whose DAC is ideal."""
    outputs = tuple(centre + lsb * (code - 16) for code in range(32))
    return BlockParameters(levels=LEVELS, rfin_amplitudes=LEVELS, rf_amplitudes=tuple(k * level for level in LEVELS),
                           lo_phases_deg=phases, lon_duties=(0.5,) * 3, lop_duties=(0.5,) * 3, trim_outputs=outputs,
                           ota_gain_db=ota_gain_db, cs_over_cint=0.5)


# conversion gain terms

def test_gconv_of_half_attenuation_at_sixty_degrees():
    assert conversion_gain(0.5, math.radians(60)) == pytest.approx(2 / math.pi * 0.25, rel=1e-12)


def test_gconv_is_even_in_phase_and_odd_in_k():
    assert conversion_gain(0.5, math.radians(-60)) == pytest.approx(conversion_gain(0.5, math.radians(60)))
    assert conversion_gain(0.8, 0) == pytest.approx(2 / math.pi * 0.8)


def test_switch_and_ladder_losses():
    assert switch_loss(0.036, 0.05) == pytest.approx(0.72)
    assert ladder_attenuation(0.019, 0.038) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        switch_loss(0.01, 0)
    with pytest.raises(ValueError):
        ladder_attenuation(0.01, 0)


def test_duty_cycle_factor():
    assert duty_cycle_factor(0.5) == pytest.approx(1)
    assert duty_cycle_factor(0.25) == pytest.approx(math.sqrt(0.5))
    assert duty_cycle_factor(0.75) == pytest.approx(math.sqrt(0.5))
    with pytest.raises(ValueError):
        duty_cycle_factor(1.2)


def test_limiter_offset_of_nine_millivolts_costs_a_seventh_of_a_db_at_fifty():
    cost = -20 * math.log10(limiter_offset_factor(9e-3, 50e-3))
    assert cost == pytest.approx(0.143, abs=0.002)
    assert limiter_offset_factor(-9e-3, 50e-3) == limiter_offset_factor(9e-3, 50e-3)
    assert limiter_offset_factor(9e-3, 250e-3) > limiter_offset_factor(9e-3, 50e-3)
    assert limiter_offset_factor(60e-3, 50e-3) == 0


def test_am_pm_of_two_degrees_at_twenty_five():
    # close to tan(25 deg) x 2 deg = 0.14 dB, and a loss when the phase moves away from zero
    assert am_pm_error_db(math.radians(25), math.radians(2)) == pytest.approx(-0.148, abs=0.002)
    assert am_pm_error_db(math.radians(-25), math.radians(2)) == pytest.approx(0.134, abs=0.002)
    assert am_pm_deg((-45.2, -45.3, -46.6)) == pytest.approx(1.4)


def test_incomplete_limiting():
    assert incomplete_limiting_db(0.5, 1.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        incomplete_limiting_db(0, 1)


def test_level_curve_passes_through_its_points_and_holds_outside():
    curve = LevelCurve(LEVELS, (1.0, 2.0, 4.0))
    assert [curve(level) for level in LEVELS] == pytest.approx([1.0, 2.0, 4.0])
    assert curve(0.01) == pytest.approx(1.0)
    assert curve(0.5) == pytest.approx(4.0)
    assert 2.0 < curve(0.186) < 4.0
    with pytest.raises(ValueError):
        LevelCurve((0.1, 0.05), (1, 2))
    with pytest.raises(ValueError):
        LevelCurve(LEVELS, (1, float("nan"), 2))


# offsets and trim

def test_trim_dac_lsb_dnl_and_code():
    outputs = [0.5e-3 * (code - 16) for code in range(32)]
    outputs[16:] = [value + 0.15e-3 for value in outputs[16:]]
    dac = TrimDac(outputs)
    assert dac.lsb() == pytest.approx((15.5e-3 + 0.15e-3) / 31)
    assert max(dac.dnl()) == pytest.approx((0.65e-3) / dac.lsb() - 1)
    assert nearest_code(dac, 2.1e-3) == 12
    assert nearest_code(dac, -2.1e-3) == 20
    assert offset_before_trim(dac, 2.1e-3) == pytest.approx(2.25e-3)
    assert offset_after_trim(dac, 2.1e-3, 12) == pytest.approx(0.1e-3)
    with pytest.raises(ValueError):
        dac.output(32)
    with pytest.raises(ValueError):
        TrimDac(outputs[:31])


def test_mismatch_draw_is_seeded():
    assert mismatch_offset(None) == 0
    assert mismatch_offset(7) == mismatch_offset(7)
    assert mismatch_offset(7) != mismatch_offset(8)
    draws = [mismatch_offset(seed) for seed in range(400)]
    assert np.std(draws) == pytest.approx(1.9e-3, rel=0.15)


# noise

def test_thermal_and_ktc_noise():
    assert thermal_density(1e3, 27) == pytest.approx(4.07e-9, rel=1e-3)
    assert ktc_variance(1e-12, 27) == pytest.approx(1.380649e-23 * 300.15 / 1e-12)
    assert sampling_noise(250e-15, 27, 4096) == pytest.approx(math.sqrt(4 * 1.380649e-23 * kelvin(27) / 250e-15 / 4096))


def test_window_noise_of_white_noise_uses_half_over_t():
    window = 256e-6
    frequency = np.linspace(0, 2e6, 400001)
    density = np.full_like(frequency, 10e-9)
    assert window_noise(frequency, density, window) == pytest.approx(10e-9 * math.sqrt(1 / (2 * window)), rel=0.01)
    with pytest.raises(ValueError):
        window_noise(frequency[::-1], density, window)
    with pytest.raises(ValueError):
        window_noise([1.0], [1e-9], window)


# part model

def test_part_reads_counts_and_keeps_its_state():
    part = Part(ideal_parameters(), offset=0.0)
    counts = part.read("test", 0.1, 16, 3)
    assert len(counts) == 3 and all(isinstance(count, int) and 0 <= count <= 4096 for count in counts)
    # 0.3 V/V at 100 mV is 30 mV, 307.2 counts above mid-scale
    assert sum(counts) / 3 == pytest.approx(2048 + 0.03 * COUNTS_PER_VOLT, abs=1)
    fresh = Part(ideal_parameters(), offset=0.0)
    assert fresh.read("test", 0.1, 16, 3) == counts
    assert part.read("test", 0.1, 16, 3) != counts or part.state != 0


def test_part_tone_off_and_trim_code():
    part = Part(ideal_parameters(), offset=1.0e-3)
    assert part.read("test", 0, 16, 1)[0] == pytest.approx(2048 + 1e-3 * COUNTS_PER_VOLT, abs=1)
    assert part.read("test", 0, 14, 1)[0] == pytest.approx(2048, abs=1)
    with pytest.raises(ValueError):
        part.read("port", 0.1, 16, 1)
    with pytest.raises(ValueError):
        part.read("test", 0.1, 40, 1)
    with pytest.raises(ValueError):
        part.read("test", 0.1, 16, 0)


def test_part_gain_follows_phase_and_duty():
    parameters = ideal_parameters(phases=(60.0, 60.0, 60.0))
    assert Part(parameters, offset=0).conversion_gain(0.1) == pytest.approx(0.15)
    parameters.lon_duties = (0.25,) * 3
    assert Part(parameters, offset=0).conversion_gain(0.1) == pytest.approx(0.15 * (1 + math.sqrt(0.5)) / 2)


def test_integrator_leak_from_ota_gain():
    assert ideal_parameters(ota_gain_db=60).leak() == pytest.approx(0.5e-3)


# calibration arithmetic against quantisation

def reading_of(level, gain=0.3, offset=0.0):
    return 2048 + (gain * level + offset) * COUNTS_PER_VOLT


@pytest.mark.parametrize("signs", [(1, -1, 1), (-1, 1, -1), (1, 1, 1), (-1, -1, -1), (1, 1, -1), (-1, 1, 1)])
def test_two_count_errors_on_each_reading(signs):
    # A = L1 + (R - R1)(L2 - L1)/(R2 - R1): at 50 mV the weights are 1, 136/86 and 50/86 (DR-5).
    low, high = CALIBRATION_LEVELS
    tap, first, second = (reading_of(level) + 2 * sign for level, sign in zip((0.05, low, high), signs))
    gain, offset = solve(first, second)
    estimate = amplitude(tap, gain, offset)
    slope = 0.3 * COUNTS_PER_VOLT
    linear = (2 * signs[0] - 2 * signs[1] * (high - 0.05) / (high - low) + 2 * signs[2] * (low - 0.05) / (high - low)) / slope
    assert estimate - 0.05 == pytest.approx(linear, rel=0.02, abs=1e-7)


def worst_at_fifty(single, points):
    """Worst error at 50 mV over every sign order, with the tap reading off by single counts and each
    calibration point by points."""
    low, high = CALIBRATION_LEVELS
    return max(abs(error_db(amplitude(reading_of(0.05) + single * a, *solve(reading_of(low) + points * b, reading_of(high) + points * c)), 0.05))
               for a in (1, -1) for b in (1, -1) for c in (1, -1))


def test_two_count_errors_bound_without_and_with_window_means():
    # every reading off by two counts: 6.3 counts at 50 mV, 0.35 dB at 0.3 V/V to first order, and
    # 0.37 dB once the gain's own error is counted
    assert worst_at_fifty(2, 2) == pytest.approx(0.371, abs=0.002)
    # one count on the tap and a quarter count on each 8-window mean: 1.54 counts
    assert worst_at_fifty(1, 0.25) == pytest.approx(0.0877, abs=0.0005)


@pytest.mark.xfail(strict=True, reason="the budget's 1 + 2.16/8 counts takes an eighth of a count on each mean; "
                   "two counts over 8 windows is a quarter, 1.54 counts in all, 0.088 dB against the 0.08 dB line")
def test_quantisation_within_its_budget_line():
    assert worst_at_fifty(1, 0.25) < 0.08


def test_swapped_calibration_points_fail():
    with pytest.raises(CalibrationError):
        solve(reading_of(0.186), reading_of(0.1))


# sweeps

def test_sweep_levels_step_by_one_db_to_250():
    from sweep import sweep_levels
    levels = sweep_levels()
    assert len(levels) == 15 and levels[0] == 0.05 and levels[-1] == 0.25
    assert 20 * math.log10(levels[1] / levels[0]) == pytest.approx(1.0)
    assert 20 * math.log10(levels[-1] / levels[-2]) == pytest.approx(0.98, abs=0.01)


def test_sweep_needs_its_runs(tmp_path):
    from sweep import load
    with pytest.raises(FileNotFoundError):
        load(tmp_path, "tt")
