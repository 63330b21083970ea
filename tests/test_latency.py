"""Latency measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ranzel import latency, prbs  # noqa: E402
from ranzel.latency import Start  # noqa: E402

UI = 78.125e-12


def report(message):
    print(message, file=sys.stderr, flush=True)


def rtl_like():
    """Word starts as word_deser gives them: a falling-edge group then a rising-edge group."""
    return {slip: Start(rising=slip >= 8, position=slip % 8, edges=5 if slip < 8 else 4) for slip in range(16)}


# The RTL's own word starts

def test_word_deser_starts(tmp_path):
    # A change of word_deser's register stages or slip order shows here first
    starts = latency.logic_starts(tmp_path)
    report(f"word_deser: slip 0 {starts[0]}, slip 15 {starts[15]}")
    assert starts == rtl_like()
    worst = max(8 * start.edges - start.position for start in starts.values())
    assert worst == 40


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(latency.LatencyError):
        latency.logic_starts(tmp_path, rtl=tmp_path / "word_deser.sv")


def test_parse_starts_rejects_missing_and_disagreeing_slips():
    lines = [f"slip {s} mark {16 + s} group {(16 + s) // 8} loaded 5" for s in range(16)]
    assert latency.parse_starts("\n".join(lines))[3] == Start(False, 3, 3)
    with pytest.raises(latency.LatencyError):
        latency.parse_starts("\n".join(lines[:-1]))
    with pytest.raises(latency.LatencyError):
        latency.parse_starts("\n".join(lines + ["slip 3 mark 35 group 4 loaded 8"]))
    with pytest.raises(latency.LatencyError):
        latency.parse_starts("\n".join(lines + ["slip 3 mark 19 group 2 loaded 2"]))
    with pytest.raises(latency.LatencyError):
        latency.parse_starts("")


# Bit origin at the pads

def pad_wave(bits, origin, edge=20e-12):
    points = prbs.pwl(bits, UI, edge, -0.05, 0.05, origin)
    time = np.arange(0, origin + (len(bits) + 1) * UI, 0.25e-12)
    times, values = zip(*points)
    return time, np.interp(time, times, values)


@pytest.mark.parametrize("coarse_error", [-20e-12, 0.0, 20e-12])
def test_pad_origin_known_answer(coarse_error):
    bits = prbs.prbs7(60)
    time, wave = pad_wave(bits, 0.5e-9 + 123.4e-12)
    origin = latency.pad_origin(time, wave, bits, UI, 0.5e-9 + 123.4e-12 + coarse_error)
    assert origin == pytest.approx(0.5e-9 + 123.4e-12, abs=0.2e-12)


def test_pad_origin_needs_crossings():
    time = np.linspace(0, 2e-9, 1000)
    with pytest.raises(latency.LatencyError):
        latency.pad_origin(time, np.full_like(time, 0.05), prbs.prbs7(20), UI, 0.1e-9)


# Worst latency over the slips

def lane_like(transistor=2.0e-9, late=3e-12, groups=20, origin=0.3e-9):
    """rdclk edges, falling first, each taking a group whose first bit left the pads transistor
    earlier; the rising edges come late later, as with an uneven rdclk duty cycle."""
    rising = np.arange(groups) % 2 == 1
    edges = origin + 8 * np.arange(groups) * UI + transistor + np.where(rising, late, 0.0)
    return edges, rising, {j: 8 * j for j in range(groups)}, origin


def test_word_latency_known_answer():
    edges, rising, first_bits, origin = lane_like()
    found = latency.word_latency(edges, rising, first_bits, origin, UI, rtl_like())
    report(f"worst {found.worst * 1e9:.4f} ns at slip {found.slip}, take {found.to_take * 1e9:.4f} ns")
    # slip 0: a falling-edge group's first bit, loaded five edges later (the last a rising one)
    assert found.slip == 0
    assert found.worst == pytest.approx(2.0e-9 + 40 * UI + 3e-12, abs=1e-15)
    assert found.per_slip[15] == pytest.approx(2.0e-9 + 3e-12 + 32 * UI - 7 * UI, abs=1e-15)
    assert found.to_take == pytest.approx(2.0e-9 + 1.5e-12, abs=1e-15)


def test_word_latency_swapped_edges_differ():
    edges, rising, first_bits, origin = lane_like()
    right = latency.word_latency(edges, rising, first_bits, origin, UI, rtl_like())
    swapped = latency.word_latency(edges, ~rising, first_bits, origin, UI, rtl_like())
    assert swapped.worst != pytest.approx(right.worst, abs=1e-13)


def test_word_latency_picks_the_worst_in_both_orders():
    edges, rising, first_bits, origin = lane_like()
    forward = rtl_like()
    backward = {slip: forward[15 - slip] for slip in range(16)}
    assert latency.word_latency(edges, rising, first_bits, origin, UI, forward).slip == 0
    assert latency.word_latency(edges, rising, first_bits, origin, UI, backward).slip == 15


def test_word_latency_output_change():
    edges, rising, first_bits, origin = lane_like()
    changes = edges - 0.3e-9
    found = latency.word_latency(edges, rising, first_bits, origin, UI, rtl_like(), changes)
    assert found.to_output == pytest.approx(found.to_take - 0.3e-9, abs=2e-12)


def test_word_latency_rejects_missing_input():
    edges, rising, first_bits, origin = lane_like()
    with pytest.raises(latency.LatencyError):
        latency.word_latency(edges, rising, {}, origin, UI, rtl_like())
    with pytest.raises(latency.LatencyError):
        latency.word_latency(edges[::-1], rising, first_bits, origin, UI, rtl_like())
    with pytest.raises(latency.LatencyError):
        latency.word_latency(edges, rising, first_bits, origin, UI, {0: Start(False, 0, 5)})
    with pytest.raises(latency.LatencyError):
        latency.word_latency(edges, rising, first_bits, origin + 5e-9, UI, rtl_like())
    with pytest.raises(latency.LatencyError):
        latency.word_latency(edges[:2], rising[:2], {0: 0, 1: 8}, origin, UI, rtl_like())
