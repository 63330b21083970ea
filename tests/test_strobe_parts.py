"""Tests of the strobe path measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import strobe_parts as parts  # noqa: E402
from ranzel import spice  # noqa: E402

UI = parts.UI
VDD = 0.7
STEP = 0.25e-12


def square(edges, stop, first=0.0, rise=10e-12):
    """A waveform that toggles at each edge time with linear edges, sampled every STEP."""
    time = np.arange(0.0, stop, STEP)
    wave = np.full(time.size, first)
    level = first
    for edge in edges:
        new = VDD - level
        ramp = np.clip((time - edge) / rise + 0.5, 0.0, 1.0)
        wave = np.where(time >= edge - rise / 2, level + (new - level) * ramp, wave)
        level = new
    return time, wave


def clocks(interval=0.0, high=0.0, periods=6, start=100e-12):
    """clk and clkb: clkb rises interval late against one UI after clk, and clk stays high longer by high."""
    clock_edges, clockb_edges = [], []
    for period in range(periods):
        rise = start + period * 2 * UI
        clock_edges += [rise, rise + UI + high]
        clockb_edges += [rise, rise + UI + interval]
    stop = start + periods * 2 * UI + UI
    time, clock = square(clock_edges, stop)
    _, clockb = square(clockb_edges, stop, first=VDD)
    return time, clock, clockb


# Netlist structure

def test_delay_units_follow_the_cell():
    units, nodes, enables = parts.delay_units((ROOT / "spice" / "sdly.sp").read_text())
    assert [bit for bit, _ in units] == [5, 4, 3, 2, 1, 0]
    assert enables == {bit: f"e{bit}" for bit in range(6)}
    assert units[0][1] == ("a0", "b0")
    assert nodes[:2] == ["a0", "b0"]
    assert "outp" not in nodes and "outn" not in nodes
    assert len(nodes) % 2 == 0


SPLIT = """.subckt cell_stage inp inn outp outn en vdd vss
.ends
.subckt cell_bit c en vdd vss
.ends
.subckt sdly inp inn c0 c1 c2 c3 c4 c5 outp outn vdd vss
Xb0 c0 e0 vdd vss cell_bit
Xb1 c1 e1 vdd vss cell_bit
Xb2 c2 e2 vdd vss cell_bit
Xb3 c3 e3 vdd vss cell_bit
Xb4 c4 e4 vdd vss cell_bit
Xb5 c5 e5 vdd vss cell_bit
X1 inp inn s1p s1n e5 vdd vss cell_stage
X2 s1p s1n s2p s2n e4 vdd vss cell_stage
X3 s2p s2n s3p s3n e5 vdd vss cell_stage
X4 s3p s3n s4p s4n e3 vdd vss cell_stage
X5 s4p s4n s5p s5n e2 vdd vss cell_stage
X6 s5p s5n s6p s6n e1 vdd vss cell_stage
X7 s6p s6n outp outn e0 vdd vss cell_stage
.ends
"""


def test_delay_units_refuse_a_split_run():
    with pytest.raises(spice.SimulationError, match="bit 5"):
        parts.delay_units(SPLIT)


def test_delay_units_refuse_a_netlist_without_the_cell():
    with pytest.raises(spice.SimulationError, match="no sdly"):
        parts.delay_units(".subckt other a b\n.ends\n")


def test_delay_units_refuse_a_broken_chain():
    with pytest.raises(spice.SimulationError, match="chain"):
        parts.delay_units(SPLIT.replace("X4 s3p s3n", "X4 s9p s9n"))


def test_alternating_codes_cover_every_neighbour():
    assert parts.alternating_codes([5, 4, 3, 2, 1, 0]) == (42, 21)
    assert parts.alternating_codes([0, 1, 2]) == (5, 2)


def test_chain_levels_alternate_from_the_input():
    levels = parts.chain_levels(["a0", "b0", "s1p", "s1n", "s2p", "s2n"], VDD)
    assert levels == {"a0": VDD, "b0": 0.0, "s1p": 0.0, "s1n": VDD, "s2p": VDD, "s2n": 0.0}
    with pytest.raises(ValueError):
        parts.chain_levels(["a0", "b0", "s1p"], VDD)


def test_seed_goes_ahead_of_the_corner_header():
    corner = {"name": "tt", "header": Path("/h.spice"), "netlist": Path("/n.spice")}
    lines = parts.header(corner, "title", seed=3).splitlines()
    assert lines.index(".option seed=3") < lines.index(".include /h.spice")
    assert ".option seed" not in parts.header(corner, "title")


# Delay composition

def crossing_times(bits, code, own, ahead_effect, lead=20e-12):
    """Crossings of one edge through runs whose delay depends on their own state and the run ahead's."""
    times = [0.0, lead]
    previous = 0
    for index, bit in enumerate(bits):
        state = (code >> bit) & 1
        delay = own[index][state] + (ahead_effect[index] if index and previous else 0.0)
        times.append(times[-1] + delay)
        previous = state
    return np.array(times)


def test_composition_reproduces_runs_that_depend_on_the_run_ahead():
    bits = [5, 4, 3, 2, 1, 0]
    own = [(20e-12, 20e-12 + 2 ** bit * 3e-12) for bit in bits]
    ahead = [0.0, 0.4e-12, -0.3e-12, 0.2e-12, 0.1e-12, 0.5e-12]
    basis = (0, 63, *parts.alternating_codes(bits))
    crossed = {code: crossing_times(bits, code, own, ahead) for code in basis}
    delays = parts.compose_delays(crossed, bits)
    for code in (0, 1, 31, 32, 62, 63):
        expected = crossing_times(bits, code, own, ahead)
        assert delays[code] == pytest.approx(expected[-1] - expected[0], abs=1e-16)
    # 31 to 32: bit 5 adds 96 ps and the runs behind it lose 93 ps, their neighbour effects
    # -0.3 + 0.2 + 0.1 + 0.5 ps, and bit 4 gains 0.4 ps behind bit 5
    assert delays[32] - delays[31] == pytest.approx(2.9e-12, abs=1e-16)


def test_composition_needs_every_neighbour_state():
    bits = [5, 4, 3, 2, 1, 0]
    own = [(20e-12, 23e-12)] * 6
    crossed = {code: crossing_times(bits, code, own, [0.0] * 6) for code in (0, 63)}
    with pytest.raises(ValueError, match="never timed"):
        parts.compose_delays(crossed, bits)


def test_composition_refuses_crossings_out_of_order():
    bits = [1, 0]
    good = {code: crossing_times(bits, code, [(10e-12, 12e-12)] * 2, [0.0, 0.1e-12]) for code in (0, 3, 1, 2)}
    bad = dict(good)
    bad[3] = good[3][[0, 2, 1, 3]]
    with pytest.raises(ValueError, match="chain order"):
        parts.compose_delays(bad, bits)
    short = dict(good)
    short[3] = good[3][:-1]
    with pytest.raises(ValueError):
        parts.compose_delays(short, bits)


def test_code_figures_pick_the_largest_and_smallest_step_in_either_order():
    rising = parts.code_figures([0.0, 3e-12, 7.5e-12, 9e-12])
    assert rising["range"] == pytest.approx(9e-12)
    assert rising["step_max"] == pytest.approx(4.5e-12)
    assert rising["step_max_code"] == 1
    assert rising["step_min"] == pytest.approx(1.5e-12)
    other = parts.code_figures([0.0, 1.5e-12, 6e-12, 9e-12])
    assert other["step_max"] == pytest.approx(4.5e-12)
    assert other["step_min"] == pytest.approx(1.5e-12)
    assert other["step_min_code"] == 0
    backwards = parts.code_figures([0.0, 2e-12, 1e-12])
    assert backwards["step_min"] == pytest.approx(-1e-12)


@pytest.mark.parametrize("delays", [[1e-12], [0.0, np.nan, 2e-12], [[0.0, 1e-12], [2e-12, 3e-12]]])
def test_code_figures_refuse_garbled_tables(delays):
    with pytest.raises(ValueError):
        parts.code_figures(delays)


# Edges and delays

def test_single_crossing_counts_exactly_one():
    time, wave = square([100e-12, 300e-12], 1e-9)
    assert parts.single_crossing(time, wave - VDD / 2, 200e-12, "node") == pytest.approx(300e-12, abs=0.05e-12)
    with pytest.raises(spice.SimulationError, match="2 times"):
        parts.single_crossing(time, wave - VDD / 2, 0.0, "node")
    with pytest.raises(spice.SimulationError, match="0 times"):
        parts.single_crossing(time, wave - VDD / 2, 500e-12, "node")


def test_slowest_edge_finds_the_slow_node_in_either_order():
    time, fast = square([100e-12, 300e-12], 1e-9, rise=10e-12)
    _, slow = square([100e-12, 300e-12], 1e-9, rise=20e-12)
    edge, node = parts.slowest_edge(time, {"fast": fast, "slow": slow}, VDD)
    assert edge == pytest.approx(0.6 * 20e-12, rel=0.02)
    assert node == "slow"
    edge, node = parts.slowest_edge(time, {"slow": slow, "fast": fast}, VDD)
    assert node == "slow"


def test_slowest_edge_refuses_a_node_that_never_switches():
    time, fast = square([100e-12], 1e-9)
    with pytest.raises(spice.SimulationError, match="stuck"):
        parts.slowest_edge(time, {"fast": fast, "stuck": np.zeros(time.size)}, VDD)


# Duty cycle and skew

def test_duty_errors_read_a_late_clkb():
    time, clock, clockb = clocks(interval=2e-12)
    interval, high, means = parts.duty_errors(time, clock, clockb, VDD / 2, 200e-12)
    assert interval == pytest.approx(2e-12, abs=0.05e-12)
    assert means["clk_to_clkb"] == pytest.approx(2e-12, abs=0.05e-12)
    assert means["clkb_to_clk"] == pytest.approx(-2e-12, abs=0.05e-12)
    assert means["clkb_high"] == pytest.approx(-2e-12, abs=0.05e-12)
    assert means["clk_high"] == pytest.approx(0.0, abs=0.05e-12)
    assert high == pytest.approx(-2e-12, abs=0.05e-12)


def test_duty_errors_keep_high_phases_apart_from_the_sampling_intervals():
    time, clock, clockb = clocks(high=3e-12)
    interval, high, means = parts.duty_errors(time, clock, clockb, VDD / 2, 200e-12)
    assert interval == pytest.approx(0.0, abs=0.05e-12)
    assert high == pytest.approx(3e-12, abs=0.05e-12)
    time, clock, clockb = clocks(interval=-1e-12, high=3e-12)
    interval, high, _ = parts.duty_errors(time, clock, clockb, VDD / 2, 200e-12)
    assert interval == pytest.approx(-1e-12, abs=0.05e-12)
    assert high == pytest.approx(3e-12, abs=0.05e-12)


def test_duty_errors_refuse_a_stopped_clock():
    time, clock, _ = clocks()
    with pytest.raises(spice.SimulationError):
        parts.duty_errors(time, clock, np.zeros(time.size), VDD / 2, 200e-12)


def test_clock_skew_grows_as_clk_comes_later():
    time, clock, clockb = clocks()
    assert parts.clock_skew(time, clock, clockb, VDD / 2, 0.0, 1e-9) == pytest.approx(0.0, abs=0.05e-12)
    edges = [100e-12 + 2e-12 + k * UI for k in range(12)]
    time, late = square(edges, 1.2e-9)
    _, reference = square([edge - 2e-12 for edge in edges], 1.2e-9, first=VDD)
    assert parts.clock_skew(time, late, reference, VDD / 2, 0.0, 1e-9) == pytest.approx(2e-12, abs=0.05e-12)
    assert parts.clock_skew(time, reference, late, VDD / 2, 0.0, 1e-9) == pytest.approx(-2e-12, abs=0.05e-12)
    with pytest.raises(spice.SimulationError):
        parts.clock_skew(time, late, reference, VDD / 2, 1.1e-9, 1.2e-9)


def test_sampling_skew_reads_the_rising_edges_of_both_clocks():
    time, clock, clockb = clocks(interval=2e-12)
    assert parts.sampling_skew(time, clock, clockb, VDD / 2, 0.0, 1.2e-9) == pytest.approx(-2e-12, abs=0.05e-12)
    assert parts.sampling_skew(time, clockb, clock, VDD / 2, 0.0, 1.2e-9) == pytest.approx(2e-12, abs=0.05e-12)
    time, clock, clockb = clocks(interval=-3e-12)
    assert parts.sampling_skew(time, clock, clockb, VDD / 2, 0.0, 1.2e-9) == pytest.approx(3e-12, abs=0.05e-12)
    time, clock, clockb = clocks(high=4e-12)
    assert parts.sampling_skew(time, clock, clockb, VDD / 2, 0.0, 1.2e-9) == pytest.approx(0.0, abs=0.05e-12)
    with pytest.raises(spice.SimulationError):
        parts.sampling_skew(time, clock, clockb, VDD / 2, 1.2e-9, 1.3e-9)


def test_worst_seed_picks_the_largest_magnitude_in_either_order():
    assert parts.worst_seed({1: 1e-12, 2: -3e-12, 3: 2e-12}) == (2, -3e-12)
    assert parts.worst_seed({3: 2e-12, 2: -3e-12, 1: 1e-12}) == (2, -3e-12)
    assert parts.worst_seed({None: 0.5e-12}) == (None, 0.5e-12)
    with pytest.raises(ValueError):
        parts.worst_seed({})
    with pytest.raises(ValueError):
        parts.worst_seed({1: np.nan})


def test_positive_charge_counts_only_current_into_the_pins():
    time = np.linspace(0.0, 4 * parts.PERIOD, 4001)
    current = 1e-3 * np.sin(2 * np.pi * time / parts.PERIOD)
    table = {"time": time, "i": current}
    expected = 1e-3 * parts.PERIOD / np.pi
    assert parts.positive_charge(table, "i", 0.0, 4 * parts.PERIOD, 4) == pytest.approx(expected, rel=1e-3)
    assert parts.positive_charge(table, "i", 0.0, 4 * parts.PERIOD, 2) == pytest.approx(2 * expected, rel=1e-3)


def test_code_sources_step_only_the_bits_that_change():
    lines = parts.code_sources("s", 3, [(0.0, 5), (1e-9, 6)], VDD).splitlines()
    assert lines[0].startswith("Vs0 s0 0 pwl(0 0.7 1e-09 0.7")
    assert lines[1].startswith("Vs1 s1 0 pwl(0 0 1e-09 0")
    assert lines[2] == "Vs2 s2 0 pwl(0 0.7)"


# Trim of the clock buffer

def test_trim_ports_follow_the_cell():
    assert parts.trim_ports((ROOT / "spice" / "clkbuf.sp").read_text()) == [f"t{bit}" for bit in range(6)]
    assert parts.TRIM_CODES == 64 and parts.TRIM_NOMINAL == 32
    assert parts.trim_nets(parts.TRIM_NOMINAL) == "0 0 0 0 0 vdd"
    assert parts.trim_nets(5) == "vdd 0 vdd 0 0 0"


def test_trim_ports_refuse_a_four_bit_buffer_and_a_netlist_without_one():
    four = ".subckt clkbuf inp inn t0 t1 t2 t3 clk clkb vdd vss\n.ends\n"
    with pytest.raises(spice.SimulationError, match="t0, t1, t2, t3"):
        parts.trim_ports(four)
    with pytest.raises(spice.SimulationError, match="no clkbuf"):
        parts.trim_ports(SPLIT)


def test_trim_spans_known_answer():
    print("0.4 ps a code about code 32, the whole table 1 ps late")
    sampling = 0.4e-12 * (np.arange(64) - 32) + 1e-12
    early, late = parts.trim_spans(sampling)
    assert early == pytest.approx(12.8e-12)
    assert late == pytest.approx(12.4e-12)


def test_trim_spans_keep_each_side_in_either_order():
    print("10 ps early and 14 ps late, then 14 ps early and 10 ps late")
    uneven = np.concatenate([np.linspace(-10e-12, 0.0, 33), np.linspace(14e-12 / 31, 14e-12, 31)])
    assert parts.trim_spans(uneven) == pytest.approx((10e-12, 14e-12))
    other = np.concatenate([np.linspace(-14e-12, 0.0, 33), np.linspace(10e-12 / 31, 10e-12, 31)])
    assert parts.trim_spans(other) == pytest.approx((14e-12, 10e-12))


def test_trim_spans_turn_negative_when_the_trim_runs_the_wrong_way():
    print("a higher code moving clk earlier")
    sampling = -0.4e-12 * (np.arange(64) - 32)
    early, late = parts.trim_spans(sampling)
    assert early == pytest.approx(-12.8e-12) and late == pytest.approx(-12.4e-12)


def test_trim_spans_read_rising_edges_and_turn_negative_on_swapped_clocks():
    print("eight codes, clk rising 1.5 ps later a code; the same clocks swapped")
    forward, swapped = [], []
    for code in range(8):
        time, clock, clockb = clocks(interval=-1.5e-12 * (code - 4))
        forward.append(parts.sampling_skew(time, clock, clockb, VDD / 2, 0.0, 1.2e-9))
        swapped.append(parts.sampling_skew(time, clockb, clock, VDD / 2, 0.0, 1.2e-9))
    early, late = parts.trim_spans(forward, nominal=4)
    assert early == pytest.approx(6e-12, abs=0.1e-12) and late == pytest.approx(4.5e-12, abs=0.1e-12)
    early, late = parts.trim_spans(swapped, nominal=4)
    assert early == pytest.approx(-6e-12, abs=0.1e-12) and late == pytest.approx(-4.5e-12, abs=0.1e-12)


@pytest.mark.parametrize("sampling, nominal", [
    (np.arange(64.0), 63), (np.arange(64.0), 0), (np.arange(3.0), 1.5), (np.array([]), 32),
    (np.where(np.arange(64) == 40, np.nan, np.arange(64.0)), 32), (np.arange(64.0).reshape(8, 8), 4)])
def test_trim_spans_refuse_missing_or_garbled_figures(sampling, nominal):
    with pytest.raises((ValueError, TypeError)):
        parts.trim_spans(sampling, nominal)


def test_largest_step_picks_the_largest_magnitude_in_either_order():
    steady = 0.9e-12 * np.arange(64)
    late = steady.copy()
    late[40:] += 0.5e-12
    early = steady.copy()
    early[3:] += 0.5e-12
    assert parts.largest_step(late) == pytest.approx(1.4e-12)
    assert parts.largest_step(early) == pytest.approx(1.4e-12)
    assert parts.largest_step(steady, late) == pytest.approx(1.4e-12)
    assert parts.largest_step(late, steady) == pytest.approx(1.4e-12)
    backward = steady.copy()
    backward[20:] -= 2.0e-12
    assert parts.largest_step(steady, backward) == pytest.approx(1.1e-12)
    assert parts.largest_step(0.5 * steady) == pytest.approx(0.45e-12)


@pytest.mark.parametrize("tables", [(), (np.array([1.0]),), (np.array([1.0, np.nan, 2.0]),), (np.zeros((2, 3)),)])
def test_largest_step_refuses_missing_or_garbled_tables(tables):
    with pytest.raises(ValueError):
        parts.largest_step(*tables)


def test_clock_skew_weighs_both_senses_alike_in_an_uneven_window():
    print("clk rises 2 ps late and falls on time; a window with two rising crossings and one falling")
    start = 100e-12
    clock_edges, clockb_edges = [], []
    for period in range(6):
        rise = start + period * 2 * UI
        clock_edges += [rise + 2e-12, rise + UI]
        clockb_edges += [rise, rise + UI]
    time, clock = square(clock_edges, start + 13 * UI)
    _, clockb = square(clockb_edges, start + 13 * UI, first=VDD)
    window = (start + 2 * UI - 10e-12, start + 4 * UI + 10e-12)
    assert parts.clock_skew(time, clock, clockb, VDD / 2, *window) == pytest.approx(1e-12, abs=0.05e-12)
    wide = (0.0, start + 12 * UI)
    assert parts.clock_skew(time, clock, clockb, VDD / 2, *wide) == pytest.approx(1e-12, abs=0.05e-12)
    with pytest.raises(spice.SimulationError):
        parts.clock_skew(time, clock, clockb, VDD / 2, start + 2 * UI - 10e-12, start + 2 * UI + 10e-12)


def test_sampling_skew_needs_clkb_on_both_sides_of_clk():
    time, clock, clockb = clocks(interval=2e-12)
    print("one rising clk edge with only the following clkb edge in the window")
    with pytest.raises(spice.SimulationError):
        parts.sampling_skew(time, clock, clockb, VDD / 2, 100e-12 + 2 * UI - 10e-12, 100e-12 + 3 * UI + 10e-12)
    assert parts.sampling_skew(time, clock, clockb, VDD / 2, 100e-12 + UI, 100e-12 + 3 * UI + 10e-12) == \
        pytest.approx(-2e-12, abs=0.05e-12)
