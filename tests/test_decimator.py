import os
import subprocess
import sys
from pathlib import Path

import pytest

from decimator import SEGMENTS, TAIL, BenchError, figures, stimulus
from modulator import CYCLES, ideal_count

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "decimator.py"
RTL = ROOT / "rtl" / "decimator.sv"


def run_bench(folder, rtl=RTL):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(SCRIPT), str(rtl)], env=environment, capture_output=True, text=True)


def mutant(folder, old, new):
    source = RTL.read_text()
    assert old in source
    path = folder / "decimator.sv"
    path.write_text(source.replace(old, new))
    return path


# stimulus

def test_stimulus_has_every_window_and_its_count():
    bits, counts = stimulus()
    windows = sum(count for _, count in SEGMENTS)
    assert len(bits) == (windows + 1) * CYCLES + TAIL[1]
    assert len(counts) == windows + 1
    for index in range(windows):
        assert counts[index] == sum(bits[index * CYCLES:(index + 1) * CYCLES])
    assert counts[-1] == sum(bits[-CYCLES:])


def test_stimulus_reaches_both_ends_of_the_range():
    _, counts = stimulus()
    assert 4096 in counts
    assert 0 in counts


def test_stimulus_counts_follow_the_inputs():
    _, counts = stimulus()
    index = 0
    for vin, windows in SEGMENTS:
        for _ in range(windows):
            assert counts[index] == pytest.approx(ideal_count(vin), abs=1.5)
            index += 1


# figures from the simulator's output

def test_figures_of_a_clean_run():
    assert figures((CASES / "decimator_sim_pass.log").read_text()) == {"failures": 0, "reset_unknowns": 0}


def test_figures_of_a_failing_run():
    assert figures((CASES / "decimator_sim_fail.log").read_text()) == {"failures": 45072, "reset_unknowns": 0}


def test_a_run_cut_short_gives_no_figures():
    with pytest.raises(BenchError):
        figures((CASES / "decimator_sim_cut.log").read_text())


@pytest.mark.parametrize("text", [
    "failures = 0\nbench complete\n",
    "failures = 0\nfailures = 0\nreset_unknowns = 0\nbench complete\n",
    "failures = x\nreset_unknowns = 0\nbench complete\n",
    "",
])
def test_garbled_output_gives_no_figures(text):
    with pytest.raises(BenchError):
        figures(text)


# the bench on the RTL and on broken copies

def test_bench_passes_on_the_rtl(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n") == ["failures = 0", "reset_unknowns = 0", ""]


def test_bench_catches_a_window_of_4095_cycles(tmp_path):
    rtl = mutant(tmp_path, "WINDOW = 4096", "WINDOW = 4095")
    result = run_bench(tmp_path, rtl)
    assert result.returncode == 0, result.stderr
    assert "failures = 0" not in result.stdout


def test_reset_test_catches_a_reading_without_reset(tmp_path):
    rtl = mutant(tmp_path, "            reading <= '0;\n", "")
    result = run_bench(tmp_path, rtl)
    assert result.returncode == 0, result.stderr
    assert "reset_unknowns = 0" not in result.stdout
    assert "reset_unknowns = " in result.stdout


def test_reset_test_catches_a_synchronous_reset(tmp_path):
    rtl = mutant(tmp_path, "always_ff @(posedge clk or negedge reset_n) begin\n        if (!reset_n) begin\n            reading",
                 "always_ff @(posedge clk) begin\n        if (!reset_n) begin\n            reading")
    result = run_bench(tmp_path, rtl)
    assert result.returncode == 0, result.stderr
    assert "failures = 0" not in result.stdout


def test_a_compile_error_gives_no_figures(tmp_path):
    rtl = mutant(tmp_path, "endmodule", "")
    result = run_bench(tmp_path, rtl)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_bench_needs_its_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
