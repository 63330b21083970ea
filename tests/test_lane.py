"""Tests of the lane bench's own measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane  # noqa: E402
from ranzel import prbs, spice  # noqa: E402

UI = lane.UI
VDD = 0.7


def square(time, period, delay, low=0.0, high=VDD, edge=5e-12):
    """A clock of the given period whose first rising crossing is at delay + period / 2."""
    bits = prbs.clock_bits(int(time[-1] / (period / 2)) + 4)[::-1].copy()
    points = prbs.pwl(bits, period / 2, edge, low, high, delay)
    times, values = zip(*points)
    return np.interp(time, times, values, left=values[0])


def test_matched_delay_finds_a_known_delay():
    time = np.arange(0, 3e-9, 0.25e-12)
    start = square(time, 2 * UI, 0.2e-9, -0.1, 0.1)
    end = square(time, 2 * UI, 0.2e-9 + 37e-12)
    table = {"time": time, "start": start, "end": end}
    delay = lane.matched_delay(table, "start", "end", 0.0, VDD / 2)
    assert delay == pytest.approx(37e-12, abs=0.3e-12)


def test_matched_delay_rising_edges_only_and_glitch_ignored():
    time = np.arange(0, 3e-9, 0.25e-12)
    start = square(time, 2 * UI, 0.3e-9, -0.1, 0.1)
    end = square(time, 2 * UI, 0.3e-9 + 61e-12)
    # a power-up glitch ahead of the first pad edge
    end[(time > 50e-12) & (time < 60e-12)] = VDD
    table = {"time": time, "start": start, "end": end}
    rising = lane.matched_delay(table, "start", "end", 0.0, VDD / 2, direction=+1)
    assert rising == pytest.approx(61e-12, abs=0.3e-12)


def test_matched_delay_longer_than_a_unit_interval():
    time = np.arange(0, 3e-9, 0.25e-12)
    start = np.where(time < 0.5e-9, -0.1, square(time, 2 * UI, 0.5e-9, -0.1, 0.1))
    start[time < 0.5e-9] = -0.1
    late = 0.5e-9 + 3.4 * UI
    end = np.where(time < late, 0.0, square(time, 2 * UI, late))
    table = {"time": time, "start": start, "end": end}
    assert lane.matched_delay(table, "start", "end", 0.0, VDD / 2) == pytest.approx(3.4 * UI, abs=1e-12)


def test_matched_delay_without_toggles_fails():
    time = np.arange(0, 1e-9, 1e-12)
    table = {"time": time, "start": square(time, 2 * UI, 0.1e-9, -0.1, 0.1), "end": np.zeros_like(time)}
    with pytest.raises(spice.SimulationError):
        lane.matched_delay(table, "start", "end", 0.0, VDD / 2)


START = 4.8e-9


def phase_table(offset):
    """Data crossings every UI at the sampler input and clock edges offset from them."""
    time = np.arange(START - 0.2e-9, START + 3e-9, 0.25e-12)
    data = square(time, 2 * UI, 0.0, -VDD, VDD)
    clock = square(time, 2 * UI, offset * UI)
    return {"time": time, "sampler_in": data, "v(clk_d3)": clock, "v(clkb_d3)": VDD - clock}


@pytest.mark.parametrize("offset", [0.3, 0.5, 0.7])
def test_measured_phase(offset):
    assert lane.measured_phase(phase_table(offset), VDD, START) == pytest.approx(offset, abs=0.01)


def test_measured_phase_wraps_round_the_unit_interval():
    phase = lane.measured_phase(phase_table(0.99), VDD, START)
    assert min(phase, 1 - phase) == pytest.approx(0.01, abs=0.01)


def test_phase_of_wraps():
    assert lane.phase_of(300e-12, 300e-12 - 0.25 * UI) == pytest.approx(0.25)
    assert lane.phase_of(300e-12, 300e-12 + 0.25 * UI) == pytest.approx(0.75)


def word_table(bits):
    """Deser outputs that change midway between rdclk edges, with d0 the earliest bit."""
    groups = np.asarray(bits).reshape(-1, 8)
    half = 8 * UI
    start = START
    time = np.arange(start - half, start + (len(groups) + 1) * half, 0.5e-12)
    edges = start + half * np.arange(len(groups))
    table = {"time": time}
    rdclk = np.zeros_like(time)
    for index, edge in enumerate(edges):
        rdclk[time >= edge] = VDD * ((index + 1) % 2)
    table["v(c8)"] = rdclk
    for k in range(8):
        level = np.zeros_like(time)
        for index, edge in enumerate(edges):
            level[time >= edge - half / 2] = VDD * groups[index, k]
        table[f"v(q{k})"] = level
    return table


def in_order(recovered, bits):
    """Whether recovered is a run of whole words of bits."""
    return any(np.array_equal(recovered, bits[start:start + len(recovered)])
               for start in range(0, len(bits) - len(recovered) + 1, 8))


def test_recovered_bits_keep_order():
    bits = prbs.prbs7(80)
    recovered = lane.recovered_bits(word_table(bits), VDD, START)
    assert len(recovered) >= 56
    assert in_order(recovered, bits)


def test_recovered_bits_catch_a_swapped_order():
    bits = prbs.prbs7(80)
    table = word_table(bits)
    table["v(q0)"], table["v(q7)"] = table["v(q7)"], table["v(q0)"]
    assert not in_order(lane.recovered_bits(table, VDD, START), bits)


def test_energy_per_bit_counts_the_strobe_share():
    time = np.linspace(START, START + 1e-9, 101)
    # ngspice gives a supply's current as flowing into its positive node, so a load draws negative
    currents = {"txd": 2e-3, "rxd": 1e-3, "txs": 4e-3, "rxs": 4e-3, "txb": 0.0, "rxb": 0.0}
    table = {"time": time, **{f"i(v{name})": np.full_like(time, -value) for name, value in currents.items()}}
    energy, power = lane.energy_per_bit(table, VDD, START)
    expected = VDD * (2e-3 + 1e-3 + 8e-3 / 8) * UI
    assert energy == pytest.approx(expected, rel=1e-9)
    assert power["txd"] == pytest.approx(VDD * 2e-3)


def test_positive_charge():
    time = np.linspace(0, 10 * lane.STROBE_PERIOD, 20001)
    current = 1e-3 * np.sin(2 * np.pi * time / lane.STROBE_PERIOD)
    charge = lane.positive_charge({"time": time, "i": current}, "i", 0.0, 10)
    assert charge == pytest.approx(1e-3 * lane.STROBE_PERIOD / np.pi, rel=1e-3)


def test_positive_charge_rejects_garbled_input():
    with pytest.raises((ValueError, KeyError)):
        lane.positive_charge({"time": np.array([0.0, 1.0])}, "i", 0.0, 1)


# Bring-up and compared groups

def test_strobe_before_gate_counts_pad_crossings():
    # the strobe reaches the pads at 0.6 ns and crosses every UI from there
    time = np.arange(0, 1.5e-9, 0.25e-12)
    pad = np.where(time < 0.6e-9, -0.1, 0.1 * np.sin(np.pi * (time - 0.6e-9) / UI))
    table = {"time": time, "pad_s": pad}
    assert lane.strobe_before_gate(table, 0.59e-9) == 0
    assert lane.strobe_before_gate(table, 0.6e-9 + 2.5 * UI) == 3


def divider_table(first_edge):
    """rdclk held low until first_edge, then toggling every 8 UI."""
    time = np.arange(0, first_edge + 4e-9, 0.5e-12)
    rdclk = np.zeros_like(time)
    for index, edge in enumerate(first_edge + 8 * UI * np.arange(20)):
        rdclk[time >= edge] = VDD * ((index + 1) % 2)
    return {"time": time, "v(c8)": rdclk}


def test_compare_start_skips_the_first_group():
    table = divider_table(lane.RESET_RELEASE + 0.9e-9)
    start = lane.compare_start(table, VDD)
    edges, senses = lane.taking_edges(table, VDD, start)
    assert edges[0] == pytest.approx(lane.RESET_RELEASE + 0.9e-9 + 8 * UI, abs=1e-12)
    assert list(senses[:2]) == [-1, 1]


def test_compare_start_without_rdclk_fails():
    table = divider_table(lane.RESET_RELEASE + 0.9e-9)
    table["v(c8)"] = np.zeros_like(table["time"])
    with pytest.raises(spice.SimulationError):
        lane.compare_start(table, VDD)


def test_stop_leaves_room_for_the_compared_groups():
    last = lane.RESET_RELEASE + lane.DIVIDER_START + (lane.FIRST_GROUPS + lane.GROUPS - 1) * 8 * UI
    assert lane.STOP - 20e-12 >= last
    assert lane.GROUPS * 8 >= prbs.PRBS7_PERIOD


def test_first_bits_known_answer():
    origin, shift = 0.3e-9, 5
    edges = origin + (np.arange(6) * 8 + 40) * UI
    found = lane.first_bits(edges, origin, shift)
    # group j begins with pattern bit 5 + 8 j, the 132nd sent bit for group 0 would start after its edge
    assert found == {j: 5 + 8 * j for j in range(4)} | {4: 37, 5: 45}


def test_first_bits_rejects_an_edge_before_the_pads():
    with pytest.raises(spice.SimulationError):
        lane.first_bits(np.array([0.2e-9]), 0.3e-9, 0)


# Deskew cell at two codes

def code_table(lane_delay, last_delay, edges=(0.5e-9, 1.3e-9)):
    time = np.arange(0, 2.1e-9, 0.5e-12)

    def step(delay):
        wave = -np.ones_like(time)
        wave[(time >= edges[0] + delay) & (time < edges[1] + delay)] = 1.0
        return wave
    return {"time": time, "input": step(10e-12), "lane": step(10e-12 + lane_delay), "last": step(10e-12 + last_delay)}


def test_code_difference_known_answer():
    assert lane.code_difference(code_table(300e-12, 420e-12), (0.5e-9, 1.3e-9)) == pytest.approx(120e-12, abs=1e-12)
    assert lane.code_difference(code_table(420e-12, 300e-12), (0.5e-9, 1.3e-9)) == pytest.approx(-120e-12, abs=1e-12)


def test_code_difference_missing_output_fails():
    table = code_table(300e-12, 420e-12)
    table["last"] = -np.ones_like(table["time"])
    with pytest.raises(spice.SimulationError):
        lane.code_difference(table, (0.5e-9, 1.3e-9))


def test_time_points(tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("Transient timepoints = 7527\nAccepted timepoints = 7527\nRejected timepoints = 3\n")
    assert lane.time_points(log) == "7527 time points accepted, 3 rejected"
    log.write_text("Transient timepoints = 7527\n")
    with pytest.raises(spice.SimulationError):
        lane.time_points(log)


def test_breakless_keeps_every_corner():
    points = prbs.pwl(prbs.prbs7(40), UI, 20e-12, 0.0, VDD)
    text = lane.breakless(points)
    assert text.startswith("pwl(time,") and text.endswith(")")
    values = [float(word) for word in text[len("pwl(time,"):-1].replace("+", " ").replace(",", " ").split()]
    assert np.allclose(values[0::2], [time for time, _ in points], rtol=1e-9, atol=0)
    assert np.allclose(values[1::2], [value for _, value in points])
