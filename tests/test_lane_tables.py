"""Tests of the lane's model tables"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane_parts  # noqa: E402
from model import tables  # noqa: E402
from model.figures import UI, CornerFigures, StepResponses  # noqa: E402

PER_UI = 128
DT = UI / PER_UI


def figures(**changes):
    """A single-pole channel and flat delays, with the mismatch limits at their defaults."""
    time = np.arange(60 * PER_UI) * DT
    own = np.where(time >= 5 * UI, 0.2 * (1 - np.exp(-(time - 5 * UI) / (UI / 3))), 0.0)
    quiet = np.zeros_like(own)
    steps = StepResponses(dt=DT, own=own, data_neighbour=quiet, strobe_neighbour=quiet, bench_aggressor=quiet,
                          zero_level=-own[-1] / 2)
    values = dict(corner="tt", responses=steps, data_delay=np.linspace(150e-12, 400e-12, 128),
                  strobe_rise=np.full((64, 64), 600e-12), strobe_fall=np.full((64, 64), 602e-12),
                  amplifier_gain=5.0, data_pwd=0.5e-12, strobe_dce=2e-12, aperture=0.1e-12, jitter_rms=0.0)
    values.update(changes)
    return CornerFigures(**values)


def test_tables_without_mismatch_keep_the_measured_strobe(tmp_path):
    given = figures()
    _, written = lane_parts.model_tables(given, tmp_path, "tests/test_lane_tables.py", mismatch=False)
    assert np.array_equal(written["strobe_rise"], tables.femtoseconds(given.strobe_rise))
    assert np.array_equal(written["strobe_fall"], tables.femtoseconds(given.strobe_fall))
    assert np.array_equal(tables.read(tmp_path / "tables")["strobe_rise"], written["strobe_rise"])
    assert given.offset == pytest.approx(12e-3) and given.dce_limit == pytest.approx(5e-12)


def test_tables_at_the_limits_move_both_strobe_edges(tmp_path):
    given = figures()
    _, limits = lane_parts.model_tables(given, tmp_path / "limits", "tests/test_lane_tables.py")
    _, nominal = lane_parts.model_tables(given, tmp_path / "nominal", "tests/test_lane_tables.py", mismatch=False)
    # The duty-cycle error grows to its 5 ps limit with the sign it has, and the offset adds to it
    rise = (limits["strobe_rise"] - nominal["strobe_rise"]).mean()
    fall = (limits["strobe_fall"] - nominal["strobe_fall"]).mean()
    assert rise < -100 and fall > 3000 + 100
    assert fall - rise == pytest.approx(3000 + 2 * -rise, abs=2)
    # the offset at 0 mV and no pulse-width limit open the eye windows at least as wide
    assert np.all(nominal["eye"][..., 1] >= limits["eye"][..., 1])


def test_settling_lead_holds_only_the_short_hop():
    assert lane_parts.settling_lead(lane_parts.MODES["long"]) == 0
    lead = lane_parts.settling_lead(lane_parts.MODES["short"])
    arrival = lane_parts.channel_delay(lane_parts.MODES["short"]) + lead * UI
    assert lead == 4 and arrival > lane_parts.PATH_SETTLE + 0.1e-9


# Clock buffer trims composed from their bits

BITS = 6
LAST = 2 ** BITS - 1
CHECK = 42


def delays_of(weights, curve=0.0, base=40e-12):
    """Delay at every code of an output whose bits add weights, plus curve times the code squared less
    the squares of its bits' own weights."""
    codes = np.arange(2 ** len(weights))
    bits = (codes[:, None] >> np.arange(len(weights))[None, :]) & 1
    own = bits @ (4.0 ** np.arange(len(weights)))
    return base + bits @ np.asarray(weights) + curve * (codes ** 2 - own)


def trims_of(weights, curve=0.0, error=0.0):
    """Measured trims 0, one bit each, the last and the check; the check off by error."""
    every = delays_of(weights, curve)
    measured = {trim: every[trim] for trim in [0] + [1 << bit for bit in range(len(weights))] + [LAST, CHECK]}
    measured[CHECK] += error
    return measured


def test_check_trim_mixes_high_and_low_bits():
    assert lane_parts.check_trim(6) == CHECK
    assert lane_parts.check_trim(4) == 10


def test_composed_trims_known_answer():
    print("clk bits 0.5 to 16 ps; clkb the same bits falling")
    weights = [0.5e-12 * 2 ** bit for bit in range(BITS)]
    found = {"clk": trims_of(weights), "clkb": trims_of([-weight for weight in weights])}
    composed, error = lane_parts.composed_trims(found, BITS, CHECK)
    assert error == pytest.approx(0.0, abs=1e-18)
    assert composed["clk"].size == 64
    assert composed["clk"][5] == pytest.approx(42.5e-12)
    assert composed["clk"][32] == pytest.approx(56e-12)
    assert composed["clkb"][10] == pytest.approx(35e-12)
    assert composed["clkb"][LAST] == pytest.approx(8.5e-12)
    assert np.all(np.diff(composed["clk"]) > 0)


@pytest.mark.parametrize("curve", [-1.8e-15, 1.2e-15])
def test_composed_trims_follow_a_delay_that_bends_with_the_load(curve):
    print(f"0.55 ps a unit, the lowest bit 5 % heavy, {curve * 1e15:+.1f} fs times the code squared")
    weights = [0.55e-12 * 2 ** bit for bit in range(BITS)]
    weights[0] *= 1.05
    found = {"clk": trims_of(weights, curve)}
    composed, error = lane_parts.composed_trims(found, BITS, CHECK)
    assert error == pytest.approx(0.0, abs=1e-18)
    assert composed["clk"] == pytest.approx(delays_of(weights, curve), abs=1e-18)
    missed = abs(sum(weights) + 40e-12 - found["clk"][LAST])
    print(f"the bits alone would miss the last trim by {missed * 1e12:.1f} ps")
    assert missed > 3e-12


@pytest.mark.parametrize("late", [0, 1])
def test_composed_trims_report_the_worse_output(late):
    print(f"0.3 ps and 0.8 ps of error, the larger on output {late}")
    errors = [0.3e-12, 0.8e-12] if late else [0.8e-12, 0.3e-12]
    found = {"clk": trims_of([1e-12] * BITS, error=errors[0]), "clkb": trims_of([1e-12] * BITS, error=errors[1])}
    _, error = lane_parts.composed_trims(found, BITS, CHECK)
    assert error == pytest.approx(0.8e-12)


def test_composed_trims_fail_when_the_trims_do_not_add():
    print(f"3.2 ps of error at trim {CHECK}, the unsettled trims of a two-period hold")
    found = {"clk": trims_of([1e-12] * BITS, error=-3.2e-12), "clkb": trims_of([1e-12] * BITS)}
    with pytest.raises(lane_parts.spice.SimulationError, match="3.20 ps"):
        lane_parts.composed_trims(found, BITS, CHECK)


@pytest.mark.parametrize("missing", [16, LAST])
def test_composed_trims_fail_on_a_missing_trim(missing):
    print(f"trim {missing} not measured")
    found = {"clk": trims_of([1e-12] * BITS)}
    del found["clk"][missing]
    with pytest.raises(KeyError):
        lane_parts.composed_trims(found, BITS, CHECK)
