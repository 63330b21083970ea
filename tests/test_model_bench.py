"""Tests of the model bench's block-run measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane_parts  # noqa: E402
from ranzel import prbs, spice  # noqa: E402

UI = lane_parts.UI
PS = 1e-12
VDD = 0.7


def clock(time, period, first_rise, low=0.0, high=VDD, edge=4 * PS):
    """A clock of the given period, low until its first rising edge centred on first_rise."""
    bits = 1 - prbs.clock_bits(int(time[-1] / (period / 2)) + 4)
    points = prbs.pwl(bits, period / 2, edge, low, high, first_rise - period / 2)
    times, values = zip(*points)
    return np.interp(time, times, values, left=low)


# Delays in a running clock

def test_unwrapped_delays_follow_a_step_within_a_running_clock():
    time = np.arange(0, 3e-9, 0.25 * PS)
    source = clock(time, 2 * UI, 0.3e-9, -0.1, 0.1)
    early = clock(time, 2 * UI, 0.3e-9 + 30 * PS)
    later = clock(time, 2 * UI, 0.3e-9 + 34 * PS)
    output = np.where(time < 1.5e-9, early, later)
    ends, delays = lane_parts.unwrapped_delays(time, source, output, 0.0, VDD / 2, +1, +1, 30 * PS, 2 * UI)
    assert delays[ends < 1.4e-9] == pytest.approx(np.full(np.count_nonzero(ends < 1.4e-9), 30 * PS), abs=0.1 * PS)
    assert delays[ends > 1.6e-9] == pytest.approx(np.full(np.count_nonzero(ends > 1.6e-9), 34 * PS), abs=0.1 * PS)


# Step responses

def test_launch_window_and_crossing_slope():
    time = np.arange(0, 2e-9, 0.5 * PS)
    wave = -0.1 + 0.2 * np.clip((time - 0.7e-9) / (40 * PS), 0, 1)
    grid = np.arange(0, 0.5e-9, 1 * PS)
    step, level = lane_parts.launch_window(time, wave, 0.5e-9, grid)
    assert level == pytest.approx(-0.1)
    assert step[-1] == pytest.approx(0.2)
    assert lane_parts.crossing_slope(grid, step + level) == pytest.approx(0.2 / (40 * PS), rel=1e-3)
    with pytest.raises(spice.SimulationError):
        lane_parts.launch_window(time, wave, 1.8e-9, grid)
    with pytest.raises(spice.SimulationError):
        lane_parts.crossing_slope(grid, np.full(grid.size, 0.1))


# Sampler aperture

@pytest.mark.parametrize("lag, aperture", [(7 * PS, 0.0), (3 * PS, 4 * PS)])
def test_caught_span_gives_aperture_and_lag(lag, aperture):
    phases = np.arange(-25 * PS, UI + 25 * PS, 0.5 * PS)
    # the sampler decides at clock + lag and needs the pulse aperture / 2 either side
    instant = phases + lag
    decided = ((instant >= aperture / 2) & (instant < UI - aperture / 2)).astype(int)
    found_aperture, found_lag = lane_parts.caught_span(phases, decided)
    assert found_aperture == pytest.approx(aperture, abs=0.5 * PS)
    assert found_lag == pytest.approx(lag, abs=0.25 * PS)


def test_caught_span_fails_on_a_split_or_unbounded_span():
    phases = np.arange(0, 20) * PS
    split = np.array([0, 1, 1, 0, 1, 1] + [0] * 14)
    with pytest.raises(spice.SimulationError):
        lane_parts.caught_span(phases, split)
    with pytest.raises(spice.SimulationError):
        lane_parts.caught_span(phases, np.array([1, 1, 1] + [0] * 17))
    with pytest.raises(spice.SimulationError):
        lane_parts.caught_span(phases, np.zeros(20))


# Composition by code bits

def test_compose_bits_adds_the_weights_of_set_bits():
    found = lane_parts.compose_bits(100.0, [1.0, 2.5, 4.0])
    assert found.tolist() == [100.0, 101.0, 102.5, 103.5, 104.0, 105.0, 106.5, 107.5]


# Netlist structure

CELL = """* test cell
.subckt unit_load node en vdd vss
Nsw node en vss vss nmos_lvt nfin=2 l=21n ; 2 fins
.ends
.subckt unit_group inp inn outp outn en vdd vss c=1f
Xa inp outp vdd vss unit_inv
+ nf=2
Xl outp en vdd vss unit_load
.ends
.subckt unit_bit c en vdd vss
Xi c en vdd vss unit_inv
.ends
.subckt cell inp inn c0 c1
+ outp outn vdd vss
Xbit0 c0 e0 vdd vss unit_bit
Xbit1 c1 e1 vdd vss unit_bit
X1 inp inn a1 b1 e1 vdd vss unit_group c=2f
X2 a1 b1 outp outn e0 vdd vss unit_group
.ends
"""


def test_switched_segments_follow_the_code_bits(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(CELL)
    assert lane_parts.subckt_ports(path, "cell") == ["inp", "inn", "c0", "c1", "outp", "outn", "vdd", "vss"]
    assert lane_parts.switched_segments(path, "cell") == [("X1", "inp", "a1", 1), ("X2", "a1", "outp", 0)]


def test_switched_segments_fail_without_a_driven_enable(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(CELL.replace("Xbit1 c1 e1 vdd vss unit_bit\n", ""))
    with pytest.raises(spice.SimulationError, match="no code bit"):
        lane_parts.switched_segments(path, "cell")
    with pytest.raises(spice.SimulationError):
        lane_parts.switched_segments(path, "other")


def test_connect_ties_code_and_trim_bits_and_rejects_unknown_ports():
    ports = ["inp", "code0", "code1", "t0", "t1", "vdd", "vss"]
    nets, codes, trims = lane_parts.connect(ports, {"inp": "a", "vdd": "vdd", "vss": "0"}, "vdd", code=2, trim=1)
    assert nets == "a 0 vdd vdd 0 vdd 0"
    assert (codes, trims) == (2, 2)
    with pytest.raises(spice.SimulationError):
        lane_parts.connect(ports + ["spare"], {"inp": "a", "vdd": "vdd", "vss": "0"}, "vdd", code=2, trim=1)


# Delays traced from a landmark

def landmark_wave(time, bits, delay, low, high, edge=4 * PS):
    points = prbs.pwl(np.asarray(bits), UI, edge, low, high, delay)
    times, values = zip(*points)
    return np.interp(time, times, values, left=values[0])


@pytest.mark.parametrize("delay", [37 * PS, 5.3 * UI])
@pytest.mark.parametrize("swallowed", [0, 2, 3])
def test_landmark_delays_find_a_known_delay(delay, swallowed):
    time = np.arange(0, 4e-9, 0.25 * PS)
    bits = lane_parts.path_pattern(30)
    pads = landmark_wave(time, bits, 0.4e-9, -0.1, 0.1)
    # the end swallows the first edges, as a closed strobe gate would
    late = landmark_wave(time, np.concatenate([np.full(swallowed + 1, bits[swallowed]), bits[swallowed + 1:]]),
                         0.4e-9 + delay, 0.0, VDD)
    delays, senses, polarity = lane_parts.landmark_delays(time, pads, late, 0.0, VDD / 2)
    assert polarity == 1 and senses[0] == 1
    assert delays == pytest.approx(np.full(delays.size, delay), abs=0.1 * PS)


def test_landmark_survives_a_runt_in_the_preamble():
    time = np.arange(0, 4e-9, 0.25 * PS)
    bits = lane_parts.path_pattern(30)
    pads = landmark_wave(time, bits, 0.4e-9, -0.1, 0.1)
    delay = 300 * PS
    late = landmark_wave(time, bits, 0.4e-9 + delay, 0.0, VDD)
    # squeeze the first pulse into a runt 2 ps wide, as a lossy line and a slow cell would
    begin = 0.4e-9 + delay
    late[(time > begin + UI + 4 * PS) & (time < begin + 3 * UI + 4 * PS)] = 0.0
    late[(time > begin + 2 * UI + 20 * PS) & (time < begin + 2 * UI + 22 * PS)] = VDD
    delays, senses, polarity = lane_parts.landmark_delays(time, pads, late, 0.0, VDD / 2)
    assert polarity == 1 and senses[0] == 1
    assert delays == pytest.approx(np.full(delays.size, delay), abs=0.1 * PS)


@pytest.mark.parametrize("invert", [False, True])
def test_edge_delays_through_an_inverting_path(invert):
    time = np.arange(0, 4e-9, 0.25 * PS)
    bits = lane_parts.path_pattern(30)
    pads = landmark_wave(time, bits, 0.4e-9, -0.1, 0.1)
    delay = 300 * PS
    out_bits = 1 - bits if invert else bits
    end = landmark_wave(time, out_bits, 0.4e-9 + delay, 0.0, VDD)
    rise = lane_parts.edge_delays(time, pads, end, 0.0, VDD / 2, +1, +1)
    fall = lane_parts.edge_delays(time, pads, end, 0.0, VDD / 2, -1, -1)
    # an inverting path's rising output comes from a falling pad edge a UI after the rising one
    expected = delay + UI if invert else delay
    assert rise == pytest.approx(np.full(rise.size, expected), abs=0.1 * PS)
    assert fall == pytest.approx(np.full(fall.size, expected), abs=0.1 * PS)


def shifted_wave(time, bits, start, low, high, shifts, edge=4 * PS):
    """NRZ wave of bits with the transition at bit boundary k moved by shifts[k]."""
    wave = np.full(time.size, high if bits[0] else low, dtype=float)
    for k in np.flatnonzero(np.diff(bits)) + 1:
        moment = start + k * UI + shifts.get(int(k), 0.0)
        step = np.clip((time - moment) / edge + 0.5, 0.0, 1.0)
        wave += (high - low) * (int(bits[k]) - int(bits[k - 1])) * step
    return wave


def test_path_pattern_has_a_wide_landmark_pulse():
    assert lane_parts.path_pattern(12).tolist() == [1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1]
    bits = lane_parts.path_pattern(40)
    landmark = lane_parts.LANDMARK_BIT
    assert bits[landmark - 3:landmark].tolist() == [0, 0, 0]
    assert bits[landmark:landmark + lane_parts.LANDMARK_WIDTH].tolist() == [1] * lane_parts.LANDMARK_WIDTH


@pytest.mark.parametrize("invert", [False, True])
def test_edge_delays_leave_out_the_settling_edges(invert):
    time = np.arange(0, 4e-9, 0.25 * PS)
    bits = lane_parts.path_pattern(34)
    pads = landmark_wave(time, bits, 0.4e-9, -0.1, 0.1)
    delay = 300 * PS
    # the pause moves the first edges after the landmark at the end, alternately later and earlier
    landmark = lane_parts.LANDMARK_BIT
    boundaries = [landmark] + [landmark + lane_parts.LANDMARK_WIDTH + k for k in range(lane_parts.SETTLING_EDGES - 1)]
    shifts = {boundary: (-1) ** k * (8 - k / 2) * PS for k, boundary in enumerate(boundaries)}
    end = shifted_wave(time, 1 - bits if invert else bits, 0.4e-9 + delay, 0.0, VDD, shifts)
    expected = delay + UI if invert else delay
    for sense in (+1, -1):
        found = lane_parts.edge_delays(time, pads, end, 0.0, VDD / 2, sense, sense)
        assert found.size >= lane_parts.STEADY_EDGES
        assert found == pytest.approx(np.full(found.size, expected), abs=0.1 * PS)

    # kept in, the settling edges move the delays
    every = np.concatenate([lane_parts.edge_delays(time, pads, end, 0.0, VDD / 2, sense, sense, settling=0)
                            for sense in (+1, -1)])
    assert np.abs(every - expected).max() > 5 * PS


def test_steady_delays_drop_the_settling_edges_and_need_both_senses():
    settling = lane_parts.SETTLING_EDGES
    senses = np.resize([1, -1], settling + 4)
    delays = np.concatenate([np.full(settling, 9.0), [5.0, 6.0, 5.5, 6.5]]) * PS
    kept, kept_senses = lane_parts.steady_delays("path", delays, senses)
    assert kept == pytest.approx(np.array([5.0, 6.0, 5.5, 6.5]) * PS)
    assert kept_senses.tolist() == [1, -1, 1, -1]
    with pytest.raises(spice.SimulationError, match="fewer than"):
        lane_parts.steady_delays("path", delays[:-1], senses[:-1])
    with pytest.raises(spice.SimulationError, match="fewer than"):
        lane_parts.steady_delays("path", [], [])


def test_landmark_delays_fail_without_a_gap_or_on_late_settling():
    time = np.arange(0, 4e-9, 0.25 * PS)
    pads = clock(time, 2 * UI, 0.5e-9, -0.1, 0.1)
    with pytest.raises(spice.SimulationError, match="landmark"):
        lane_parts.landmark_delays(time, pads, clock(time, 2 * UI, 0.6e-9), 0.0, VDD / 2)
    bits = lane_parts.path_pattern(30)
    pads = landmark_wave(time, bits, 0.4e-9, -0.1, 0.1)
    with pytest.raises(spice.SimulationError, match="lost"):
        lost = bits.copy()
        lost[12] = lost[11]
        lane_parts.landmark_delays(time, pads, landmark_wave(time, lost, 0.45e-9, 0.0, VDD), 0.0, VDD / 2)
    bits = lane_parts.path_pattern(30)
    pads = landmark_wave(time, bits, 0.4e-9, -0.1, 0.1)
    late = landmark_wave(time, bits, 0.5e-9, 0.0, VDD)
    late[(time > 0.45e-9) & (time < 0.46e-9)] = 0.0
    with pytest.raises(spice.SimulationError, match="settling"):
        lane_parts.landmark_delays(time, pads, late, 0.0, VDD / 2)


def test_compose_cell_from_complementary_codes():
    segments = [("A", "i", "a", 1), ("B", "a", "b", 0), ("C", "b", "o", 0)]
    # at code 2, A is loaded; at code 1, B and C are
    first = {"A": {1: 12.0, -1: 13.0}, "B": {1: 5.0, -1: 5.5}, "C": {1: 4.0, -1: 4.0}}
    second = {"A": {1: 10.0, -1: 10.0}, "B": {1: 6.0, -1: 7.5}, "C": {1: 4.5, -1: 5.0}}
    moved = lane_parts.compose_cell(segments, first, 2, second, 1, 2)
    # weights: bit 1 = 2 (rising) or 3 (falling), bit 0 = 1.5 or 3
    assert moved[1].tolist() == [-2.0, -0.5, 0.0, 1.5]
    assert moved[-1].tolist() == [-3.0, 0.0, 0.0, 3.0]
    with pytest.raises(spice.SimulationError):
        lane_parts.compose_cell(segments, first, 2, second, 2, 2)


def test_compose_deskew_from_taps_multiplexers_and_join():
    # even taps at 0, 20, 40 ... ps and odd taps at 10, 30 ... ps after the fine output
    even = [(k, f"t{2 * k}", f"e{k}") for k in range(8)]
    odd = [(k, f"t{2 * k + 1}", f"o{k}") for k in range(8)]
    structure = {"muxes": {"ev": even, "od": odd}, "joins": {"outp": ["ev", "od"], "outn": ["ev", "od"]}}
    # coarse j selects even tap j // 2 and odd tap (j - 1) // 2, so the later tap is tap j
    selects = {j: {f"e{j // 2}", f"o{max(j - 1, 0) // 2}"} for j in range(16)}
    senses = np.array([1, -1, 1, -1])
    reference = 8 << 3

    def wave(value, polarity=1):
        return np.full(4, value), senses, polarity

    parts = {f"t{k}": wave(10e-12 * k, 1 if k % 2 else -1) for k in range(16)}
    # at the reference, coarse 8: even tap t8, odd tap t7; multiplexers 5 ps, join 3 ps
    parts["ev"] = wave(80e-12 + 5e-12)
    parts["od"] = wave(70e-12 + 5e-12)
    parts["outp"] = parts["outn"] = wave(85e-12 + 3e-12)
    fine = {1: np.arange(8) * 2e-12, -1: np.arange(8) * 2.2e-12}
    flat = {index: {1: 30e-12, -1: 30e-12} for index in range(8)}
    moved = lane_parts.compose_deskew(structure, parts, selects, [3, 4, 5, 6], fine, [0, 1, 2], flat, reference)
    assert moved[reference] == pytest.approx(0.0, abs=1e-18)
    # one coarse step is one tap, 10 ps; the fine steps average 2.1 ps
    assert moved[(9 << 3)] == pytest.approx(10e-12, abs=1e-16)
    assert moved[(8 << 3) + 3] == pytest.approx(3 * 2.1e-12, abs=1e-16)
    # coarse 0 selects taps 0 and 1, so waits for tap 1
    assert moved[0] == pytest.approx(-70e-12, abs=1e-16)
    with pytest.raises(spice.SimulationError):
        lane_parts.compose_deskew(structure, parts, {**selects, 3: {"e1"}}, [3, 4, 5, 6], fine, [0, 1, 2], flat,
                                  reference)


@pytest.mark.parametrize("sense", [1, -1])
def test_compose_deskew_moves_a_multiplexer_by_its_position(sense):
    even = [(k, f"t{2 * k}", f"e{k}") for k in range(8)]
    odd = [(k, f"t{2 * k + 1}", f"o{k}") for k in range(8)]
    structure = {"muxes": {"ev": even, "od": odd}, "joins": {"outp": ["ev", "od"], "outn": ["ev", "od"]}}
    selects = {j: {f"e{j // 2}", f"o{max(j - 1, 0) // 2}"} for j in range(16)}
    senses = np.array([1, -1, 1, -1])

    def wave(value, polarity=1):
        return np.full(4, value), senses, polarity

    parts = {f"t{k}": wave(10e-12 * k) for k in range(16)}
    parts.update({"ev": wave(85e-12), "od": wave(75e-12), "outp": wave(88e-12), "outn": wave(88e-12)})
    fine = {1: np.zeros(8), -1: np.zeros(8)}
    # position 5 of either multiplexer is 4 ps slower than position 4 for one tap sense only
    positions = {index: {1: 30e-12, -1: 30e-12} for index in range(8)}
    positions[5][sense] = 34e-12
    moved = lane_parts.compose_deskew(structure, parts, selects, [3, 4, 5, 6], fine, [0, 1, 2], positions, 8 << 3)
    # coarse 10 waits for even tap 10 through position 5: 20 ps later, plus 4 ps for one input sense of two
    assert moved[10 << 3] == pytest.approx(20e-12 + 2e-12, abs=1e-16)


DESKEW = """* test deskew cell
.subckt t_inv in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2 l=21n ; 2 fins
.ends
.subckt t_load node en vdd vss cap=1f
Nsw node en vss vss nmos_lvt nfin=2 l=21n ; 2 fins
.ends
.subckt t_mux t0 e0 t1 e1 outb vdd vss
Np outb t0 vdd vdd pmos_lvt nfin=2 l=21n ; 2 fins
.ends
.subckt t_join a b out vdd vss
Np out a vdd vdd pmos_lvt nfin=2 l=21n ; 2 fins
.ends
.subckt t_decode c1 e0 e1 o0 o1 vdd vss
Np e0 c1 vdd vdd pmos_lvt nfin=1 l=21n ; 1 fin
.ends
.subckt dly inp inn c0 c1 outp outn vdd vss
Xdec c1 e0 e1 o0 o1 vdd vss t_decode
Xip inp ap vdd vss t_inv
Xlp ap c0 vdd vss t_load
Xk1p ap k1p vdd vss t_inv
Xk2p k1p k2p vdd vss t_inv
Xin inn an vdd vss t_inv
Xln an c0 vdd vss t_load
Xk1n an k1n vdd vss t_inv
Xk2n k1n k2n vdd vss t_inv
Xevp k1n e0 k2p e1 evp vdd vss t_mux
Xodp k1p o0 k2n o1 odp vdd vss t_mux
Xevn k1p e0 k2n e1 evn vdd vss t_mux
Xodn k1n o0 k2p o1 odn vdd vss t_mux
Xjp evp odp outp vdd vss t_join
Xjn evn odn outn vdd vss t_join
.ends
"""


def test_deskew_structure_finds_fine_section_taps_and_joins(tmp_path):
    path = tmp_path / "dly.sp"
    path.write_text(DESKEW)
    found = lane_parts.deskew_structure(path)
    assert found["fine"] == {0: ["ap", "an"]}
    assert found["fine_out"] == {"p": "k1p", "n": "k1n"}
    assert found["walks"]["p"] == ["inp", "ap", "k1p", "k2p"]
    assert found["muxes"]["evp"] == [(0, "k1n", "e0"), (1, "k2p", "e1")]
    assert (found["mux_model"], found["join_model"]) == ("t_mux", "t_join")
    assert found["joins"] == {"outp": ["evp", "odp"], "outn": ["evn", "odn"]}
    assert found["decoder"][0] == "Xdec"


def test_deskew_structure_fails_without_joins(tmp_path):
    path = tmp_path / "dly.sp"
    path.write_text(DESKEW.replace("Xjn evn odn outn vdd vss t_join\n", ""))
    with pytest.raises(spice.SimulationError, match="joins"):
        lane_parts.deskew_structure(path)


def test_slice_without_deser_drops_it_and_keeps_its_pin_charge(tmp_path, monkeypatch):
    (tmp_path / "rx_bit.sp").write_text((lane_parts.ASSEMBLIES / "rx_bit.sp").read_text())
    monkeypatch.setattr(lane_parts, "ASSEMBLIES", tmp_path)
    text = lane_parts.slice_without_deser({"deser_clk": 0.14e-15, "c2": 0.7e-15, "c4": 1.4e-15}, 0.7)
    assert " deser" not in text and ".subckt rx_bit_front " in text
    assert "d0" not in text.splitlines()[0]
    assert "Cdeser_clk clk vss 2e-16" in text and "Cdeser_c4b c4b vss 2e-15" in text
    (tmp_path / "rx_bit.sp").write_text((lane_parts.ASSEMBLIES / "rx_bit.sp").read_text().replace(" deser\n", " sampler\n"))
    with pytest.raises(spice.SimulationError):
        lane_parts.slice_without_deser({"deser_clk": 0.14e-15, "c2": 0.7e-15, "c4": 1.4e-15}, 0.7)


# The model bench's verdict over the seeds

def model_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Result:
    def __init__(self, codes, strobe_code, trim, trained=True):
        self.codes, self.strobe_code, self.trim, self.trained = codes, strobe_code, trim, trained
        self.state, self.cause = ("run", "none") if trained else ("error", "no deskew eye")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_judge_and_worst_over_seeds_in_either_order(order):
    from model import tables, timing
    bench = model_bench()
    made = tables.case(data_delay=200 * PS + np.arange(128) * 3 * PS, strobe_rise=650 * PS, strobe_fall=650 * PS,
                       eye_start=10 * PS, eye_width=50 * PS)
    contours = np.zeros((8, 2, 2))
    contours[..., 0], contours[..., 1] = 20 * PS, 30 * PS
    found = timing.Timing(0.0, made["eye"] * 1e-15, contours, None, 0.0)
    centred = [tables.skew_for_centre(made, bit, 64, 5, 3) for bit in range(8)]
    off = list(centred)
    off[4] += 3000
    results = {order[0]: (centred, Result([64] * 8, 5, 3)), order[1]: (off, Result([64] * 8, 5, 3))}
    rows = bench.judge(found, made, results)
    residual, margin, failed = bench.worst(rows)
    assert residual == pytest.approx(3000 / 78125, abs=1e-6)
    # centred at 35 ps in a contour from 20 to 50 ps: 30 ps; 3 ps off: 24 ps
    assert margin == pytest.approx(24e-12 / UI, abs=1e-6)
    assert failed == 0

    results[order[1]] = (off, Result([0] * 8, 0, 0, trained=False))
    residual, margin, failed = bench.worst(bench.judge(found, made, results))
    assert (residual, margin, failed) == (0.5, -0.5, 1)
    with pytest.raises(spice.SimulationError):
        bench.worst([])
