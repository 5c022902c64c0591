import pytest

from modulator import bitstream, ideal_count, readings


@pytest.mark.parametrize("vin, count", [(0.0, 2048), (0.1, 3072), (-0.1, 1024), (0.16, 3686.4), (-0.16, 409.6)])
def test_count_follows_input(vin, count):
    counts, _ = readings(vin, 4)
    assert ideal_count(vin) == pytest.approx(count)
    assert all(abs(value - count) <= 1 for value in counts)


def test_sum_of_windows_holds_within_one_count():
    counts, _ = readings(0.0333, 8)
    assert abs(sum(counts) - 8 * ideal_count(0.0333)) <= 1


def test_offset_adds_to_input():
    counts, _ = readings(0.05, 1, offset=-0.02)
    assert counts[0] == pytest.approx(ideal_count(0.03), abs=1)


def test_leak_pulls_count_toward_mid_scale():
    plain, _ = readings(0.15, 1)
    leaky, _ = readings(0.15, 1, leak=0.05)
    assert 2048 < leaky[0] < plain[0] - 5


def test_zero_input_alternates():
    bits, _ = bitstream(0.0, 16)
    assert list(bits) == [0, 1] * 8


@pytest.mark.parametrize("arguments", [dict(cycles=0), dict(cycles=2.5), dict(fullscale=0), dict(leak=1.0), dict(leak=-0.1)])
def test_bad_settings_fail(arguments):
    settings = dict(vin=0.0, cycles=16) | arguments
    with pytest.raises(ValueError):
        bitstream(**settings)
