import re

import pytest

from trim import CYCLES, PERIOD, chosen, deck, predicted_code, schedule
from waves import MeasureError


def test_prediction_from_the_mid_scale_step():
    assert predicted_code(-0.0005, 0.0) == (16, pytest.approx(0.0005))
    assert predicted_code(0.0025, 0.003)[0] == 10
    assert predicted_code(-0.0031, -0.0026)[0] == 21


def test_prediction_stops_at_the_rails():
    assert predicted_code(0.020, 0.0205)[0] == 0
    assert predicted_code(-0.020, -0.0195)[0] == 31


def test_a_falling_or_flat_step_fails():
    with pytest.raises(MeasureError):
        predicted_code(0.001, 0.0005)
    with pytest.raises(MeasureError):
        predicted_code(0.001, 0.001)


def test_the_nearest_code_is_chosen_in_either_order():
    assert chosen({9: 0.0004, 10: -0.0001, 11: -0.0006}) == 10
    assert chosen({11: -0.0006, 10: 0.0003, 9: 0.0002}) == 9
    assert chosen({9: 0.0002, 10: -0.0003}) == 9
    assert chosen({10: -0.0003, 9: 0.0002}) == 9


def test_windows_follow_the_code_changes():
    switches, windows, stop = schedule([4, 5, 6])
    assert len(switches) == len(windows) == 3
    for switch, window, following in zip(switches, windows, switches[1:] + [stop - 2 * PERIOD]):
        assert switch < window
        assert window + CYCLES * PERIOD == pytest.approx(following)


def test_deck_steps_the_code_bits(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt limiter IN LOP LON IB VDD VSS\n.ends\n")
    text = deck([15, 16], "middle", "h.spice", netlist, 1.2)
    bits = {int(bit): points for bit, points in re.findall(r"vbit(\d) t\d 0 pwl\(([^)]*)\)", text)}
    switch = schedule([15, 16])[0][1]
    # 15 = 01111 and 16 = 10000: every bit changes at the switch
    assert bits[0].startswith("0 1.2 ") and bits[0].endswith(" 0")
    assert bits[4].startswith("0 0 ") and bits[4].endswith(" 1.2")
    assert f"{switch:.6g} 1.2" in bits[3]
