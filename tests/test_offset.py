"""Offset search tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import offset  # noqa: E402

FLIP = 0.0037
STEP = 0.00025


def sweep(centre, hysteresis=0.0):
    """Inputs that rise through the flip and fall back, and a comparator's decisions on them."""
    rising = np.arange(-0.02, 0.02, STEP) + STEP / 3
    falling = rising[::-1]
    inputs = np.concatenate([rising, falling[1:]])
    up = rising > centre + hysteresis / 2
    down = falling[1:] > centre - hysteresis / 2
    return inputs, np.concatenate([up, down]).astype(np.uint8)


def test_known_flip_is_found():
    print("flip at 3.7 mV on a rising sweep")
    inputs, decisions = sweep(FLIP)
    peak = int(np.argmax(inputs))
    assert offset.flip_point(inputs[:peak + 1], decisions[:peak + 1]) == pytest.approx(FLIP, abs=2e-4)


def test_offset_is_centre_of_hysteresis():
    print("offset 3.7 mV with 4 mV of hysteresis")
    found, width = offset.sweep_offset(*sweep(FLIP, hysteresis=0.004))
    assert found == pytest.approx(FLIP, abs=2e-4)
    assert width == pytest.approx(0.004, abs=4e-4)


def test_negative_offset_is_found():
    print("offset -8.1 mV")
    found, _ = offset.sweep_offset(*sweep(-0.0081, hysteresis=0.002))
    assert found == pytest.approx(-0.0081, abs=2e-4)


def test_swapped_sign_is_caught():
    print("decision inverted")
    inputs, decisions = sweep(FLIP)
    with pytest.raises(ValueError, match="swapped"):
        offset.sweep_offset(inputs, 1 - decisions)


@pytest.mark.parametrize("values", [[0.003, -0.009], [-0.009, 0.003]])
def test_worst_keeps_largest_magnitude(values):
    print(f"worst of {values}")
    assert offset.worst(values) == -0.009


@pytest.mark.parametrize("values", [[0.011, -0.002], [-0.002, 0.011]])
def test_worst_of_positive_value(values):
    print(f"worst of {values}")
    assert offset.worst(values) == 0.011


def test_chattering_decision_fails():
    print("decision that flips three times")
    inputs, decisions = sweep(FLIP)
    decisions[5] = 1
    decisions[6] = 0
    with pytest.raises(ValueError, match="flips"):
        offset.sweep_offset(inputs, decisions)


def test_garbled_inputs_fail():
    print("non-monotonic, NaN, short, uneven and non-binary sweeps")
    inputs, decisions = sweep(FLIP)
    shuffled = inputs.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    with pytest.raises(ValueError, match="monotonic"):
        offset.flip_point(shuffled[:100], decisions[:100])
    broken = inputs.copy()
    broken[20] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        offset.sweep_offset(broken, decisions)
    with pytest.raises(ValueError):
        offset.sweep_offset(inputs[:3], decisions[:3])
    with pytest.raises(ValueError):
        offset.flip_point(inputs[:50], decisions[:40])
    levels = decisions.astype(float)
    levels[30] = 0.5
    with pytest.raises(ValueError, match="0 or 1"):
        offset.sweep_offset(inputs, levels)


def test_missing_flip_fails():
    print("flip beyond the sweep")
    inputs, _ = sweep(FLIP)
    with pytest.raises(ValueError, match="no flip"):
        offset.sweep_offset(inputs, np.zeros(inputs.size, dtype=np.uint8))


def test_worst_rejects_empty_and_nan():
    print("worst of nothing and of NaN")
    with pytest.raises(ValueError):
        offset.worst([])
    with pytest.raises(ValueError):
        offset.worst([0.001, np.nan])
