import pytest

from trim import chosen, deck, predicted_code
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


def test_deck_sets_the_code_bits():
    text = deck(19, "h.spice", "n.spice", 1.2)
    assert "vbit0 t0 0 1.2" in text and "vbit1 t1 0 1.2" in text and "vbit4 t4 0 1.2" in text
    assert "vbit2 t2 0 0" in text and "vbit3 t3 0 0" in text
