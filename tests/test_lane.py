"""Tests of the lane bench's own measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane  # noqa: E402
import lane_parts  # noqa: E402
from ranzel import prbs, spice  # noqa: E402

UI = lane.UI
VDD = 0.7


def square(time, period, delay, low=0.0, high=VDD, edge=5e-12):
    """A clock of the given period whose first rising crossing is at delay + period / 2."""
    bits = prbs.clock_bits(int(time[-1] / (period / 2)) + 4)[::-1].copy()
    points = prbs.pwl(bits, period / 2, edge, low, high, delay)
    times, values = zip(*points)
    return np.interp(time, times, values, left=values[0])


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
    charge = lane_parts.positive_charge({"time": time, "i": current}, "i", 0.0, 10)
    assert charge == pytest.approx(1e-3 * lane.STROBE_PERIOD / np.pi, rel=1e-3)


def test_positive_charge_rejects_garbled_input():
    with pytest.raises((ValueError, KeyError)):
        lane_parts.positive_charge({"time": np.array([0.0, 1.0])}, "i", 0.0, 1)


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


# Clock phases of each sampler

def two_clock_table(clk_offset, clkb_offset):
    """Data crossings every UI at the sampler input, clk and clkb rising at their own offsets from them."""
    time = np.arange(START - 0.2e-9, START + 3e-9, 0.25e-12)
    return {"time": time, "sampler_in": square(time, 2 * UI, 0.0, -VDD, VDD),
            "v(clk_d3)": square(time, 2 * UI, clk_offset * UI), "v(clkb_d3)": square(time, 2 * UI, clkb_offset * UI)}


@pytest.mark.parametrize("clk, clkb", [(0.3, 0.6), (0.6, 0.3)])
def test_edge_phases_keep_each_clock_apart(clk, clkb):
    phases = lane.edge_phases(two_clock_table(clk, clkb), VDD, START)
    assert lane.circular_mean(phases["clk"]) == pytest.approx(clk, abs=0.01)
    assert lane.circular_mean(phases["clkb"]) == pytest.approx(clkb, abs=0.01)
    assert lane.measured_phase(two_clock_table(clk, clkb), VDD, START) == pytest.approx(0.45, abs=0.01)


def test_edge_phases_without_clkb_fails():
    table = two_clock_table(0.3, 0.6)
    table["v(clkb_d3)"] = np.zeros_like(table["time"])
    with pytest.raises(spice.SimulationError):
        lane.edge_phases(table, VDD, START)


def test_circular_mean():
    assert lane.circular_mean([0.3, 0.5]) == pytest.approx(0.4)
    mean = lane.circular_mean([0.95, 0.05])
    assert min(mean, 1 - mean) == pytest.approx(0.0, abs=1e-9)
    assert lane.circular_mean([0.9, 0.96]) == pytest.approx(0.93)


@pytest.mark.parametrize("phases", [[], [0.2, np.nan], [0.0, 0.5]])
def test_circular_mean_rejects_garbled_phases(phases):
    with pytest.raises(ValueError):
        lane.circular_mean(phases)


def test_phase_difference_both_orders_and_wrap():
    assert lane.phase_difference(0.45, 0.50) == pytest.approx(0.05)
    assert lane.phase_difference(0.50, 0.45) == pytest.approx(-0.05)
    assert lane.phase_difference(0.95, 0.05) == pytest.approx(0.10)
    with pytest.raises(ValueError):
        lane.phase_difference(0.5, float("nan"))


def test_predicted_phase_takes_the_reference_bit(monkeypatch):
    phases = np.zeros((8, 2))
    phases[:, :] = 0.1 * UI
    phases[lane.REFERENCE_BIT] = (0.40 * UI, 0.52 * UI)
    seen = {}

    def nominal(figures, codes, strobe_code, trim):
        seen.update(codes=list(codes), strobe_code=strobe_code, trim=trim)
        return phases
    monkeypatch.setattr(lane.timing, "nominal_phases", nominal)
    assert lane.predicted_phase(None, [9] * 8, 13, 2) == pytest.approx(0.46)
    assert seen == {"codes": [9] * 8, "strobe_code": 13, "trim": 2}


# Model against transistors

def test_agreement_known_answers_in_both_orders():
    assert lane.agreement(0.080, 0.100) == pytest.approx(20.0)
    assert lane.agreement(0.120, 0.100) == pytest.approx(20.0)
    assert lane.agreement(0.100, 0.080) == pytest.approx(25.0)
    assert lane.agreement(0.0866, 0.0866) == 0.0


@pytest.mark.parametrize("model, transistors", [(0.08, 0.0), (0.08, -0.01), (float("nan"), 0.08),
                                                (0.08, None), ("80", 0.08), (True, 0.08)])
def test_agreement_rejects_garbled_heights(model, transistors):
    with pytest.raises(ValueError):
        lane.agreement(model, transistors)


# Latency at the slowest deskew code

def test_deskew_extra_takes_the_slowest_code():
    delays = 150e-12 + 3e-12 * np.arange(128)
    assert lane.deskew_extra(delays, 25) == pytest.approx(3e-12 * 102)
    assert lane.deskew_extra(delays, 127) == 0.0
    # a code that is not the last may be the slowest
    delays[100] = delays[-1] + 5e-12
    assert lane.deskew_extra(delays, 127) == pytest.approx(5e-12)


@pytest.mark.parametrize("code", [-1, 128])
def test_deskew_extra_rejects_a_code_outside_the_table(code):
    with pytest.raises(ValueError):
        lane.deskew_extra(150e-12 + 3e-12 * np.arange(128), code)


def test_deskew_extra_rejects_a_garbled_table():
    delays = 150e-12 + 3e-12 * np.arange(128)
    delays[7] = np.nan
    with pytest.raises(ValueError):
        lane.deskew_extra(delays, 25)


# Codes from training

def result(state="run", strobe_code=13, trim=0, complete=True):
    return lane.training.TrainingResult(complete=complete, state=state, cause="none" if state == "run" else
                                        "no strobe eye", lane=3, strobe_code=strobe_code, trim=trim, codes=[25] * 8,
                                        slips=[0] * 8, checks={})


def test_trained_codes_pass_a_trained_link(monkeypatch, tmp_path):
    seen = {}

    def train(tables, skews, seed, folder):
        seen.update(skews=skews, seed=seed)
        return result()
    monkeypatch.setattr(lane.training, "train", train)
    found = lane.trained_codes(tmp_path / "tables", tmp_path / "training", 64, 64)
    assert (found.codes[lane.REFERENCE_BIT], found.strobe_code, found.trim) == (25, 13, 0)
    assert seen == {"skews": [0] * 8, "seed": lane.TRAINING_SEED}


@pytest.mark.parametrize("failed", [result(state="centre"), result(complete=False), result(strobe_code=64),
                                    result(trim=64)])
def test_trained_codes_fail_an_untrained_link(monkeypatch, tmp_path, failed):
    monkeypatch.setattr(lane.training, "train", lambda *arguments: failed)
    with pytest.raises(spice.SimulationError):
        lane.trained_codes(tmp_path / "tables", tmp_path / "training", 64, 64)


# Crossings of a toggling pattern

def changes_of(bits, origin, delay):
    """Crossing times into every bit that differs from the one before."""
    bits = np.asarray(bits)
    return np.array([origin + n * UI + delay for n in range(1, bits.size) if bits[n] != bits[n - 1]])


def test_toggling_crossings_keep_the_ends_of_alternating_bits():
    bits = np.array([0, 0, 1, 0, 1, 1, 1, 0, 1, 1, 0, 0])
    origin, delay = 0.4e-9, 176e-12
    crossings = changes_of(bits, origin, delay) + 3e-12
    kept = lane.toggling_crossings(crossings, bits, origin, delay, history=2)
    # bits 1 to 3, 2 to 4 and 6 to 8 alternate
    assert np.allclose(kept, origin + np.array([3, 4, 8]) * UI + delay + 3e-12)
    assert lane.toggling_crossings(crossings, bits, origin, delay, history=1).size == crossings.size


def test_toggling_crossings_fail_when_they_miss_the_changes():
    bits = prbs.prbs7(60)
    origin, delay = 0.4e-9, 176e-12
    crossings = changes_of(bits, origin, delay)
    with pytest.raises(spice.SimulationError):
        lane.toggling_crossings(crossings, bits, origin, delay + 3 * UI)
    with pytest.raises(spice.SimulationError):
        lane.toggling_crossings(np.array([]), bits, origin, delay)


def test_edge_phases_count_only_the_given_crossings():
    table = two_clock_table(0.3, 0.6)
    crossings = lane.sampler_crossings(table, START)
    every = lane.edge_phases(table, VDD, START)
    chosen = lane.edge_phases(table, VDD, START, crossings[::4])
    assert 0 < chosen["clk"].size < every["clk"].size
    assert lane.circular_mean(chosen["clk"]) == pytest.approx(0.3, abs=0.01)
    with pytest.raises(spice.SimulationError):
        lane.edge_phases(table, VDD, START, np.array([START - 1e-9]))
