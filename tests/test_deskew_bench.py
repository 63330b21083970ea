"""Deskew bench measurements and schedule"""

import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deskew  # noqa: E402
from ranzel import spice  # noqa: E402

VDD = 0.7
PS = 1e-12

# Two inverters from the input, a NAND gated by a static enable, and a decoder inverter
NETLIST = """* test cell
.subckt tinv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Nn y a vss vss nmos_lvt nfin=2 l=21n
.ends
.subckt tnand a b y vdd vss
Npa y a vdd vdd pmos_lvt nfin=1 l=21n
Npb y b vdd vdd pmos_lvt nfin=1 l=21n
Nna y a m vss nmos_lvt nfin=2 l=21n
Nnb m b vss vss nmos_lvt nfin=2 l=21n
.ends
.subckt dly inp inn c0 outp outn vdd vss
X1 inp s1 vdd vss tinv
X2 s1 s2 vdd vss tinv
Xg s2 en g vdd vss tnand
Xd c0 en vdd vss tinv
X3 g outp vdd vss tinv
X4 inn outn vdd vss tinv
.ends
"""


# Netlist structure

def test_data_nets_are_stage_outputs_only():
    print("stage nets of a small cell")
    nets = deskew.data_nets(NETLIST)
    assert nets == ["g", "outn", "outp", "s1", "s2"]
    assert "xg.m" not in nets and "en" not in nets


def test_data_nets_fail_without_the_cell():
    with pytest.raises(spice.SimulationError):
        deskew.data_nets(NETLIST.replace(".subckt dly ", ".subckt other "))


def test_chain_levels_follow_the_inverters_from_each_input():
    levels = deskew.chain_levels(NETLIST, VDD)
    assert levels["s1"] == pytest.approx(VDD)
    assert levels["s2"] == pytest.approx(0.0)
    assert levels["outn"] == pytest.approx(0.0)
    assert "g" not in levels and "outp" not in levels


# Raw files

def write_raw(path, names, rows, points=None):
    header = [f"Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_raw_file_reads_back(tmp_path):
    path = tmp_path / "wave.raw"
    write_raw(path, ["time", "v(a)", "v(b)"], [(0.0, 1.0, 2.0), (1e-12, 3.0, 4.0)])
    table = deskew.read_raw(path)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"].tolist() == [2.0, 4.0]


def test_raw_file_short_of_data_fails(tmp_path):
    path = tmp_path / "wave.raw"
    write_raw(path, ["time", "v(a)"], [(0.0, 1.0), (1e-12, 3.0)], points=3)
    with pytest.raises(spice.SimulationError):
        deskew.read_raw(path)


def test_text_file_is_not_a_raw_file(tmp_path):
    path = tmp_path / "wave.raw"
    path.write_text("time v(a)\n0 1\n")
    with pytest.raises(spice.SimulationError):
        deskew.read_raw(path)


# Schedule

def test_sweep_measures_every_code_and_each_coarse_start_and_end_both_ways():
    print("sweep schedule")
    launches, changes, measured, coarse_changes, stop = deskew.sweep_schedule()
    assert sorted(measured) == list(range(deskew.CODES))
    assert all(np.diff(launches) >= deskew.UI - 1e-15) and stop > launches[-1]
    assert all(np.diff([time for time, _ in changes]) > 0)
    for code in range(deskew.CODES):
        indices = measured[code]
        if code % deskew.FINE in (0, deskew.FINE - 1):
            assert len(indices) == 2 and (indices[1] - indices[0]) % 2 == 1
        else:
            assert len(indices) == 1
    assert len(coarse_changes) == 2 * (deskew.COARSE - 1)


def test_fine_order_is_a_gray_path_from_zero_to_the_top():
    order = deskew.FINE_ORDER
    assert sorted(order) == list(range(deskew.FINE))
    assert order[0] == 0 and order[-1] == deskew.FINE - 1
    assert all(bin(old ^ new).count("1") == 1 for old, new in zip(order, order[1:]))


def test_fine_spacing_keeps_the_change_between_edges():
    for bit, (enter, leave) in deskew.FINE_WINDOWS.items():
        change, spacing = deskew.fine_spacing(bit)
        assert change >= leave
        assert spacing + enter >= change + deskew.CODE_EDGE + deskew.FINE_SETTLE[bit]
        assert spacing >= deskew.UI


def test_each_code_is_set_before_its_edges_and_held_until_they_leave():
    launches, changes, measured, _, _ = deskew.sweep_schedule()
    times = np.array([time for time, _ in changes])
    codes = [code for _, code in changes]

    def code_at(time):
        return codes[int(np.searchsorted(times, time, side="right")) - 1]

    for code, indices in measured.items():
        coarse = code // deskew.FINE
        for index in indices:
            launch = launches[index]
            assert code_at(launch + deskew.linear(-1, deskew.TAP_EARLIEST)) // deskew.FINE == coarse
            for bit, (_, leave) in deskew.FINE_WINDOWS.items():
                assert (code_at(launch + leave - 1e-15) ^ code) >> bit & 1 == 0
            for time, old, new in zip(times[1:], codes, codes[1:]):
                if time < launch - 1e-9 or time > launch + 1e-9:
                    continue
                for bit, (enter, leave) in deskew.FINE_WINDOWS.items():
                    if (old ^ new) >> bit & 1:
                        settled = time + deskew.CODE_EDGE + deskew.FINE_SETTLE[bit] <= launch + enter + 1e-15
                        assert settled or time >= launch + leave, f"code {code}: bit {bit} changes at {time * 1e9:.3f} ns"
                if old // deskew.FINE != new // deskew.FINE:
                    late = time >= launch + deskew.linear(coarse, deskew.OUTPUT_LATEST)
                    early = (time + deskew.ENABLE_OFF <= launch + deskew.linear(coarse - 2, deskew.TAP_EARLIEST)
                             and time + deskew.ENABLE_ON <= launch + deskew.linear(coarse, deskew.TAP_EARLIEST))
                    assert late or early, f"code {code}: a coarse change at {time * 1e9:.3f} ns"


def test_fine_bits_return_before_each_coarse_step_up():
    _, changes, _, _, _ = deskew.sweep_schedule()
    ups = [(old, new) for (_, new), (_, old) in zip(changes[1:], changes) if new // deskew.FINE == old // deskew.FINE + 1]
    assert len(ups) == deskew.COARSE - 1
    assert all(old % deskew.FINE == new % deskew.FINE == deskew.FINE_ORDER[0] for old, new in ups)


def test_every_boundary_is_crossed_up_with_edges_running():
    launches, changes, _, _, _ = deskew.sweep_schedule()
    launches = np.array(launches)
    ups = [time for (time, new), (_, old) in zip(changes[1:], changes) if new // deskew.FINE == old // deskew.FINE + 1]
    assert len(ups) == deskew.COARSE - 1
    for time in ups:
        assert np.any((launches < time) & (launches > time - deskew.UI))
        assert np.any((launches > time) & (launches < time + deskew.UI))


def test_sweep_then_crosses_every_boundary_down():
    _, changes, _, _, _ = deskew.sweep_schedule()
    codes = [code for _, code in changes]
    tail = codes[codes.index(deskew.CODES - 1) + 1:]
    downs = [(old, new) for old, new in zip([deskew.CODES - 1] + tail[:-1], tail) if old - new == 1]
    assert sorted(new for _, new in downs) == list(range(deskew.FINE - 1, deskew.CODES - 1, deskew.FINE))


def test_coarse_gap_leaves_room_for_the_enables():
    for coarse in range(deskew.COARSE - 1):
        step, launch = deskew.coarse_gap(coarse)
        assert step >= deskew.linear(coarse, deskew.OUTPUT_LATEST)
        assert launch - step + deskew.linear(coarse - 1, deskew.TAP_EARLIEST) >= deskew.ENABLE_OFF
        assert launch - step + deskew.linear(coarse + 1, deskew.TAP_EARLIEST) >= deskew.ENABLE_ON
        assert launch >= deskew.UI


def test_quiet_spans_leave_out_the_settling_after_coarse_changes():
    settle = deskew.COARSE_SETTLE
    spans = deskew.quiet_spans(0.0, 3e-9, [1e-9, 1e-9 + settle / 2, 2.5e-9])
    assert spans == [(0.0, 1e-9), (1e-9 + 1.5 * settle, 2.5e-9), (2.5e-9 + settle, 3e-9)]
    assert deskew.quiet_spans(0.0, 1e-9, []) == [(0.0, 1e-9)]


def test_code_sources_hold_each_bit():
    lines = deskew.code_sources([(0.0, 5), (1e-9, 6)], VDD).splitlines()
    assert len(lines) == deskew.BITS
    assert lines[0].startswith("Vc0 c0 0 pwl(0 0.7 1e-09 0.7")
    assert lines[1].startswith("Vc1 c1 0 pwl(0 0 1e-09 0")
    assert lines[2] == "Vc2 c2 0 pwl(0 0.7)"


# Delays

def clock(launches, delay_rise, delay_fall, step=0.25e-12, edge=10e-12):
    """Input and output pairs for edges at the launch times, rising first."""
    time = np.arange(0, launches[-1] + 0.5e-9, step)

    def wave(shifts):
        points = [(0.0, 0.0)]
        level = 0.0
        for index, launch in enumerate(launches):
            centre = launch + shifts[index]
            points += [(centre - edge / 2, level), (centre + edge / 2, VDD - level)]
            level = VDD - level
        times, values = zip(*points)
        return np.interp(time, times, values)

    rises = [delay_rise if index % 2 == 0 else delay_fall for index in range(len(launches))]
    dinp = wave([0.0] * len(launches))
    doutp = wave(rises)
    return time, {"dinp": dinp, "dinn": VDD - dinp, "doutp": doutp, "doutn": VDD - doutp}


LAUNCHES = [300e-12 + k * deskew.UI for k in range(6)]


def test_edge_delays_of_a_known_copy():
    print("edge delays of a delayed copy")
    time, table = clock(LAUNCHES, 120 * PS, 126 * PS)
    delays, senses = deskew.edge_delays(time, table, LAUNCHES)
    assert delays[0::2] == pytest.approx(np.full(3, 120 * PS), abs=0.05 * PS)
    assert delays[1::2] == pytest.approx(np.full(3, 126 * PS), abs=0.05 * PS)
    assert senses.tolist() == [1, -1, 1, -1, 1, -1]


def test_edge_delays_fail_on_a_lost_edge():
    time, table = clock(LAUNCHES, 120 * PS, 120 * PS)
    table["doutp"] = np.where(time > 700e-12, table["doutp"][np.searchsorted(time, 700e-12)], table["doutp"])
    table["doutn"] = VDD - table["doutp"]
    with pytest.raises(spice.SimulationError):
        deskew.edge_delays(time, table, LAUNCHES)


def test_code_delays_average_both_edges_and_report_their_gap():
    delays = np.array([100, 104, 107, 110]) * PS
    senses = np.array([1, -1, 1, -1])
    measured = {code: [3] for code in range(deskew.CODES)}
    measured.update({0: [0, 1], 1: [2]})
    mean, gap = deskew.code_delays(delays, senses, measured)
    assert mean[0] == pytest.approx(102 * PS)
    assert mean[1] == pytest.approx(107 * PS)
    assert gap == pytest.approx(4 * PS)


def test_code_delays_need_opposite_edges():
    measured = {code: [0] for code in range(deskew.CODES)}
    measured[5] = [0, 2]
    with pytest.raises(spice.SimulationError):
        deskew.code_delays(np.array([1.0, 2.0, 3.0]) * PS, np.array([1, -1, 1]), measured)


@pytest.mark.parametrize("order", [1, -1])
def test_code_figures_pick_the_largest_and_smallest_step(order):
    mean = np.cumsum(np.full(deskew.CODES, 3 * PS))
    mean[40:] += 2 * PS * order
    mean[90:] -= 1 * PS * order
    figures = deskew.code_figures(mean)
    big, small = (39, 89) if order > 0 else (89, 39)
    assert figures["step_max_code"] == big and figures["step_min_code"] == small
    assert figures["step_max"] == pytest.approx((5 if order > 0 else 4) * PS)
    assert figures["step_min"] == pytest.approx((2 if order > 0 else 1) * PS)
    assert figures["range"] == pytest.approx(mean[-1] - mean[0])


def test_code_figures_fail_on_a_short_table():
    with pytest.raises(ValueError):
        deskew.code_figures(np.zeros(deskew.CODES - 1))


# Pulses, glitches and edges

def test_glitch_count_is_zero_for_a_clean_copy():
    time, table = clock(LAUNCHES, 120 * PS, 120 * PS)
    assert deskew.glitch_count(time, table, LAUNCHES, VDD) == 0


def test_glitch_count_finds_a_runt_and_an_extra_pulse():
    print("a runt and a glitch at the outputs")
    time, table = clock(LAUNCHES, 120 * PS, 120 * PS)

    # A dip through mid-rail that misses 20 %: two crossings too many and one short swing
    dip = (time > 460e-12) & (time < 470e-12)
    table["doutp"] = table["doutp"].copy()
    table["doutp"][dip] = 0.25
    assert deskew.glitch_count(time, table, LAUNCHES, VDD) == 3

    # A full-swing spike on the other pin: two crossings more
    spike = (time > 700e-12) & (time < 712e-12)
    table["doutn"] = table["doutn"].copy()
    table["doutn"][spike] = VDD - table["doutn"][spike]
    assert deskew.glitch_count(time, table, LAUNCHES, VDD) == 5


def test_glitch_count_needs_settled_outputs():
    time, table = clock(LAUNCHES, 120 * PS, 120 * PS)
    table["doutp"] = np.full_like(time, VDD / 2)
    with pytest.raises(spice.SimulationError):
        deskew.glitch_count(time, table, LAUNCHES, VDD)


def ramp_wave(time, edges):
    points = [(0.0, 0.0)]
    level = 0.0
    for start, width in edges:
        points += [(start, level), (start + width / 0.6, VDD - level)]
        level = VDD - level
    times, values = zip(*points)
    return np.interp(time, times, values)


@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_edge_names_its_net(slow_first):
    time = np.arange(0, 1e-9, 0.1e-12)
    fast = ramp_wave(time, [(100e-12, 10e-12), (300e-12, 10e-12)])
    slow = ramp_wave(time, [(100e-12, 10e-12), (300e-12, 20e-12)])
    table = {"a": slow, "b": fast} if slow_first else {"a": fast, "b": slow}
    edge, net = deskew.slowest_edge(time, table, ["a", "b"], VDD, [(0.0, 1e-9)])
    assert edge == pytest.approx(20e-12, rel=0.02)
    assert net == ("a" if slow_first else "b")


def test_slowest_edge_skips_the_settling_spans():
    time = np.arange(0, 1e-9, 0.1e-12)
    wave = ramp_wave(time, [(100e-12, 10e-12), (300e-12, 40e-12), (600e-12, 12e-12)])
    edge, _ = deskew.slowest_edge(time, {"a": wave}, ["a"], VDD, [(0.0, 250e-12), (450e-12, 1e-9)])
    assert edge == pytest.approx(12e-12, rel=0.02)


def test_slowest_edge_fails_when_nothing_switched():
    time = np.arange(0, 1e-9, 0.1e-12)
    with pytest.raises(spice.SimulationError):
        deskew.slowest_edge(time, {"a": np.zeros_like(time)}, ["a"], VDD, [(0.0, 1e-9)])


def test_short_swing_is_found_outside_the_settling_spans_only():
    time = np.arange(0, 1e-9, 0.1e-12)
    short = np.interp(time, [0, 100e-12, 110e-12, 200e-12, 210e-12], [0, 0, 0.5, 0.5, 0])
    assert deskew.incomplete_swings(time, {"a": short}, ["a"], VDD, [(0.0, 1e-9)]) == ["a"]
    assert deskew.incomplete_swings(time, {"a": short}, ["a"], VDD, [(0.0, 90e-12), (300e-12, 1e-9)]) == []
