import json
import os
import re
import sys

import pytest

from calibration import CALIBRATION_LEVELS, CHECK_LEVELS, counts_per_volt, error_db, quantisation_error_db
from production import MID_SCALE, ProductionError, main, nearer, run, summary, trim, write_atomic
from synthetic import FaultyPart, ModulatorPart, ScriptedPart

STEP = 0.5e-3
STEP_COUNTS = STEP * counts_per_volt(1.0)


def placed(code, fraction, direction, dnl=0.3, **settings):
    """A modulator part whose tone-off input crosses zero a fraction of the way from code to code + 1,
    with that step widened by dnl LSB."""
    width = (1 + dnl) * STEP
    offset = -direction * (fraction * width + STEP * (code - 15.5))
    return ModulatorPart(offset=offset, step=STEP, dnl={code + 1: dnl}, direction=direction, **settings)


def linear(slope, zero, bias=0):
    """Exact tone-off counts, 2048 + slope * (code - zero) + bias."""
    return ScriptedPart(lambda select, level, code, index: round(MID_SCALE + slope * (code - zero) + bias))


# binary search and the sixth reading


@pytest.mark.parametrize(
    "slope, zero, bias, search, kept",
    [
        # last trial kept, search code nearer
        (10, 19, -1, [16, 24, 20, 18, 19], 19),
        # last trial kept, neighbour nearer
        (10, 20, 1, [16, 24, 20, 18, 19], 20),
        # last trial cleared, neighbour nearer
        (10, 17, 6, [16, 24, 20, 18, 17], 16),
        # last trial cleared, search code nearer
        (10, 17, 3, [16, 24, 20, 18, 17], 17),
        # falling trim
        (-10, 19, 1, [16, 24, 20, 18, 19], 19),
    ],
)
def test_search_reads_the_codes_of_a_binary_search(slope, zero, bias, search, kept):
    part = linear(slope, zero, bias)
    code, readings, neighbours = trim(part, 1 if slope > 0 else -1)
    assert [pair[0] for pair in readings] == search
    assert [call[2] for call in part.calls[:5]] == search
    assert all(call[:2] == ("test", 0.0) and call[3] == 1 for call in part.calls)
    assert len(part.calls) == 6
    assert code == kept


def test_search_with_falling_trim_steps_the_right_way():
    part = linear(-10, 19, 1)
    code, readings, neighbours = trim(part, -1)
    assert [pair[0] for pair in readings] == [16, 24, 20, 18, 19]
    assert code == 19
    assert [pair["code"] for pair in neighbours] == [19, 20]


def test_the_nearer_code_is_kept_in_either_order():
    assert nearer((12, 2045), (13, 2050)) == (13, 2050)
    assert nearer((13, 2050), (12, 2045)) == (13, 2050)
    assert nearer((12, 2047), (13, 2053)) == (12, 2047)
    assert nearer((13, 2053), (12, 2047)) == (12, 2047)
    assert nearer((12, 2046), (13, 2050)) == (12, 2046)


def test_residuals_are_in_the_pair_own_step():
    code, readings, neighbours = trim(linear(8, 19, -2), 1)
    assert code == 19
    assert neighbours == [
        {"code": 19, "reading": 2046, "residual_counts": -2, "residual_lsb": -0.25},
        {"code": 20, "reading": 2054, "residual_counts": 6, "residual_lsb": 0.75},
    ]


# DR-6: zero 0.1 and 0.9 of a step past a code, below, at and above mid-scale, with DNL +0.3 LSB on that step


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("fraction", [0.1, 0.9])
@pytest.mark.parametrize("code", [9, 15, 19])
def test_trim_keeps_the_nearer_code_with_dnl(code, fraction, direction):
    part = placed(code, fraction, direction)
    kept, readings, neighbours = trim(part, direction)
    assert kept == code + (fraction > 0.5)
    assert kept in [pair["code"] for pair in neighbours]
    residual = next(pair for pair in neighbours if pair["code"] == kept)
    # within half a step plus the DNL, and one count of quantisation
    assert abs(residual["residual_counts"]) <= (0.5 + 0.3) * STEP_COUNTS + 1
    assert abs(part.input("test", 0.0, kept)) <= 0.1 * 1.3 * STEP + 1e-12
    below, above = neighbours
    assert above["residual_lsb"] - below["residual_lsb"] == pytest.approx(direction)


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("offset, rail", [(9e-3, 0), (-9e-3, 31)])
def test_an_offset_of_9_mv_fails_the_part(offset, rail, direction):
    part = ModulatorPart(offset=offset, direction=direction)
    with pytest.raises(ProductionError, match=f"ended at code {rail if direction > 0 else 31 - rail} "):
        run(part, CHECK_LEVELS, direction)
    assert len(part.calls) == 5


@pytest.mark.parametrize("offset, kept", [(7.1e-3, 1), (-7.1e-3, 30)])
def test_an_offset_just_inside_the_range_is_trimmed(offset, kept):
    assert trim(ModulatorPart(offset=offset), 1)[0] == kept


def test_a_wrong_trim_direction_ends_at_a_rail():
    with pytest.raises(ProductionError, match="trim direction"):
        trim(ModulatorPart(offset=0.3e-3, direction=-1), 1)
    with pytest.raises(ValueError):
        trim(ModulatorPart(), 0)


def test_a_reversed_or_flat_trim_step_fails():
    # The sixth reading repeats a code that the search has read, so a noisy part can reverse the pair.
    for answer in (2040, 2047):
        with pytest.raises(ProductionError, match=f"codes 19 and 20 read 2047 and {answer}: the trim step is flat or reversed"):
            trim(FaultyPart(linear(10, 19, -1), 5, lambda counts: [answer]), 1)


# calibration through the modulator


def test_calibration_of_a_modulator_part():
    part = placed(12, 0.9, 1, dnl=0.0)
    record = run(part, CHECK_LEVELS)
    slope = counts_per_volt(1.0)
    assert record.trim_code == 13
    assert record.conversion_gain == pytest.approx(0.3, rel=2e-3)
    assert record.gain == pytest.approx(0.3 * slope, rel=2e-3)
    assert record.offset == pytest.approx(MID_SCALE + slope * part.input("test", 0.0, 13), abs=0.5)
    for estimate, level in zip(record.estimates, CHECK_LEVELS):
        assert abs(error_db(estimate, level)) <= quantisation_error_db(level, 0.3, 1, 1)[0]


def test_the_tap_tones_are_read_through_the_tap():
    # The tap arm loses 0.5 dB against the test arm, which calibration cannot see.
    part = ModulatorPart(offset=-0.2e-3, tap_gain=0.3 * 10 ** (-0.5 / 20))
    record = run(part, CHECK_LEVELS)
    for estimate, level in zip(record.estimates, CHECK_LEVELS):
        assert error_db(estimate, level) == pytest.approx(-0.5, abs=quantisation_error_db(level, 0.3, 1, 1)[0])


# DR-15: calibration points are the means of their windows


def exact_counts(select, level, code, index):
    """Tone off, 2048 + 10 * (code - 16); tones at 3000 counts per volt over 2048. The two calibration
    tones alternate by one count in opposite phase, so only their means are exact."""
    if level == 0.0:
        return MID_SCALE + 10 * (code - 16)
    if select == "tap":
        return MID_SCALE + round(3000 * {"tone A": 0.05, "tone B": 0.12, "tone C": 0.25}[level])
    swing = 1 if (index % 2 == 0) == (level == CALIBRATION_LEVELS[0]) else -1
    return MID_SCALE + round(3000 * level) + swing


def test_calibration_points_are_window_means():
    part = ScriptedPart(exact_counts)
    record = run(part, ["tone A", "tone B", "tone C"])
    assert record.trim_code == 16
    assert record.low_windows == [2349, 2347] * 4
    assert record.high_windows == [2605, 2607] * 4
    assert (record.low, record.high) == (2348, 2606)
    assert record.gain == pytest.approx(3000, rel=1e-12)
    assert record.offset == pytest.approx(2048, abs=1e-9)
    assert record.estimates == pytest.approx([0.05, 0.12, 0.25], rel=1e-12)
    assert record.tap_readings == [2198, 2408, 2798]


def test_the_sequence_of_reads():
    part = ScriptedPart(exact_counts)
    run(part, ["tone A", "tone B", "tone C"])
    assert [call[:2] for call in part.calls[:6]] == [("test", 0.0)] * 6
    assert part.calls[6:] == [
        ("test", 0.1, 16, 8),
        ("test", 0.186, 16, 8),
        ("tap", "tone A", 16, 1),
        ("tap", "tone B", 16, 1),
        ("tap", "tone C", 16, 1),
    ]


def test_swapped_calibration_tones_fail():
    swapped = lambda select, level, code, index: exact_counts(select, {0.1: 0.186, 0.186: 0.1}.get(level, level), code, index)
    with pytest.raises(ProductionError, match="calibration"):
        run(ScriptedPart(swapped), ["tone A", "tone B", "tone C"])


# missing and garbled readings


@pytest.mark.parametrize(
    "call, answer, message",
    [
        (0, lambda counts: None, "no reading"),
        (2, lambda counts: "2048", "garbled reading '2048'"),
        (5, lambda counts: [], "short reading, 0 of 1"),
        (6, lambda counts: counts[:7], "short reading, 7 of 8"),
        (7, lambda counts: counts + [2606], "9 windows where 8"),
        (3, lambda counts: [2048.0], "window 0 reads 2048.0, which is not a whole count"),
        (4, lambda counts: ["2048"], "not a whole count"),
        (6, lambda counts: counts[:3] + [float("nan")] + counts[4:], "window 3 reads nan"),
        (8, lambda counts: [True], "not a whole count"),
        (9, lambda counts: [4097], "window 0 reads 4097, outside 0..4096"),
        (10, lambda counts: [-1], "outside 0..4096"),
    ],
)
def test_a_bad_reading_stops_the_procedure(call, answer, message):
    part = FaultyPart(ScriptedPart(exact_counts), call, answer)
    with pytest.raises(ProductionError, match=re.escape(message)):
        run(part, ["tone A", "tone B", "tone C"])
    assert part.calls == call + 1


def test_edge_counts_are_accepted():
    part = FaultyPart(ScriptedPart(exact_counts), 8, lambda counts: [0])
    assert run(part, ["tone A", "tone B", "tone C"]).tap_readings == [0, 2408, 2798]
    part = FaultyPart(ScriptedPart(exact_counts), 10, lambda counts: [4096])
    assert run(part, ["tone A", "tone B", "tone C"]).tap_readings == [2198, 2408, 4096]


# command line


def build(corner, sample):
    offsets = {0: 1.3e-3, 1: -2.2e-3, 2: 9e-3}
    return ModulatorPart(offset=offsets[sample], gain={"tt": 0.3, "slow": 0.45}[corner])


def test_a_run_writes_each_part_and_the_summary(tmp_path, capsys):
    assert main(["--corners", "tt", "slow", "--samples", "0", "1", "--out", str(tmp_path)], build=build) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["slow_0.json", "slow_1.json", "summary.txt", "tt_0.json", "tt_1.json"]
    result = json.loads((tmp_path / "tt_0.json").read_text())
    assert (result["corner"], result["sample"], result["record"]["trim_code"]) == ("tt", 0, 13)
    assert json.loads((tmp_path / "tt_1.json").read_text())["record"]["trim_code"] == 20
    assert result["record"]["conversion_gain"] == pytest.approx(0.3, rel=2e-3)
    assert json.loads((tmp_path / "slow_0.json").read_text())["record"]["conversion_gain"] == pytest.approx(0.45, rel=2e-3)
    assert result["check"]["levels"] == list(CHECK_LEVELS)
    assert result["check"]["worst_db"] < 0.08
    lines = (tmp_path / "summary.txt").read_text().splitlines()
    assert lines[0].split() == ["corner", "sample", "code", "residual", "gconv", "50", "mV", "120", "mV", "250", "mV", "worst", "dB"]
    assert [line.split()[:3] for line in lines[1:]] == [["tt", "0", "13"], ["tt", "1", "20"], ["slow", "0", "13"], ["slow", "1", "20"]]
    assert capsys.readouterr().out == (tmp_path / "summary.txt").read_text()


def test_a_failed_part_leaves_no_result(tmp_path, capsys):
    (tmp_path / "tt_2.json").write_text("{}\n")
    assert main(["--samples", "0", "2", "--out", str(tmp_path)], build=build) == 1
    assert sorted(path.name for path in tmp_path.iterdir()) == ["summary.txt", "tt_0.json"]
    assert "tt_2" in capsys.readouterr().err
    assert "failed: trim search ended at code 0" in (tmp_path / "summary.txt").read_text()


def test_a_garbled_reading_leaves_no_result(tmp_path):
    garbled = lambda corner, sample: FaultyPart(build(corner, sample), 7, lambda counts: counts[:5])
    assert main(["--out", str(tmp_path)], build=garbled) == 1
    assert not (tmp_path / "tt_0.json").exists()
    assert "short reading, 5 of 8" in (tmp_path / "summary.txt").read_text()


def test_a_missing_part_model_fails_clearly(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "part", None)
    assert main(["--out", str(tmp_path / "out")]) == 2
    assert "model/part.py is missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_an_interrupted_write_leaves_nothing(tmp_path, monkeypatch):
    def refuse(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(os, "replace", refuse)
    with pytest.raises(OSError):
        write_atomic(tmp_path / "tt_0.json", "{}\n")
    assert list(tmp_path.iterdir()) == []


def test_summary_rows():
    record = {"trim_code": 13, "neighbours": [{"code": 12, "residual_lsb": -0.9}, {"code": 13, "residual_lsb": 0.1}], "conversion_gain": 0.3, "estimates": [0.0501, 0.12, 0.2497]}
    table = summary([("tt", 0, {"record": record, "check": {"worst_db": 0.0174}}), ("fast", 3, "trim search ended at code 31")], CHECK_LEVELS)
    lines = table.splitlines()
    assert lines[1].split() == ["tt", "0", "13", "0.100", "0.3000", "50.10", "120.00", "249.70", "0.017"]
    assert lines[2].split()[:4] == ["fast", "3", "failed:", "trim"]


def test_parts_without_recorded_parameters_fail_each(tmp_path, capsys):
    assert main(["--corners", "tt", "--samples", "0", "--parameters", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    assert "run the model bench at tt first" in (tmp_path / "out" / "summary.txt").read_text()
    assert not (tmp_path / "out" / "tt_0.json").exists()
