import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from count import count, longest_run
from synthetic import modulate, write_run
from waves import MeasureError, cycle_means

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "count.py"
PERIOD = 62.5e-9


def settings(cycles=256, gain=0.5, fullscale=0.2):
    return {"count_from": 0, "count_period": PERIOD, "count_cycles": cycles, "count_fullscale": fullscale, "count_gain": gain}


def run_script(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"}
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_cycle_means_of_a_known_signal():
    time = np.linspace(0, 4e-6, 4001)
    values = 0.3 + 0.1 * np.sin(2 * np.pi * time / 1e-6)
    assert cycle_means(time, values, 0, 1e-6, 4) == pytest.approx([0.3] * 4, abs=1e-6)
    assert cycle_means(time, 2 * time / 1e-6, 1e-6, 1e-6, 2) == pytest.approx([3.0, 5.0])


def test_ideal_modulator_counts_exactly():
    time, dout, vin, vint, ones = modulate(0.05, 256)
    counted, ideal, error = count(time, dout, vin, vint, 0, PERIOD, 256, 0.2, 0.5, 0.6)
    assert counted == ones
    assert ideal == pytest.approx(ones, abs=1e-6)
    assert error < 1e-6
    assert ones == pytest.approx(256 * 0.625, abs=1.5)


def test_without_correction_the_error_stays_within_a_count():
    time, dout, vin, vint, ones = modulate(-0.13, 256)
    counted, ideal, error = count(time, dout, vin, vint, 0, PERIOD, 256, 0.2, 0, 0.6)
    assert ideal == pytest.approx(256 * (1 - 0.13 / 0.2) / 2)
    assert error <= 1.0


def test_ripple_on_the_input_averages_out():
    time, dout, vin, vint, ones = modulate(0.01, 64, ripple=0.05)
    assert count(time, dout, vin, vint, 0, PERIOD, 64, 0.2, 0.5, 0.6)[2] < 1e-6


def test_a_full_scale_off_by_two_is_seen():
    time, dout, vin, vint, ones = modulate(0.1, 256)
    assert count(time, dout, vin, vint, 0, PERIOD, 256, 0.1, 0.5, 0.6)[2] > 20
    assert count(time, dout, vin, vint, 0, PERIOD, 256, 0.4, 0.5, 0.6)[2] > 20


def test_an_inverted_output_is_seen():
    time, dout, vin, vint, ones = modulate(0.1, 256)
    assert count(time, 1.2 - dout, vin, vint, 0, PERIOD, 256, 0.2, 0.5, 0.6)[2] > 50


def test_the_sign_of_the_correction_matters():
    time, dout, vin, vint, ones = modulate(0.02, 32, state=0.6)
    assert count(time, dout, vin, vint, 0, PERIOD, 32, 0.2, 0.5, 0.6)[2] < 1e-6
    assert count(time, dout, vin, vint, 0, PERIOD, 32, 0.2, -0.5, 0.6)[2] > 5


def test_script_reads_a_run(tmp_path):
    time, dout, vin, vint, ones = modulate(-0.05, 256)
    write_run(tmp_path, [time, dout, vin, vint], settings())
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert f"count_ones = {ones}" in done.stdout
    error = float(done.stdout.split("count_error = ")[1].split()[0])
    assert error < 1e-3


def test_longest_run_of_known_patterns():
    time, dout, vin, vint, ones = modulate(0.0, 64)
    assert longest_run(time, dout, 0, PERIOD, 64, 0.6) <= 2
    bits = np.array([1, 1, 1, 0, 1, 0, 0, 0, 0, 0, 1, 1])
    time = np.linspace(0, 12 * PERIOD, 12 * 40 + 1)
    dout = 1.2 * bits[np.minimum((time / PERIOD).astype(int), 11)]
    assert longest_run(time, dout, 0, PERIOD, 12, 0.6) == 5
    assert longest_run(time, 1.2 - dout, 0, PERIOD, 12, 0.6) == 5
    assert longest_run(time, dout, 0, PERIOD, 4, 0.6) == 3


def test_script_prints_the_longest_run(tmp_path):
    time, dout, vin, vint, ones = modulate(0.0, 64)
    write_run(tmp_path, [time, dout, vin, vint], settings(64))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert int(done.stdout.split("dout_longest_run = ")[1]) <= 2


def test_script_fails_without_its_file(tmp_path):
    (tmp_path / "run.log").write_text("count_from = 0\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "count_error" not in done.stdout


def test_script_fails_on_a_missing_setting(tmp_path):
    time, dout, vin, vint, ones = modulate(0.0, 16)
    values = settings(16)
    del values["count_gain"]
    write_run(tmp_path, [time, dout, vin, vint], values)
    assert run_script(tmp_path).returncode != 0


def test_script_fails_on_garbled_data(tmp_path):
    time, dout, vin, vint, ones = modulate(0.0, 16)
    write_run(tmp_path, [time, dout, vin, vint], settings(16))
    text = (tmp_path / "count.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "count.dat").write_text("\n".join(text))
    assert run_script(tmp_path).returncode != 0


def test_script_fails_on_missing_columns(tmp_path):
    time, dout, vin, vint, ones = modulate(0.0, 16)
    write_run(tmp_path, [time, dout, vin], settings(16))
    assert run_script(tmp_path).returncode != 0


def test_window_outside_the_run_fails():
    time, dout, vin, vint, ones = modulate(0.0, 16)
    with pytest.raises(MeasureError):
        count(time, dout, vin, vint, 0, PERIOD, 17, 0.2, 0.5, 0.6)
    with pytest.raises(MeasureError):
        count(time, dout, vin, vint, -PERIOD, PERIOD, 4, 0.2, 0.5, 0.6)
