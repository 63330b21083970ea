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


# A cell with switched loads on two stages and a selection of two taps
TAPS = """* tap cell
.subckt tinv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Nn y a vss vss nmos_lvt nfin=2 l=21n
.ends
.subckt tload node en vdd vss
Nsw bottom en vss vss nmos_lvt nfin=2 l=21n
Cload node bottom 1f
.ends
.subckt tsel t0 e0 t1 e1 t2 e2 out vdd vss
Na out t0 x vss nmos_lvt nfin=1 l=21n
Nb x e0 vss vss nmos_lvt nfin=1 l=21n
Nc out t1 y vss nmos_lvt nfin=1 l=21n
Nd y e1 vss vss nmos_lvt nfin=1 l=21n
Np out vss vdd vdd pmos_lvt nfin=1 l=21n
.ends
.subckt dly inp inn c0 c1 c2 en0 en1 outp outn vdd vss
X1 inp a vdd vss tinv
X2 a b vdd vss tinv
X3 b c vdd vss tinv
Xl0 b c0 vdd vss tload
Xl1 a c1 vdd vss tload
Xl2 a c2 vdd vss tload
Xs c en1 a en0 vss vss outp vdd vss tsel
X4 inn outn vdd vss tinv
.ends
"""


def test_stage_depths_count_gates_from_the_inputs():
    depths = deskew.stage_depths(TAPS)
    assert (depths["a"], depths["b"], depths["c"]) == (1, 2, 3)
    assert depths["outn"] == 1 and "c0" not in depths


def test_fine_loads_are_the_nets_beside_each_code_pin():
    print("switched loads and selections of a small cell")
    assert deskew.fine_loads(TAPS) == {0: ["b"], 1: ["a"], 2: ["a"]}


def test_fine_loads_fail_on_a_bit_with_no_load():
    with pytest.raises(spice.SimulationError):
        deskew.fine_loads(TAPS.replace("Xl1 a c1", "Xl1 a c0"))


def test_selections_order_the_taps_by_depth_and_skip_rails():
    taps, enables = deskew.selections(TAPS, positions=2)
    assert taps == [["a"], ["c"]]
    assert enables == ["en0", "en1"]


def test_selections_fail_on_a_wrong_tap_count():
    with pytest.raises(spice.SimulationError):
        deskew.selections(TAPS)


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

# Timings close to the cell's at ss_hot and at ff_cold
SLOW = deskew.Timing({0: 77 * PS, 1: 69 * PS, 2: 51 * PS}, {0: 113 * PS, 1: 109 * PS, 2: 92 * PS},
                     tuple((77 + 23 * tap) * PS for tap in range(deskew.COARSE + 1)),
                     tuple((210 + 23 * coarse) * PS for coarse in range(deskew.COARSE)), 154 * PS, 162 * PS)
FAST = deskew.Timing({0: 45 * PS, 1: 41 * PS, 2: 32 * PS}, {0: 62 * PS, 1: 60 * PS, 2: 50 * PS},
                     tuple((45 + 11 * tap) * PS for tap in range(deskew.COARSE + 1)),
                     tuple((110 + 11 * coarse) * PS for coarse in range(deskew.COARSE)), 70 * PS, 80 * PS)
TIMINGS = pytest.mark.parametrize("timing", [SLOW, FAST], ids=["slow", "fast"])


@TIMINGS
def test_sweep_measures_every_code_and_each_coarse_start_and_end_both_ways(timing):
    print("sweep schedule")
    launches, changes, measured, coarse_changes, stop = deskew.sweep_schedule(timing)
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


def test_a_faster_corner_sweeps_in_less_time():
    assert deskew.sweep_schedule(FAST)[-1] < 0.9 * deskew.sweep_schedule(SLOW)[-1]


def test_fine_order_is_a_gray_path_from_zero_to_the_top():
    order = deskew.FINE_ORDER
    assert sorted(order) == list(range(deskew.FINE))
    assert order[0] == 0 and order[-1] == deskew.FINE - 1
    assert all(bin(old ^ new).count("1") == 1 for old, new in zip(order, order[1:]))


@TIMINGS
def test_fine_spacing_keeps_the_change_between_edges(timing):
    for bit in range(deskew.FINE_BITS):
        change, spacing = deskew.fine_spacing(bit, timing)
        assert change >= timing.leave[bit]
        assert spacing + timing.enter[bit] >= change + deskew.CODE_EDGE + deskew.FINE_SETTLE[bit]
        assert spacing >= deskew.UI


def test_fine_spacing_follows_the_corner():
    slow = deskew.Timing({0: 40 * PS}, {0: 200 * PS}, (), (), 0.0, 0.0)
    change, spacing = deskew.fine_spacing(0, slow)
    assert change == pytest.approx(200 * PS + deskew.MARGIN)
    assert spacing == pytest.approx(change + deskew.CODE_EDGE + deskew.FINE_SETTLE[0] - 40 * PS)


@TIMINGS
def test_each_code_is_set_before_its_edges_and_held_until_they_leave(timing):
    launches, changes, measured, _, _ = deskew.sweep_schedule(timing)
    times = np.array([time for time, _ in changes])
    codes = [code for _, code in changes]

    def code_at(time):
        return codes[int(np.searchsorted(times, time, side="right")) - 1]

    for code, indices in measured.items():
        coarse = code // deskew.FINE
        for index in indices:
            launch = launches[index]
            assert code_at(launch + timing.tap(-1)) // deskew.FINE == coarse
            for bit in range(deskew.FINE_BITS):
                assert (code_at(launch + timing.leave[bit] - 1e-15) ^ code) >> bit & 1 == 0
            for time, old, new in zip(times[1:], codes, codes[1:]):
                if time < launch - 1e-9 or time > launch + 1e-9:
                    continue
                for bit in range(deskew.FINE_BITS):
                    if (old ^ new) >> bit & 1:
                        settled = time + deskew.CODE_EDGE + deskew.FINE_SETTLE[bit] <= launch + timing.enter[bit] + 1e-15
                        assert settled or time >= launch + timing.leave[bit], \
                            f"code {code}: bit {bit} changes at {time * 1e9:.3f} ns"
                if old // deskew.FINE != new // deskew.FINE:
                    late = time >= launch + timing.output[coarse]
                    early = (time + timing.enable_off <= launch + timing.tap(coarse - 2)
                             and time + timing.enable_on <= launch + timing.tap(coarse))
                    assert late or early, f"code {code}: a coarse change at {time * 1e9:.3f} ns"


@TIMINGS
def test_fine_bits_return_before_each_coarse_step_up(timing):
    _, changes, _, _, _ = deskew.sweep_schedule(timing)
    ups = [(old, new) for (_, new), (_, old) in zip(changes[1:], changes) if new // deskew.FINE == old // deskew.FINE + 1]
    assert len(ups) == deskew.COARSE - 1
    assert all(old % deskew.FINE == new % deskew.FINE == deskew.FINE_ORDER[0] for old, new in ups)


@TIMINGS
def test_every_boundary_is_crossed_up_with_edges_running(timing):
    launches, changes, _, _, _ = deskew.sweep_schedule(timing)
    launches = np.array(launches)
    ups = [time for (time, new), (_, old) in zip(changes[1:], changes) if new // deskew.FINE == old // deskew.FINE + 1]
    assert len(ups) == deskew.COARSE - 1
    for time in ups:
        assert np.any((launches < time) & (launches > time - deskew.UI))
        assert np.any((launches > time) & (launches < time + deskew.UI))


@TIMINGS
def test_sweep_then_crosses_every_boundary_down(timing):
    launches, changes, _, _, stop = deskew.sweep_schedule(timing)
    codes = [code for _, code in changes]
    tail = codes[codes.index(deskew.CODES - 1) + 1:]
    downs = [(old, new) for old, new in zip([deskew.CODES - 1] + tail[:-1], tail) if old - new == 1]
    assert sorted(new for _, new in downs) == list(range(deskew.FINE - 1, deskew.CODES - 1, deskew.FINE))
    assert codes[-1] == deskew.FINE - 1 and stop >= launches[-1] + timing.output[0]


@TIMINGS
def test_coarse_gap_leaves_room_for_the_enables(timing):
    for coarse in range(deskew.COARSE - 1):
        step, launch = deskew.coarse_gap(coarse, timing)
        assert step >= timing.output[coarse]
        assert launch - step + timing.tap(coarse - 1) >= timing.enable_off
        assert launch - step + timing.tap(coarse + 1) >= timing.enable_on
        assert launch + timing.tap(-1) >= step + deskew.CODE_EDGE
        assert launch >= deskew.UI


def test_coarse_gap_waits_for_slow_enables():
    slow = SLOW._replace(enable_off=400 * PS)
    step, launch = deskew.coarse_gap(5, slow)
    assert launch == pytest.approx(step + 400 * PS + deskew.MARGIN - slow.tap(4))


def test_timing_run_moves_the_odd_then_the_even_selection():
    launches, changes, stop = deskew.timing_schedule()
    assert [code for _, code in changes] == [0, 15, 23]
    assert launches[0] < changes[1][0] < launches[1] < changes[2][0] < stop
    assert [code // deskew.FINE for _, code in changes] == [0, 1, 2]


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


def test_code_functions_set_no_breakpoints_where_a_pin_moves():
    lines = deskew.code_functions([(0.0, 5), (1e-9, 6)], VDD).splitlines()
    assert lines[0].startswith("Bc0 c0 0 v = pwl(time,")
    assert "Vc2 c2 0 0.7" in lines and "Vc6 c6 0 0" in lines
    assert not any(line.startswith("Vc0") or line.startswith("Vc1") for line in lines)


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


# Timing run

def linear_edges(time, centres, width=10e-12, first=0.0):
    """A wave that toggles at each centre with a linear edge of the given full width."""
    points = [(0.0, first)]
    level = first
    for centre in centres:
        points += [(centre - width / 2, level), (centre + width / 2, VDD - level)]
        level = VDD - level
    times, values = zip(*points)
    return np.interp(time, times, values)


def test_edge_spans_read_ten_and_ninety_percent_and_skip_a_dip():
    time = np.arange(0, 400e-12, 0.1 * PS)
    wave = linear_edges(time, [205 * PS, 300 * PS], first=VDD)
    dip = (time > 100 * PS) & (time < 120 * PS)
    wave[dip] = 0.8 * VDD
    spans = deskew.edge_spans(time, wave, VDD, 50 * PS, 2)
    assert spans[0] == pytest.approx((201 * PS, 209 * PS, 205 * PS), abs=0.05 * PS)
    assert spans[1] == pytest.approx((296 * PS, 304 * PS, 300 * PS), abs=0.05 * PS)
    with pytest.raises(spice.SimulationError):
        deskew.edge_spans(time, wave, VDD, 250 * PS, 2)


def timing_table(output=230 * PS, fall=240 * PS):
    """A timing run's waves: loads, three taps, two enables of each move, the input and the output."""
    launches, changes, stop = deskew.timing_schedule()
    first, second = launches
    time = np.arange(0, stop, 0.25 * PS)
    table = {"time": time}
    loads = {0: ["k"], 1: ["f3"], 2: ["f1", "f2"]}
    entries = {"f1": (50, 90), "f2": (60, 95), "f3": (70, 105), "k": (75, 110)}
    for net, (entry, leave) in entries.items():
        table[net] = linear_edges(time, [first + entry * PS + 4 * PS, second + leave * PS - 4 * PS])
    taps = [["t0"], ["t1"], ["t2"]]
    for index, net in enumerate(("t0", "t1", "t2")):
        arrival = (80 + 20 * index) * PS
        table[net] = linear_edges(time, [first + arrival + 4 * PS, second + arrival + 20 * PS])
    table["dinp"] = linear_edges(time, [first + 30 * PS, second + 30 * PS])
    table["dinn"] = VDD - table["dinp"]
    table["doutp"] = linear_edges(time, [first + 200 * PS, second + output])
    table["doutn"] = VDD - table["doutp"]

    # Enables ramp linearly over their times to the far level
    def ramp(start, duration, rising):
        shape = np.clip((time - start) / duration, 0.0, 1.0)
        return VDD * shape if rising else VDD * (1 - shape)

    (_, _), (odd, _), (even, _) = changes
    table["o0"] = np.where(time < odd, VDD, ramp(odd, fall, False))
    table["o1"] = ramp(odd, 100 * PS, True)
    table["e0"] = np.where(time < even, VDD, ramp(even, 150 * PS, False))
    table["e1"] = ramp(even, 50 * PS, True)
    table["e2"] = np.zeros_like(time)
    return time, table, launches, changes, loads, taps, ["e0", "e1", "e2", "o0", "o1"]


def test_timing_from_run_reads_each_window():
    print("timing from a synthetic timing run")
    time, table, launches, changes, loads, taps, enables = timing_table()
    timing = deskew.timing_from_run(time, table, launches, changes, loads, taps, enables, VDD)
    assert timing.enter[2] == pytest.approx(50 * PS, abs=0.3 * PS)
    assert timing.enter[0] == pytest.approx(75 * PS, abs=0.3 * PS)
    assert timing.leave[2] == pytest.approx(95 * PS, abs=0.3 * PS)
    assert timing.leave[1] == pytest.approx(105 * PS, abs=0.3 * PS)
    assert timing.tap(-1) == pytest.approx(80 * PS, abs=0.3 * PS) and timing.tap(1) == pytest.approx(120 * PS, abs=0.3 * PS)

    # The output at coarse value 1 follows tap 1; one value earlier it follows tap 0
    assert timing.output[1] == pytest.approx(230 * PS, abs=0.3 * PS)
    assert timing.output[0] == pytest.approx(timing.output[1] - 20 * PS, abs=0.3 * PS)
    assert timing.enable_on == pytest.approx(90 * PS, abs=0.3 * PS)
    assert timing.enable_off == pytest.approx(0.9 * 240 * PS, abs=0.3 * PS)


def test_timing_from_run_refuses_an_output_after_the_second_change():
    time, table, launches, changes, loads, taps, enables = timing_table(output=deskew.TIMING_OUTPUT + 10 * PS)
    with pytest.raises(spice.SimulationError, match="set the output"):
        deskew.timing_from_run(time, table, launches, changes, loads, taps, enables, VDD)


def test_timing_from_run_refuses_an_enable_still_falling_at_the_second_edge():
    time, table, launches, changes, loads, taps, enables = timing_table(fall=400 * PS)
    with pytest.raises(spice.SimulationError, match="had settled"):
        deskew.timing_from_run(time, table, launches, changes, loads, taps, enables, VDD)


def test_timing_from_run_refuses_a_change_that_turns_no_enable_off():
    time, table, launches, changes, loads, taps, enables = timing_table()
    table["o0"] = np.full_like(time, VDD)
    with pytest.raises(spice.SimulationError, match="0 off"):
        deskew.timing_from_run(time, table, launches, changes, loads, taps, enables, VDD)


def test_timing_from_run_refuses_a_missing_edge():
    time, table, launches, changes, loads, taps, enables = timing_table()
    table["t2"] = np.zeros_like(time)
    with pytest.raises(spice.SimulationError, match="swings"):
        deskew.timing_from_run(time, table, launches, changes, loads, taps, enables, VDD)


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
