import os
import subprocess
import sys
from pathlib import Path

import pytest

from calibrate import evaluate
from calibration import CalibrationError, amplitude, error_db, solve, worst_error_db

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "calibrate.py"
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


def test_script_prints_the_figures(tmp_path):
    values = readings(offset=-0.002)
    (tmp_path / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    done = subprocess.run([sys.executable, str(SCRIPT)], env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "conversion_gain = 0.400000" in done.stdout
    assert "read_error_db = 0.0000" in done.stdout


def test_script_fails_on_a_missing_tone(tmp_path):
    values = readings()
    del values["tap_2_vout"]
    (tmp_path / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    done = subprocess.run([sys.executable, str(SCRIPT)], env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "read_error_db" not in done.stdout


def test_script_fails_on_a_garbled_value(tmp_path):
    values = readings()
    text = "".join(f"{name} = {value}\n" for name, value in values.items()).replace("tap_1_vout = ", "tap_1_vout = x")
    (tmp_path / "run.log").write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT)], env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0


def test_script_reads_measure_lines_with_their_windows(tmp_path):
    values = readings()
    text = "".join(f"{name:<20}=  {value:.6e} from=  1.0e-06 to=  1.1e-06\n" if name.endswith("_vout") else f"{name} = {value}\n"
                   for name, value in values.items())
    (tmp_path / "run.log").write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT)], env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "read_error_db = 0.0000" in done.stdout


def test_script_keeps_the_conversion_gain_when_the_calibration_has_no_solution(tmp_path):
    values = readings()
    values["cal_high_vout"] = values["cal_low_vout"] - 0.01
    (tmp_path / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    done = subprocess.run([sys.executable, str(SCRIPT)], env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "conversion_gain = 0.400000" in done.stdout
    assert "calibration_solved = 0" in done.stdout
    assert "read_error_db" not in done.stdout
