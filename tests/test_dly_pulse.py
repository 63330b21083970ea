"""Single-pulse part of the deskew bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dly_pulse  # noqa: E402
from ranzel import spice  # noqa: E402

VDD = 0.7
PS = 1e-12
EDGE = 8 * PS
STEP = 0.5 * PS


# Synthetic waves

def levels(time, edges, start_level):
    """A trace between 0 and 1 that toggles at each edge time with linear edges."""
    level = np.full(time.size, float(start_level))
    for index, moment in enumerate(sorted(edges)):
        new = (start_level + index + 1) % 2
        ramp = np.clip((time - moment + EDGE / 2) / EDGE, 0.0, 1.0)
        level = np.where(time >= moment - EDGE / 2, (1 - ramp) * (1 - new) + ramp * new, level)
    return level


def pair(time, edges, start_level, swing=1.0):
    """A differential pair that toggles at each edge time, as (positive, negative)."""
    positive = VDD * (0.5 + (levels(time, edges, start_level) - 0.5) * swing)
    return positive, VDD - positive


def bench_table(events, input_delay, output_delay, output_width=None, drop=(), runt=()):
    """Input and output pairs for a schedule: every edge delayed, chosen pulses lost or made runts.

    output_width maps a source width to the width that comes out, for pulses that are kept. A
    runt moves both pins 60 % of the way, so that it crosses but misses the far 20 % level.
    """
    stop = max(dly_pulse.launches_of(events)) + output_delay + 200 * PS
    time = np.arange(0.0, stop, STEP)
    input_edges, output_edges, bumps = [], [], np.zeros(time.size)
    for index, event in enumerate(events):
        input_edges += [moment + input_delay for moment in event.launches]
        if len(event.launches) == 1:
            output_edges.append(event.launches[0] + output_delay)
            continue
        if index in drop:
            continue
        rise = event.launches[0] + output_delay
        width = output_width(event.width) if output_width else event.width
        if index in runt:
            bumps += (1 if event.level else -1) * 0.6 * levels(time, [rise, rise + width], 0)
        else:
            output_edges += [rise, rise + width]
    dinp, dinn = pair(time, input_edges, 0)
    doutp = VDD * (levels(time, output_edges, 0) + bumps)
    return {"time": time, "v(dinp)": dinp, "v(dinn)": dinn, "v(doutp)": doutp, "v(doutn)": VDD - doutp}


def small_schedule():
    return dly_pulse.schedule(codes=(0, 64), widths=(50 * PS, 40 * PS, 30 * PS))


# Schedule

def test_each_group_starts_with_an_edge_and_holds_both_levels():
    print("schedule of two codes and three widths")
    events, changes, stop = small_schedule()
    assert [code for _, code in changes] == [0, 64]
    assert len(events) == 2 * (2 + 2 * 3)
    first = events[0]
    assert first.code == 0 and len(first.launches) == 1 and first.level == 1
    assert events[1].level == 0 and events[1].launches[1] - events[1].launches[0] == pytest.approx(50 * PS)
    lone_ones = [event for event in events if event.code == 64 and len(event.launches) == 2 and event.level == 1]
    assert [event.width for event in lone_ones] == pytest.approx([50 * PS, 40 * PS, 30 * PS])
    assert stop > max(dly_pulse.launches_of(events))


def test_code_changes_wait_for_the_last_edge_and_the_enables():
    events, changes, _ = small_schedule()
    last_of_first = max(moment for event in events if event.code == 0 for moment in event.launches)
    change = changes[1][0]
    assert change == pytest.approx(last_of_first + dly_pulse.output_latest(0) + dly_pulse.MARGIN)
    first_of_second = min(event.launches[0] for event in events if event.code == 64)
    assert first_of_second >= change + dly_pulse.SETTLE - dly_pulse.tap_earliest(0) - 1e-15


def test_launches_alternate_from_a_low_source():
    events, _, _ = small_schedule()
    launches = dly_pulse.launches_of(events)
    assert all(later > earlier for earlier, later in zip(launches, launches[1:]))
    assert len(launches) % 2 == 0


@pytest.mark.parametrize("codes", [(64, 0), (10, 10), (0, 128)])
def test_schedule_refuses_codes_out_of_order_or_range(codes):
    with pytest.raises(ValueError):
        dly_pulse.schedule(codes=codes, widths=(40 * PS,))


def test_schedule_refuses_empty_or_wide_widths():
    with pytest.raises(ValueError):
        dly_pulse.schedule(codes=(0,), widths=())
    with pytest.raises(ValueError):
        dly_pulse.schedule(codes=(0,), widths=(200 * PS,))


# One pulse

def test_a_full_pulse_is_measured_at_its_width():
    print("a 40 ps lone 1 that passes")
    time = np.arange(0.0, 400 * PS, STEP)
    positive, negative = pair(time, [100 * PS, 140 * PS], 0)
    width, reason = dly_pulse.judge_pulse(time, positive, negative, 50 * PS, 300 * PS, 1, VDD)
    assert reason == ""
    assert width == pytest.approx(40 * PS, abs=0.05 * PS)


def test_a_lone_zero_must_go_down_first():
    time = np.arange(0.0, 400 * PS, STEP)
    positive, negative = pair(time, [100 * PS, 120 * PS], 1)
    width, reason = dly_pulse.judge_pulse(time, positive, negative, 50 * PS, 300 * PS, 0, VDD)
    assert reason == "" and width == pytest.approx(20 * PS, abs=0.05 * PS)
    _, reason = dly_pulse.judge_pulse(time, positive, negative, 50 * PS, 300 * PS, 1, VDD)
    assert reason == "2 crossings"


def test_a_lost_pulse_and_a_runt_fail():
    time = np.arange(0.0, 400 * PS, STEP)
    flat_p, flat_n = pair(time, [], 0)
    assert dly_pulse.judge_pulse(time, flat_p, flat_n, 50 * PS, 300 * PS, 1, VDD) == (None, "lost")
    runt_p, runt_n = pair(time, [100 * PS, 140 * PS], 0, swing=0.4)
    width, reason = dly_pulse.judge_pulse(time, runt_p, runt_n, 50 * PS, 300 * PS, 1, VDD)
    assert reason == "runt" and width == pytest.approx(40 * PS, abs=0.05 * PS)


def test_extra_crossings_fail():
    time = np.arange(0.0, 400 * PS, STEP)
    positive, negative = pair(time, [100 * PS, 140 * PS, 180 * PS, 200 * PS], 0)
    _, reason = dly_pulse.judge_pulse(time, positive, negative, 50 * PS, 300 * PS, 1, VDD)
    assert reason == "4 crossings"


# Whole run

def test_a_run_with_known_delays_and_widths():
    print("two codes, every pulse out 3 ps narrower")
    events, changes, _ = small_schedule()
    table = bench_table(events, 30 * PS, 180 * PS, output_width=lambda width: width - 3 * PS)
    pulses = dly_pulse.measure_pulses(table, events, changes, VDD)
    assert len(pulses) == 12 and all(pulse.passed for pulse in pulses)
    for pulse in pulses:
        assert pulse.input_width == pytest.approx(pulse.source_width, abs=0.1 * PS)
        assert pulse.output_width == pytest.approx(pulse.source_width - 3 * PS, abs=0.1 * PS)
    width, change = dly_pulse.narrowest(pulses)
    assert width == pytest.approx(30 * PS, abs=0.1 * PS)
    assert change == pytest.approx(-3 * PS, abs=0.1 * PS)


def test_lost_and_runt_pulses_in_a_run():
    events, changes, _ = small_schedule()
    index = {(event.code, event.level, round(event.width / PS)): k for k, event in enumerate(events)
             if len(event.launches) == 2}
    table = bench_table(events, 30 * PS, 180 * PS, drop=[index[(64, 1, 30)]], runt=[index[(0, 0, 40)]])
    pulses = dly_pulse.measure_pulses(table, events, changes, VDD)
    found = {(pulse.code, pulse.level, round(pulse.source_width / PS)): pulse for pulse in pulses}
    assert found[(64, 1, 30)].reason == "lost" and not found[(64, 1, 30)].passed
    assert found[(0, 0, 40)].reason == "runt" and not found[(0, 0, 40)].passed
    assert sum(pulse.passed for pulse in pulses) == 10
    width, _ = dly_pulse.narrowest(pulses)
    assert width == pytest.approx(50 * PS, abs=0.1 * PS)


def test_a_missing_reference_edge_at_the_output_fails():
    events, changes, _ = small_schedule()
    table = bench_table(events, 30 * PS, 180 * PS)
    table["v(doutp)"] = np.zeros_like(table["time"])
    table["v(doutn)"] = np.full_like(table["time"], VDD)
    with pytest.raises(spice.SimulationError):
        dly_pulse.measure_pulses(table, events, changes, VDD)


def test_a_garbled_input_fails():
    events, changes, _ = small_schedule()
    table = bench_table(events, 30 * PS, 180 * PS)
    pulse = next(event for event in events if len(event.launches) == 2 and event.level == 0)
    time = table["time"]
    middle = (time > pulse.launches[0] + 30 * PS + 20 * PS) & (time < pulse.launches[0] + 30 * PS + 30 * PS)
    table["v(dinp)"] = np.where(middle, VDD, table["v(dinp)"])
    table["v(dinn)"] = np.where(middle, 0.0, table["v(dinn)"])
    with pytest.raises(spice.SimulationError):
        dly_pulse.measure_pulses(table, events, changes, VDD)


def test_a_pulse_that_never_reached_the_input_is_left_out():
    events, changes, _ = small_schedule()
    table = bench_table(events, 30 * PS, 180 * PS)
    pulse = next(k for k, event in enumerate(events) if len(event.launches) == 2 and event.code == 0)
    time = table["time"]
    start, stop = events[pulse].launches[0] + 10 * PS, events[pulse].launches[1] + 50 * PS
    held = (time > start) & (time < stop)
    table["v(dinp)"] = np.where(held, VDD, table["v(dinp)"])
    table["v(dinn)"] = np.where(held, 0.0, table["v(dinn)"])
    pulses = dly_pulse.measure_pulses(table, events, changes, VDD)
    assert len(pulses) == 11


# The ladder

def make(code, level, width, passed, change=-1.0):
    return dly_pulse.Pulse(code, level, width * PS, width * PS, passed, (width + change) * PS, "" if passed else "lost")


def test_narrowest_takes_the_widest_failure_as_the_bound():
    pulses = [make(0, 1, 50, True), make(0, 1, 40, True), make(0, 1, 30, False),
              make(127, 1, 50, True), make(127, 1, 40, False, 0), make(127, 1, 30, True)]
    width, change = dly_pulse.narrowest(pulses)
    assert width == pytest.approx(50 * PS, abs=0.01 * PS)
    assert change == pytest.approx(-1 * PS, abs=0.01 * PS)
    assert dly_pulse.narrowest(list(reversed(pulses))) == (width, change)


def test_narrowest_picks_the_largest_change_on_its_rung_in_either_order():
    pulses = [make(0, 1, 40, True, -2.0), make(64, 0, 40.2, True, -7.0), make(10, 1, 40.4, True, 3.0),
              make(0, 1, 50, True), make(64, 0, 50, True), make(10, 1, 50, True)]
    for order in (pulses, list(reversed(pulses))):
        width, change = dly_pulse.narrowest(order)
        assert width == pytest.approx(40.4 * PS, abs=0.01 * PS)
        assert change == pytest.approx(-7 * PS, abs=0.01 * PS)


def test_narrowest_never_claims_a_width_untested_at_some_code():
    pulses = [make(0, 1, 50, True), make(0, 1, 30, True), make(127, 1, 50, True), make(127, 1, 40, True)]
    width, _ = dly_pulse.narrowest(pulses)
    assert width == pytest.approx(40 * PS, abs=0.01 * PS)


def test_narrowest_fails_without_a_passing_widest_pulse():
    with pytest.raises(ValueError):
        dly_pulse.narrowest([make(0, 1, 50, False), make(0, 1, 40, True)])
    with pytest.raises(ValueError):
        dly_pulse.narrowest([])
    with pytest.raises(ValueError):
        dly_pulse.narrowest([dly_pulse.Pulse(0, 1, 40 * PS, float("nan"), True, 40 * PS, "")])
    with pytest.raises(ValueError):
        dly_pulse.narrowest([dly_pulse.Pulse(0, 1, 40 * PS, 40 * PS, True, float("nan"), "")])


def test_a_failure_blocks_its_whole_rung():
    pulses = [make(0, 1, 40.0, False), make(64, 1, 40.1, True), make(0, 1, 50, True), make(64, 1, 50, True)]
    for order in (pulses, list(reversed(pulses))):
        width, _ = dly_pulse.narrowest(order)
        assert width == pytest.approx(50 * PS, abs=0.01 * PS)


# Deck

def test_deck_holds_the_sources_the_cell_and_the_step_limit():
    events, changes, stop = small_schedule()
    corner = {"name": "tt", "vdd": VDD, "header": Path("header.spice"), "netlist": Path("cells.spice")}
    text = dly_pulse.deck(corner, events, changes, stop, {"ap": 0.0}, 4e-12)
    assert "Xdut dinp dinn c0 c1 c2 c3 c4 c5 c6 doutp doutn vdd 0 dly" in text
    assert "write pulse.raw v(dinp) v(dinn) v(doutp) v(doutn)" in text
    assert f"tran 1e-12 {stop:.6e} 0 4e-12 uic" in text
    assert "set num_threads=1" in text
    assert text.count("Vc") == 7
