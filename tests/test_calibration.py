import itertools
import math

import numpy as np
import pytest

from calibrate import PERIOD, WINDOW_START, charge_terms, deck, evaluate, integrating_cap_size, read_tone, read_waves, report
from calibration import CalibrationError, amplitude, counts_per_volt, error_db, quantisation_error_db, solve, worst_error_db
from synthetic import filtered_output
from waves import MeasureError
LEVELS = {"cal_low": 0.1, "cal_high": 0.186, "tap_1": 0.05, "tap_2": 0.12, "tap_3": 0.25}


def readings(gain=0.4, offset=0.003, bend=None):
    """Filtered outputs of a linear detector; bend maps a level to an extra output."""
    values = {"off_vout": offset}
    for tone, level in LEVELS.items():
        values[f"{tone}_level"] = level
        values[f"{tone}_vout"] = gain * level + offset + (bend(level) if bend else 0)
    return values


def test_a_linear_detector_reads_exactly():
    conversion_gain, gain, offset, errors, worst = evaluate(readings())
    assert conversion_gain == pytest.approx(0.4)
    assert gain == pytest.approx(0.4)
    assert offset == pytest.approx(0.003)
    assert worst == pytest.approx(0, abs=1e-9)


def test_known_error_at_the_top_tone():
    # 250 mV compressed by 0.5 dB reads 0.5 dB low; the calibration points are untouched.
    squeeze = lambda level: 0.4 * level * (10 ** (-0.5 / 20) - 1) if level > 0.2 else 0
    conversion_gain, gain, offset, errors, worst = evaluate(readings(bend=squeeze))
    assert errors["tap_3"] == pytest.approx(-0.5, abs=1e-6)
    assert worst == pytest.approx(0.5, abs=1e-6)


def test_worst_is_taken_in_either_order():
    errors, worst = worst_error_db([0.101, 0.5], [0.1, 0.25], 1.0, 0.0)
    assert worst == pytest.approx(error_db(0.5, 0.25))
    errors, worst = worst_error_db([0.5, 0.101], [0.25, 0.1], 1.0, 0.0)
    assert worst == pytest.approx(error_db(0.5, 0.25))
    errors, worst = worst_error_db([0.09, 0.251], [0.1, 0.25], 1.0, 0.0)
    assert worst == pytest.approx(-error_db(0.09, 0.1))


def test_a_doubled_gain_is_seen():
    values = readings()
    values["cal_high_vout"] = 2 * values["cal_high_vout"] - values["off_vout"]
    assert evaluate(values)[4] > 3


def test_offset_is_subtracted_from_the_conversion_gain():
    assert evaluate(readings(offset=0.02))[0] == pytest.approx(0.4)


def test_a_falling_reading_has_no_gain():
    with pytest.raises(CalibrationError):
        solve(0.05, 0.04)
    with pytest.raises(CalibrationError):
        error_db(amplitude(-0.01, 0.4, 0.0), 0.05)


def test_report_prints_the_figures(capsys):
    report(readings(offset=-0.002))
    out = capsys.readouterr().out
    assert "conversion_gain = 0.400000" in out
    assert "read_error_db = 0.0000" in out


def test_report_fails_on_a_missing_tone():
    values = readings()
    del values["tap_2_vout"]
    with pytest.raises(KeyError):
        report(values)


def test_report_keeps_the_conversion_gain_when_the_calibration_has_no_solution(capsys):
    values = readings()
    values["cal_high_vout"] = values["cal_low_vout"] - 0.01
    report(values)
    out = capsys.readouterr().out
    assert "conversion_gain = 0.400000" in out
    assert "calibration_solved = 0" in out
    assert "read_error_db" not in out


NETLIST = """.subckt sc_integrator INP INN VREFP VREFN P1 P1E P2E P2P P2N SUMP SUMN OUTP OUTN VSS
XCSP RP LP cap_cmim w=13u l=13u m=1
XCIP OUTP SUMP cap_cmim w=18.3u l=18.3u m=1
.ends
"""


def test_integrating_cap_is_read_from_the_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert integrating_cap_size(tmp_path / "cells.spice") == ("18.3u", "18.3u")
    (tmp_path / "other.spice").write_text(NETLIST.replace("XCIP", "XCX"))
    with pytest.raises(MeasureError):
        integrating_cap_size(tmp_path / "other.spice")


def test_each_deck_drives_its_own_port(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt limiter IN LOP LON IB VDD VSS\n.ends\n")
    cal = deck("cal_high", "h.spice", netlist, 1.2, ("18.3u", "18.3u"))
    assert "rsource tone_source test 50" in cal and "ridle tap 0 50" in cal and "rsel vdd sel 1k" in cal
    assert "{vdd} 0.186)" not in cal and "0.186)" in cal
    tap = deck("tap_1", "h.spice", netlist, 1.2, ("18.3u", "18.3u"))
    assert "rsource tone_source tap 50" in tap and "ridle test 0 50" in tap and "rsel 0 sel 1k" in tap
    assert ".tran 4.167e-11" in tap
    assert ".tran 2.5e-10" in deck("off", "h.spice", netlist, 1.2, ("18.3u", "18.3u"))


def write_tone(folder, name, vin, garble=False):
    """A tone's log and waveform file as its run leaves them, in whole cycles up to the window's start."""
    time, vout, integrator = filtered_output(vin, 60, period=PERIOD)
    time = time + WINDOW_START - 24 * PERIOD
    rfin = np.full_like(time, 0.2)
    columns = [time, vout, integrator, rfin, rfin + 0.001, rfin - 0.001]
    lines = ["time v(xdut.outp,xdut.outn) v(xdut.xmod.intp,xdut.xmod.intn) v(rfin) v(ifp) v(ifn)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    if garble:
        lines[5] = lines[5].replace("e", "x", 1)
    (folder / f"{name}.dat").write_text("\n".join(lines) + "\n")
    (folder / f"{name}.log").write_text("filter_resistance = 7800\nintegrating_cap = 0.5e-12\n")


def test_tones_read_their_known_inputs(tmp_path):
    inputs = {"cal_low": 0.0307, "cal_high": 0.0615, "tap_1": 0.0153}
    for name, vin in inputs.items():
        write_tone(tmp_path, name, vin)
    waves = {name: read_waves(tmp_path, name) for name in inputs}
    terms = charge_terms(waves)
    assert terms[0] == pytest.approx(0.072, rel=1e-3)
    assert terms[1] == pytest.approx(1.57, rel=1e-3)
    assert terms[3] == pytest.approx(0.0624)
    for name, vin in inputs.items():
        tone = read_tone(waves[name][0], terms)
        assert tone["vout"] == pytest.approx(vin, abs=1e-8)
        assert tone["shift"] < 1e-8
        assert tone["ifcm"][0] == pytest.approx(0.2)


def test_a_fit_far_from_the_filter_is_refused(tmp_path):
    for name, vin in {"cal_low": 0.0307, "tap_1": 0.0153}.items():
        write_tone(tmp_path, name, vin)
        (tmp_path / f"{name}.log").write_text("filter_resistance = 39000\nintegrating_cap = 0.5e-12\n")
    waves = {name: read_waves(tmp_path, name) for name in ("cal_low", "tap_1")}
    with pytest.raises(MeasureError):
        charge_terms(waves)


def test_a_tone_with_a_missing_or_garbled_input_fails(tmp_path):
    write_tone(tmp_path, "tap_2", 0.03, garble=True)
    with pytest.raises(MeasureError):
        read_waves(tmp_path, "tap_2")
    write_tone(tmp_path, "tap_3", 0.03)
    (tmp_path / "tap_3.log").write_text("filter_resistance = 7800\n")
    with pytest.raises(MeasureError):
        read_waves(tmp_path, "tap_3")
    with pytest.raises(MeasureError):
        read_waves(tmp_path, "cal_low")


# DR-5: quantisation of the three readings at 50 mV and Gconv 0.3


def skewed_estimate(tap_error, low_error, high_error, level=0.05, conversion_gain=0.3):
    slope = counts_per_volt(conversion_gain)
    gain, offset = solve(slope * 0.1 + low_error, slope * 0.186 + high_error)
    return amplitude(slope * level + tap_error, gain, offset)


def closed_form_db(tap_error, mean_error):
    """The two extreme estimates at 50 mV: the tap reading and R1 pull one way and R2 the other, and R1
    also moves the gain."""
    slope = 0.3 * 4096 / 0.4
    below, span = slope * (0.05 - 0.1), slope * 0.086
    low = 0.1 + 0.086 * (below - tap_error - mean_error) / (span - 2 * mean_error)
    high = 0.1 + 0.086 * (below + tap_error + mean_error) / (span + 2 * mean_error)
    return max(-20 * math.log10(low / 0.05), 20 * math.log10(high / 0.05))


def test_counts_per_volt_at_the_plan_gain():
    assert counts_per_volt(0.3) == pytest.approx(3072)
    assert counts_per_volt(0.55) == pytest.approx(5632)


def test_single_window_errors_of_two_counts():
    # Every sign order of +-2 counts on R, R1 and R2, each a single window as before the fix.
    errors = [abs(error_db(skewed_estimate(*signs), 0.05)) for signs in itertools.product((-2, 2), repeat=3)]
    worst, signs = quantisation_error_db(0.05, 0.3, 2, 2, windows=1)
    assert worst == pytest.approx(max(errors), rel=1e-12)
    assert worst == pytest.approx(closed_form_db(2, 2), rel=1e-12)
    assert worst == pytest.approx(0.3710, abs=1e-4)
    assert signs == (-1, 1, -1)


def test_eight_window_points_meet_the_budget_line():
    # The budget line: one count on R and on each calibration point's sum of 8 windows.
    worst, signs = quantisation_error_db(0.05, 0.3, 1, 1)
    assert worst == pytest.approx(closed_form_db(1, 1 / 8), rel=1e-12)
    assert worst == pytest.approx(0.0722, abs=1e-4)
    assert worst <= 0.08
    errors = [abs(error_db(skewed_estimate(tap, low / 8, high / 8), 0.05)) for tap, low, high in itertools.product((-1, 1), repeat=3)]
    assert worst == pytest.approx(max(errors), rel=1e-12)


def test_two_count_errors_on_the_sums_exceed_the_budget_line():
    # Two counts on R as well as on each sum is 0.145 dB, so the line holds only because a single
    # window of the first-order modulator is within one count.
    worst, _ = quantisation_error_db(0.05, 0.3, 2, 2)
    assert worst == pytest.approx(closed_form_db(2, 2 / 8), rel=1e-12)
    assert worst == pytest.approx(0.1452, abs=1e-4)


def test_the_worst_side_depends_on_the_tone():
    # At 50 mV the low side is worst, at 250 mV the high side, and neither is the other's mirror.
    assert quantisation_error_db(0.05, 0.3, 2, 2, windows=1)[1] == (-1, 1, -1)
    worst, signs = quantisation_error_db(0.25, 0.3, 2, 2, windows=1)
    assert signs == (1, 1, -1)
    assert worst == pytest.approx(error_db(skewed_estimate(2, 2, -2, level=0.25), 0.25), rel=1e-12)
    assert worst > abs(error_db(skewed_estimate(-2, -2, 2, level=0.25), 0.25))


def test_swapped_calibration_points_have_no_gain():
    slope = counts_per_volt(0.3)
    with pytest.raises(CalibrationError):
        solve(slope * 0.186, slope * 0.1)
    gain, offset = solve(slope * 0.1 + 2048, slope * 0.186 + 2048)
    assert (gain, offset) == (pytest.approx(slope), pytest.approx(2048))
