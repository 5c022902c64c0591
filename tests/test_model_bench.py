import math

import pytest

from calibration import amplitude, worst_error_db
from model import calibrate, filtered_error, integrating_ratio, limiter_names, log_values, parameters, settled_value
from model_decks import core_deck, header_at, limiter_deck, trim_deck
from part import Part
from test_model import COUNTS_PER_VOLT, ideal_parameters
from waves import MeasureError

NETLIST = """* cells
.subckt sc_integrator INP INN VREFP VREFN P1 P1E P2E P2P P2N SUMP SUMN OUTP OUTN VSS
XCSP RP LP cap_cmim w=13u l=13u m=1
XCIP OUTP SUMP cap_cmim w=18.3u l=18.3u m=1
.ends
"""


# run logs

def test_log_values_reads_the_last_of_each_name(tmp_path):
    (tmp_path / "run.log").write_text("gain = 1\nnoise here\ngain = 2.5\nphase = -45.2\n")
    assert log_values(tmp_path, "run", ("gain", "phase")) == {"gain": 2.5, "phase": -45.2}


def test_log_values_fails_on_a_missing_log_name_or_number(tmp_path):
    with pytest.raises(MeasureError):
        log_values(tmp_path, "absent", ("gain",))
    (tmp_path / "run.log").write_text("gain = 1\n")
    with pytest.raises(MeasureError):
        log_values(tmp_path, "run", ("gain", "phase"))
    # a failed echo of an unset vector leaves the name with nothing after it
    (tmp_path / "run.log").write_text("gain = 1\nphase = \n")
    with pytest.raises(MeasureError):
        log_values(tmp_path, "run", ("gain", "phase"))
    (tmp_path / "run.log").write_text("gain = 1\nphase = nan(ind)x\n")
    with pytest.raises(MeasureError):
        log_values(tmp_path, "run", ("gain", "phase"))


def test_integrating_ratio_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert integrating_ratio(netlist) == pytest.approx(169 / 18.3**2)
    netlist.write_text(NETLIST.replace("XCIP", "XCIQ"))
    with pytest.raises(MeasureError):
        integrating_ratio(netlist)


def test_limiter_names_cover_every_level():
    names = limiter_names()
    assert "lo_phase_50" in names and "lo_phase_100" in names and "lo_phase_250" in names
    assert len(names) == len(set(names)) == 24


# decks

def test_header_at_another_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    assert ".temp -40" in header_at(header, -40, tmp_path).read_text()
    header.write_text("* tt\n.param vdd=1.2\n")
    with pytest.raises(MeasureError):
        header_at(header, -40, tmp_path)


def test_decks_name_their_levels_and_codes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    limiter = limiter_deck("header.spice", netlist, 27)
    assert "alterparam amp=0.05" in limiter and "alterparam amp=0.25" in limiter and "lo_phase_100" in limiter
    trim = trim_deck("header.spice", netlist, 27, 1.2)
    # code 21 is binary 10101
    block = trim[trim.index("trim_output_20"):trim.index("trim_output_21")]
    assert [line.split()[-1] for line in block.splitlines() if line.startswith("alter")] == ["1.2", "0", "1.2", "0", "1.2"]
    assert "tran 4e-11 6e-07" in core_deck("header.spice", netlist, 0.1)
    with pytest.raises(MeasureError):
        core_deck("header.spice", tmp_path / "absent.spice", 0.1)


# settling fit

def test_settled_value_of_an_exponential():
    tau = 0.11
    means = [1.7 - 0.9 * math.exp(-start / tau) for start in (0.3, 0.4, 0.5)]
    assert settled_value(*means) == pytest.approx(1.7, rel=1e-9)
    assert settled_value(1.0, 1.0, 1.0) == 1.0


def test_settled_value_refuses_a_ringing_or_growing_run():
    with pytest.raises(MeasureError):
        settled_value(1.0, 1.2, 1.0)
    with pytest.raises(MeasureError):
        settled_value(1.0, 1.1, 1.3)


# calibration through the part model

def test_calibration_points_are_means_of_their_windows():
    part = Part(ideal_parameters(), offset=0.4e-3)
    gain, offset, taps = calibrate(part, 16)
    # 0.3 V/V at 10240 counts a volt; a sum of 8 windows would give 8 times this slope
    assert gain == pytest.approx(0.3 * COUNTS_PER_VOLT, rel=0.01)
    assert amplitude(taps[1], gain, offset) == pytest.approx(0.120, abs=0.4e-3)
    errors, worst = worst_error_db(taps, (0.05, 0.12, 0.25), gain, offset)
    assert worst < 0.1


def test_filtered_error_of_an_ideal_part_is_zero():
    _, worst = filtered_error(Part(ideal_parameters(), offset=0.0), 16)
    assert worst == pytest.approx(0, abs=1e-9)


def test_am_pm_shows_in_the_filtered_error():
    # phase 0 at 50 mV and 20 deg at 250 mV: 250 mV reads low by about 20 log10(cos 20 deg) against a
    # line through the calibration points
    part = Part(ideal_parameters(phases=(0.0, 5.0, 20.0)), offset=0.0)
    errors, worst = filtered_error(part, 16)
    assert errors[2] < -0.2 and worst < 0.6


# block parameters from a whole set of logs

def write_logs(folder, temp="27"):
    (folder / f"rf_{temp}.log").write_text("core_offset_v = 1e-6\nswitch_gain = 0.72\nladder_gain = 0.53\nladder_phase_deg = -69.6\n")
    lines = []
    for level, rfin, phase in ((50, 0.036, -45.0), (100, 0.072, -45.2), (250, 0.18, -46.4)):
        lines += [f"rfin_amplitude_{level} = {rfin}", f"rf_amplitude_{level} = {rfin * 0.54}", f"o3_amplitude_{level} = 0.36",
                  f"lo_phase_{level} = {phase}", f"lon_duty_{level} = 0.5", f"lop_duty_{level} = 0.5",
                  f"driver_drive_{level} = 0.14", f"driver_offset_{level} = 0.001"]
    (folder / f"limiter_{temp}.log").write_text("\n".join(lines) + "\n")
    (folder / f"trim_{temp}.log").write_text("".join(f"trim_output_{code} = {0.63e-3 * (code - 16)}\n" for code in range(32)))
    (folder / f"ota_{temp}.log").write_text("ota_dc_gain_db = 62.7\n")


def test_parameters_from_the_block_logs(tmp_path):
    write_logs(tmp_path)
    block, rf, limiter = parameters(tmp_path, 27.0, 0.5, 1e-6)
    assert block.lo_phases_deg == (-45.0, -45.2, -46.4)
    assert block.trim_outputs[16] == 0 and block.trim_outputs[31] == pytest.approx(15 * 0.63e-3)
    assert block.leak() == pytest.approx(0.5 / 10 ** (62.7 / 20))
    # (2/pi) 0.72 x 0.54 cos(45.2 deg) at 100 mV
    assert Part(block, offset=0).conversion_gain(0.1) == pytest.approx(2 / math.pi * 0.72 * 0.54 * math.cos(math.radians(45.2)), rel=1e-3)


def test_parameters_fail_on_a_missing_block_value(tmp_path):
    write_logs(tmp_path)
    text = (tmp_path / "limiter_27.log").read_text().replace("lo_phase_100 = -45.2\n", "")
    (tmp_path / "limiter_27.log").write_text(text)
    with pytest.raises(MeasureError):
        parameters(tmp_path, 27.0, 0.5, 0.0)
    write_logs(tmp_path)
    (tmp_path / "ota_27.log").unlink()
    with pytest.raises(MeasureError):
        parameters(tmp_path, 27.0, 0.5, 0.0)
