import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
from plots import DataError, limiter_rows, plot_limiter, plot_model, read_data, write_limiter_data, write_model_data  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "limiter_sweep_run.log"


def test_rows_by_level():
    rows = limiter_rows(CASE, "tt")
    assert [row["tone_mv"] for row in rows] == [5, 50]
    assert rows[1]["o3_v"] == pytest.approx(0.358)
    assert rows[0]["phase_deg"] == pytest.approx(-52.5)
    assert rows[0]["rfin_v"] == pytest.approx(0.00452)


def test_level_without_its_phase_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("rfin_v_5 = 0.0045\no3_v_5 = 0.12\n")
    with pytest.raises(DataError, match="phase"):
        limiter_rows(log, "tt")


def test_log_without_figures_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("doAnalyses: TRAN: Timestep too small\n")
    with pytest.raises(DataError):
        limiter_rows(log, "slow")


def test_data_round_trip_and_plot(tmp_path):
    data = tmp_path / "limiter.csv"
    write_limiter_data([(corner, CASE) for corner in ("tt", "slow", "fast")], data)
    rows = read_data(data)
    assert len(rows) == 6
    assert {row["corner"] for row in rows} == {"tt", "slow", "fast"}
    plot_limiter(data, tmp_path / "limiter.png")
    assert (tmp_path / "limiter.png").stat().st_size > 1000


def test_plot_without_a_corner_fails(tmp_path):
    data = tmp_path / "limiter.csv"
    write_limiter_data([("tt", CASE)], data)
    with pytest.raises(DataError, match="slow"):
        plot_limiter(data, tmp_path / "limiter.png")


def test_model_data_without_sweeps_fails(tmp_path):
    with pytest.raises(OSError):
        write_model_data(tmp_path / "none", tmp_path / "model.csv")
    assert not (tmp_path / "model.csv").exists()


def test_model_plot_without_a_corner_fails(tmp_path):
    data = tmp_path / "model.csv"
    data.write_text("corner,temp_c,tone_mv,output_mv,error_db\ntt,27,50,8.6,-0.3\nslow,-40,50,1.9,1.2\n")
    with pytest.raises(DataError, match="fast"):
        plot_model(data, tmp_path / "model.png")
