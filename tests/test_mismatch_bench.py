"""Deskew mismatch bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deskew_mismatch as mismatch  # noqa: E402
from ranzel import measure, spice  # noqa: E402

CELL = (ROOT / "spice" / "dly.sp").read_text()
VDD = 0.7
PS = 1e-12


def corner(tmp_path):
    return {"name": "tt", "vdd": VDD, "folder": tmp_path, "header": Path("header.inc"),
            "netlist": Path("netlist.sp")}


def source_table():
    points, data_start, data_stop = mismatch.stimulus(VDD)
    tstop = mismatch.stop_time(data_stop + mismatch.TAIL)
    time = np.arange(0, tstop + 1e-12, 0.25e-12)
    times, values = zip(*points)
    dinp = np.interp(time, times, values)
    return time, dinp, VDD - dinp


def delayed(time, wave, rise_delay, fall_delay, edge=10e-12):
    """A copy of wave whose rising and falling mid-crossings move by their own delays."""
    crossings, directions = measure.crossings(time, wave, VDD / 2)
    points = [(0.0, 0.0 if wave[0] < VDD / 2 else VDD)]
    for crossing, direction in zip(crossings, directions):
        centre = crossing + (rise_delay if direction > 0 else fall_delay)
        before, after = (0.0, VDD) if direction > 0 else (VDD, 0.0)
        points += [(centre - edge / 2, before), (centre + edge / 2, after)]
    times, values = zip(*points)
    return np.interp(time, times, values)


# Pulse widths

def test_widths_measure_each_pulse_from_the_first_clock_edge():
    print("pulse widths of the stimulus")
    time, dinp, _ = source_table()
    starts, levels, widths = mismatch.widths(time, dinp, VDD)

    # The first edge ramps up to LEAD, so the first pulse is half an edge longer than the rest.
    assert starts[0] == pytest.approx(mismatch.LEAD - mismatch.SOURCE_EDGE / 2, abs=0.1 * PS)
    assert levels[0] == 1
    half = 0.5 / mismatch.STROBE_HZ
    inner = widths[1:2 * mismatch.CLOCK_CYCLES - 1]
    assert inner == pytest.approx(np.full(inner.size, half), abs=0.01 * PS)
    assert list(levels[1:5]) == [-1, 1, -1, 1]


def test_widths_fail_on_a_nan():
    time, dinp, _ = source_table()
    dinp[5000] = np.nan
    with pytest.raises(ValueError):
        mismatch.widths(time, dinp, VDD)


# Pulse-width error of one seed

def run_seed(tmp_path, monkeypatch, table):
    monkeypatch.setattr(mismatch, "run_retrying", lambda *args, **kwargs: "")
    monkeypatch.setattr(mismatch.spice, "load_wrdata", lambda *args, **kwargs: table)
    return mismatch.run_seed(corner(tmp_path), CELL, 1)


def seed_table(stretch_p, stretch_n, delay=40e-12):
    """Outputs whose high pulses are stretch_p and stretch_n wider than at the input."""
    time, dinp, dinn = source_table()
    return {"time": time, "dinp": dinp, "dinn": dinn,
            "doutp": delayed(time, dinp, delay, delay + stretch_p),
            "doutn": delayed(time, dinn, delay, delay + stretch_n),
            "current": np.full_like(time, 1.5e-3)}


@pytest.mark.parametrize("stretch", [(1 * PS, -2 * PS), (-2 * PS, 1 * PS)])
def test_seed_keeps_the_sign_of_the_worse_side(tmp_path, monkeypatch, stretch):
    print(f"seed with high pulses stretched by {stretch[0] / PS:+.0f} and {stretch[1] / PS:+.0f} ps")
    clock, data, power, count = run_seed(tmp_path, monkeypatch, seed_table(*stretch))
    assert clock == pytest.approx(-2 * PS, abs=0.02 * PS)
    assert data == pytest.approx(2 * PS, abs=0.02 * PS)
    assert power == pytest.approx(1.5e-3 * VDD, rel=1e-3)
    assert count > 0


def test_seed_fails_on_a_lost_pulse(tmp_path, monkeypatch):
    table = seed_table(0.0, 0.0)
    time = table["time"]
    starts, levels, _ = mismatch.widths(time, table["doutp"], VDD)
    gap = (time > starts[4] - 5 * PS) & (time < starts[6] - 5 * PS)
    table["doutp"][gap] = 0.0
    with pytest.raises(spice.SimulationError):
        run_seed(tmp_path, monkeypatch, table)
