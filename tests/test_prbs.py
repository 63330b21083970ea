"""PRBS and PWL source tests"""

import numpy as np
import pytest

from ranzel.prbs import clock_bits, prbs7, pwl, pwl_text

# Worked by hand from a(n) = a(n-6) xor a(n-7), register all ones.
PRBS7_START = "0000001" "0000011" "0000101" "0001111" "0010001"

UI = 78.125e-12


def lfsr(count, taps, seed=0x7F):
    register = seed
    bits = []
    for _ in range(count):
        feedback = ((register >> taps[0]) ^ (register >> taps[1])) & 1
        register = ((register << 1) | feedback) & 0x7F
        bits.append(feedback)
    return np.array(bits, dtype=np.uint8)


def test_prbs7_start_matches_hand_sequence():
    bits = prbs7(len(PRBS7_START))
    assert bits.dtype == np.uint8
    assert "".join(map(str, bits)) == PRBS7_START


def test_wrong_polynomial_differs_from_hand_sequence():
    wrong = lfsr(len(PRBS7_START), taps=(6, 4))
    assert "".join(map(str, wrong)) != PRBS7_START


def test_prbs7_period_is_127():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64

    # check no shorter period
    for shift in range(1, 127):
        assert not np.array_equal(bits[shift:shift + 127], bits[:127])


def test_prbs7_seed_zero_raises():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs7(10, seed=0x80)
    with pytest.raises(ValueError):
        prbs7(-1)


def test_clock_bits():
    assert clock_bits(6).tolist() == [1, 0, 1, 0, 1, 0]
    assert clock_bits(0).size == 0


def test_pwl_edges_centred_on_boundaries():
    edge = 20e-12
    points = pwl([0, 1, 1, 0], UI, edge, -0.2, 0.2, start=1e-9)
    expected = [
        (1e-9, -0.2),
        (1e-9 + UI - edge / 2, -0.2),
        (1e-9 + UI + edge / 2, 0.2),
        (1e-9 + 3 * UI - edge / 2, 0.2),
        (1e-9 + 3 * UI + edge / 2, -0.2),
        (1e-9 + 4 * UI, -0.2),
    ]
    assert len(points) == len(expected)
    for (time, value), (want_time, want_value) in zip(points, expected):
        assert time == pytest.approx(want_time, abs=1e-18)
        assert value == want_value


def test_pwl_full_ui_edge_has_no_flat_top():
    points = pwl([0, 1, 0], UI, UI, 0.0, 0.7)
    times = [time for time, _ in points]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    assert [value for _, value in points] == [0.0, 0.0, 0.7, 0.0, 0.0]
    assert times[2] == pytest.approx(1.5 * UI, abs=1e-18)


def test_pwl_text_is_short():
    text = pwl_text(pwl([0, 1], 1e-10, 2e-11, 0.0, 0.7))
    assert text == "pwl(0 0 9e-11 0 1.1e-10 0.7 2e-10 0.7)"


@pytest.mark.parametrize("bits, ui, edge", [
    ([], UI, 1e-11),
    ([0, 2], UI, 1e-11),
    ([0, 1], 0.0, 0.0),
    ([0, 1], UI, 2 * UI),
    ([0, 1], UI, float("nan")),
])
def test_pwl_rejects_bad_input(bits, ui, edge):
    with pytest.raises(ValueError):
        pwl(bits, ui, edge, 0.0, 0.7)


def test_pwl_text_rejects_bad_points():
    with pytest.raises(ValueError):
        pwl_text([])
    with pytest.raises(ValueError):
        pwl_text([(1e-9, 0.0), (0.5e-9, 0.7)])
    with pytest.raises(ValueError):
        pwl_text([(0.0, float("nan"))])
