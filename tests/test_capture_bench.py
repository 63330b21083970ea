"""Capture and clocking bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import capture  # noqa: E402
import capture_parts as parts  # noqa: E402
import clocking  # noqa: E402
from ranzel import spice  # noqa: E402

UI = parts.UI
PERIOD = parts.PERIOD
VDD = 0.7
PS = 1e-12


def clock_wave(time, first_rise, period, high_time, edge=8e-12):
    """A clock whose mid-crossings rise at first_rise + k period and fall high_time later."""
    points = [(0.0, 0.0)]
    rise = first_rise
    while rise < time[-1]:
        fall = rise + high_time
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
        rise += period
    times, values = zip(*points)
    return np.interp(time, times, values)


def charge_pulses(time, start, period, charge, width=10e-12):
    """Current pulses of the given charge, one a period, with a negative return half as large."""
    current = np.zeros_like(time)
    phase = (time - start) % period
    current[phase < width] = charge / width
    current[(phase >= period / 2) & (phase < period / 2 + width)] = -0.5 * charge / width
    return current


# Edge pairing

def test_following_pairs_each_start_with_the_next_end():
    print("delays from starts to the next end")
    starts = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    ends = np.array([1.02, 2.035, 3.5, 4.01]) * 1e-9
    delays = parts.following(starts, ends, 0.1e-9)
    assert delays == pytest.approx(np.array([20, 35, 10]) * PS, abs=1e-15)


def test_following_skips_an_end_before_the_start():
    delays = parts.following(np.array([1e-9]), np.array([0.99e-9, 1.03e-9]), 0.1e-9)
    assert delays == pytest.approx([30 * PS], abs=1e-15)


def test_following_is_empty_without_ends():
    assert parts.following(np.array([1e-9, 2e-9]), np.array([]), 1e-9).size == 0


def test_rising_and_falling_are_not_swapped():
    time = np.arange(0, 2e-9, 0.5e-12)
    table = {"time": time, "clk": clock_wave(time, 0.1e-9, PERIOD, 70e-12)}
    rises = parts.rising(table, "clk", VDD / 2)
    falls = parts.falling(table, "clk", VDD / 2)
    assert rises[0] == pytest.approx(0.1e-9, abs=0.01 * PS)
    assert falls[0] == pytest.approx(0.17e-9, abs=0.01 * PS)
    assert np.diff(rises) == pytest.approx(np.full(len(rises) - 1, PERIOD), abs=0.01 * PS)
    assert len(parts.all_crossings(table, "clk", VDD / 2)) == len(rises) + len(falls)


def test_crossings_fail_on_a_nan():
    time = np.arange(0, 1e-9, 1e-12)
    table = {"time": time, "clk": clock_wave(time, 0.1e-9, PERIOD, UI)}
    table["clk"][300] = np.nan
    with pytest.raises(ValueError):
        parts.rising(table, "clk", VDD / 2)


# Clock-pin charge

PIN_CHARGE = {"clk": 1.0e-15, "clkb": 1.2e-15, "deser_clk": 0.5e-15, "deser_clkb": 0.2e-15,
              "c2": 0.3e-15, "c2b": 0.4e-15, "c4": 0.25e-15, "c4b": 0.15e-15}


# strobe periods between rising edges of each line
LINE_PERIODS = {"clk": 1, "clkb": 1, "deser_clk": 1, "deser_clkb": 1, "c2": 2, "c2b": 2, "c4": 4, "c4b": 4}


def pin_table(charges, cycles=8):
    time = np.arange(0, (cycles + 1) * PERIOD, 0.25e-12)
    table = {"time": time}
    for name, charge in charges.items():
        table[f"i(vpin_{name})"] = charge_pulses(time, 5e-12, LINE_PERIODS[name] * PERIOD, charge)
    return table


def test_positive_charge_counts_only_the_inflow():
    print("charge per strobe period of a pulsed pin")
    table = pin_table({"clk": 1.0e-15})
    charge = parts.positive_charge(table, "i(vpin_clk)", 0.0, 8 * PERIOD, 8)
    assert charge == pytest.approx(1.0e-15, rel=0.02)


def test_positive_charge_ignores_ringing_of_the_steps():
    print("charge per strobe period of a pulsed pin under sample-to-sample ringing")
    table = pin_table({"clk": 1.0e-15})
    ringing = 2e-3 * (-1.0) ** np.arange(len(table["time"]))
    table["i(vpin_clk)"] = table["i(vpin_clk)"] + ringing
    charge = parts.positive_charge(table, "i(vpin_clk)", 0.0, 8 * PERIOD, 8)
    assert charge == pytest.approx(1.0e-15, rel=0.02)


def test_positive_charge_spreads_a_slow_line_over_its_period():
    print("charge per strobe period of a pin that rises every fourth period")
    table = pin_table({"c4": 1.0e-15})
    charge = parts.positive_charge(table, "i(vpin_c4)", 0.0, 8 * PERIOD, 8, every=4)
    assert charge == pytest.approx(0.25e-15, rel=0.02)


def test_positive_charge_fails_on_a_nan():
    table = pin_table({"clk": 1.0e-15})
    table["i(vpin_clk)"][100] = np.nan
    with pytest.raises(ValueError):
        parts.positive_charge(table, "i(vpin_clk)", 0.0, 8 * PERIOD, 8)


def test_pin_charges_combine_the_lines():
    print("clock-pin charges of one bit")
    charge = parts.pin_charges(pin_table(PIN_CHARGE), 0.0, 8)
    assert charge["sampler"] == pytest.approx(1.2e-15, rel=0.02)
    assert charge["clk"] == pytest.approx(1.5e-15, rel=0.02)
    assert charge["c2"] == pytest.approx(0.4e-15, rel=0.02)
    assert charge["c4"] == pytest.approx(0.25e-15, rel=0.02)


def test_pin_charges_take_the_worst_in_either_order():
    swapped = dict(PIN_CHARGE)
    for name in ("clk", "c2", "c4"):
        swapped[name], swapped[f"{name}b"] = PIN_CHARGE[f"{name}b"], PIN_CHARGE[name]
    swapped["deser_clk"], swapped["deser_clkb"] = PIN_CHARGE["deser_clkb"], PIN_CHARGE["deser_clk"]
    charge = parts.pin_charges(pin_table(swapped), 0.0, 8)
    assert charge["sampler"] == pytest.approx(1.2e-15, rel=0.02)
    assert charge["clk"] == pytest.approx(1.5e-15, rel=0.02)
    assert charge["c2"] == pytest.approx(0.4e-15, rel=0.02)
    assert charge["c4"] == pytest.approx(0.25e-15, rel=0.02)


def test_pin_charges_need_every_pin():
    charges = dict(PIN_CHARGE)
    del charges["c4b"]
    with pytest.raises(KeyError):
        parts.pin_charges(pin_table(charges), 0.0, 8)


def test_far_loads_stand_for_seven_bits():
    loads = parts.far_loads({"sampler": 1e-15, "clk": 1.4e-15, "c2": 0.7e-15, "c4": 0.35e-15}, VDD)
    assert loads == pytest.approx({"clk": 14e-15, "c2": 7e-15, "c4": 3.5e-15})


def test_far_loads_leave_out_a_simulated_far_slice():
    loads = parts.far_loads({"sampler": 1e-15, "clk": 1.4e-15, "c2": 0.7e-15, "c4": 0.35e-15}, VDD,
                            capture.LUMPED_BITS)
    assert loads == pytest.approx({"clk": 12e-15, "c2": 6e-15, "c4": 3e-15})


# Slices on the clock lines

def instance_lines(text):
    return [line for line in text.splitlines() if line[:1] in "VX"]


def test_far_slice_sits_on_the_far_nodes_with_its_own_names():
    print("near and far slice netlists")
    near = instance_lines(parts.bit_slice("vddcapture"))
    far = instance_lines(parts.bit_slice("vddfar", "far", "far_"))
    assert len(near) == len(far)
    assert not {line.split()[0] for line in near} & {line.split()[0] for line in far}
    ammeters = [line.split() for line in far if line.startswith("V")]
    assert {fields[1] for fields in ammeters} == {f"{net}_far" for net in parts.CLOCK_LINES}
    assert "Vpin_c4 c4_tap c4_pin 0" in near
    assert "Vfar_pin_c4 c4_far far_c4_pin 0" in far
    deser = next(line for line in far if line.startswith("Xfar_deser")).split()
    assert deser[1:3] == ["far_qe", "far_qo"]
    assert deser[9:17] == [f"far_d{k}" for k in range(8)]
    assert deser[17] == "vddfar"


# Output changes against rdclk

HIGH = 600e-12
RDCLK_PERIOD = 1250e-12


def rdclk_edges(count=6, first=1, start=1e-9):
    """rdclk edges high for HIGH and low for the rest of the period, the first one rising when first is 1."""
    times, directions = [], []
    time, direction = start, first
    for _ in range(count):
        times.append(time)
        directions.append(direction)
        time += HIGH if direction > 0 else RDCLK_PERIOD - HIGH
        direction = -direction
    return np.array(times), np.array(directions)


def changes_after(edges, directions, rising_after, falling_after):
    """Changes at fixed times after every rising and every falling edge but the last."""
    changes = []
    for edge, direction in zip(edges[:-1], directions[:-1]):
        changes += [edge + lag for lag in (rising_after if direction > 0 else falling_after)]
    return np.array(changes)


def test_arrival_times_changes_from_the_edges_around_them():
    print("changes after rising and falling edges of an unequal rdclk")
    edges, directions = rdclk_edges()
    changes = changes_after(edges, directions, (300 * PS, 310 * PS), (320 * PS, 330 * PS))
    timed = parts.arrival(changes, edges, directions)
    assert np.sort(timed["after"]["rising"]) == pytest.approx(np.repeat([300, 310], 3) * PS, abs=1e-16)
    assert np.sort(timed["after"]["falling"]) == pytest.approx(np.repeat([320, 330], 2) * PS, abs=1e-16)

    # the edge after a change that follows a rising edge falls 600 ps after it, and vice versa
    assert np.sort(timed["before"]["falling"]) == pytest.approx(np.repeat([-300, -290], 3) * PS, abs=1e-16)
    assert np.sort(timed["before"]["rising"]) == pytest.approx(np.repeat([-330, -320], 2) * PS, abs=1e-16)
    figures = parts.arrival_figures(timed)
    assert figures == pytest.approx({"after_min": 300 * PS, "after_max": 330 * PS,
                                     "before_min": -330 * PS, "before_max": -290 * PS}, abs=1e-16)


def test_arrival_catches_a_swapped_edge():
    print("the same changes on an rdclk that starts falling")
    edges, directions = rdclk_edges(first=-1)
    changes = changes_after(edges, directions, (300 * PS,), (320 * PS,))
    timed = parts.arrival(changes, edges, directions)
    assert timed["after"]["rising"] == pytest.approx(np.full(2, 300 * PS), abs=1e-16)
    assert timed["after"]["falling"] == pytest.approx(np.full(3, 320 * PS), abs=1e-16)
    assert timed["before"]["rising"] == pytest.approx(np.full(3, -330 * PS), abs=1e-16)
    assert timed["before"]["falling"] == pytest.approx(np.full(2, -300 * PS), abs=1e-16)

    # the same edges with the directions swapped file every change under the other edge
    swapped = parts.arrival(changes, edges, -directions)
    assert swapped["after"]["rising"] == pytest.approx(np.full(3, 320 * PS), abs=1e-16)
    assert swapped["before"]["falling"] == pytest.approx(np.full(3, -330 * PS), abs=1e-16)


def test_arrival_figures_take_the_worst_slice_in_either_order():
    print("arrival figures of an early and a late slice, in both orders")
    edges, directions = rdclk_edges()
    early = parts.arrival(changes_after(edges, directions, (290 * PS,), (305 * PS,)), edges, directions)
    late = parts.arrival(changes_after(edges, directions, (335 * PS,), (315 * PS,)), edges, directions)
    expected = {"after_min": 290 * PS, "after_max": 335 * PS, "before_min": -345 * PS, "before_max": -265 * PS}
    assert parts.arrival_figures(early, late) == pytest.approx(expected, abs=1e-16)
    assert parts.arrival_figures(late, early) == pytest.approx(expected, abs=1e-16)


def test_arrival_figures_take_the_worst_edge_in_either_order():
    edges, directions = rdclk_edges()
    first = parts.arrival_figures(parts.arrival(changes_after(edges, directions, (280 * PS,), (340 * PS,)),
                                                edges, directions))
    second = parts.arrival_figures(parts.arrival(changes_after(edges, directions, (340 * PS,), (280 * PS,)),
                                                 edges, directions))
    assert first["after_min"] == second["after_min"] == pytest.approx(280 * PS, abs=1e-16)
    assert first["after_max"] == second["after_max"] == pytest.approx(340 * PS, abs=1e-16)

    # the next edge comes 600 ps after a rising edge and 650 ps after a falling one
    assert first["before_min"] == pytest.approx(-320 * PS, abs=1e-16)
    assert first["before_max"] == pytest.approx(-310 * PS, abs=1e-16)
    assert second["before_min"] == pytest.approx(-370 * PS, abs=1e-16)
    assert second["before_max"] == pytest.approx(-260 * PS, abs=1e-16)


def test_arrival_leaves_out_changes_outside_the_edges():
    edges, directions = rdclk_edges(count=3)
    changes = np.concatenate([[edges[0] - 100 * PS], changes_after(edges, directions, (300 * PS,), (320 * PS,)),
                              [edges[-1] + 300 * PS]])
    timed = parts.arrival(changes, edges, directions)
    assert timed["after"]["rising"] == pytest.approx([300 * PS], abs=1e-16)
    assert timed["after"]["falling"] == pytest.approx([320 * PS], abs=1e-16)


@pytest.mark.parametrize("fault", ["no edges", "one edge", "no changes", "changes outside", "nan change",
                                   "nan edge", "repeated direction", "unordered edges", "one polarity",
                                   "bad direction"])
def test_arrival_fails_on_a_missing_or_garbled_input(fault):
    edges, directions = rdclk_edges()
    changes = changes_after(edges, directions, (300 * PS,), (320 * PS,))
    if fault == "no edges":
        edges, directions = np.array([]), np.array([], dtype=int)
    elif fault == "one edge":
        edges, directions = edges[:1], directions[:1]
    elif fault == "no changes":
        changes = np.array([])
    elif fault == "changes outside":
        changes = edges[-1] + np.array([100, 200]) * PS
    elif fault == "nan change":
        changes[2] = np.nan
    elif fault == "nan edge":
        edges[1] = np.nan
    elif fault == "repeated direction":
        directions[2] = directions[1]
    elif fault == "unordered edges":
        edges[[1, 2]] = edges[[2, 1]]
    elif fault == "one polarity":
        changes = changes_after(edges, directions, (300 * PS,), ())
    elif fault == "bad direction":
        directions = directions * 2
    with pytest.raises(ValueError):
        parts.arrival(changes, edges, directions)


def test_arrival_figures_need_a_slice():
    with pytest.raises(ValueError):
        parts.arrival_figures()


def deck_instances(slices):
    corner = {"name": "tt", "vdd": VDD, "header": Path("h"), "netlist": Path("n")}
    deck = capture.capture_deck(corner, "test", parts.ESTIMATED_LOADS, np.array([0, 1, 1, 0]), 0.0, slices)
    return {line.split()[0] for line in deck.splitlines() if line[:1] in "VXC"}


def test_capture_deck_holds_both_slices_and_one_rdclk_load():
    print("capture deck with both slices, and the phase run's with D3 alone")
    both = deck_instances(capture.SLICES)
    assert {"Xdeser", "Xfar_deser", "Vcapture", "Vfar", "Crdclk"} <= both
    alone = deck_instances({"near": capture.SLICES["near"]})
    assert "Xdeser" in alone and "Crdclk" in alone
    assert not any(name.lower().startswith(("xfar", "vfar")) for name in alone)


# Supply power

def test_supply_power_averages_the_drawn_current():
    print("supply power over a window")
    time = np.arange(0, 2e-9, 1e-12)
    current = np.where((time >= 0.5e-9) & (time < 1.5e-9), -2e-3, -10e-3)
    power = parts.supply_power({"time": time, "i(vdd)": current}, "i(vdd)", 0.5e-9, 1.5e-9 - 1e-12, VDD)
    assert power == pytest.approx(2e-3 * VDD, rel=1e-6)


# Trim pins

def test_trim_pins_put_t0_first():
    assert parts.trim_pins(32, "vdd") == "0 0 0 0 0 vdd"
    assert parts.trim_pins(1, "vdd") == "vdd 0 0 0 0 0"
    assert parts.trim_pins(6, "vclk") == "0 vclk vclk 0 0 0"
    assert parts.trim_pins(parts.NOMINAL_TRIM, "vdd") == "0 0 0 0 0 vdd"


# Source timing

def test_strobe_rise_is_the_source_mid_crossing():
    assert parts.strobe_rise(0) == pytest.approx(parts.STROBE_START + parts.SOURCE_EDGE / 2)
    assert parts.strobe_rise(3) - parts.strobe_rise(1) == pytest.approx(2 * PERIOD)


def test_step_source_toggles_at_each_time():
    print("control step source")
    text = parts.step_source("rst", "rst", VDD, [0.4e-9, 1.1e-9], first=1).splitlines()[0]
    fields = [float(field) for field in text[text.index("pwl(") + 4:-1].split()]
    times, levels = np.array(fields[0::2]), np.array(fields[1::2])
    crossings, directions = parts.measure.crossings(times, levels, VDD / 2)
    assert crossings == pytest.approx([0.4e-9, 1.1e-9], abs=1e-15)
    assert list(directions) == [-1, 1]


def test_capture_release_sits_in_the_strobe_low_phase():
    release = capture.release_time()
    phase = (release - parts.strobe_rise(0)) % PERIOD
    assert phase == pytest.approx(1.5 * UI)
    assert release > parts.strobe_rise(capture.RELEASE_CYCLE)


def test_clocking_release_waits_sixteen_cycles():
    release = clocking.release_time()
    phase = (release - parts.strobe_rise(0)) % PERIOD
    assert phase == pytest.approx(1.5 * UI)
    assert release - clocking.GATE_OPEN >= clocking.RELEASE_AFTER * PERIOD
    assert release - clocking.GATE_OPEN < (clocking.RELEASE_AFTER + 1) * PERIOD + UI


# Solver retries

def test_simulate_retries_only_a_stalled_run(tmp_path, monkeypatch):
    print("solver retry after a stalled run")
    calls = []

    def fake_run(deck, folder, name, outputs=()):
        calls.append(deck)
        if len(calls) == 1:
            (Path(folder) / f"{name}.log").write_text("Error: Timestep too small\n")
            raise spice.SimulationError("stalled")
        return ""

    monkeypatch.setattr(parts, "first_setting", 0)
    monkeypatch.setattr(parts.spice, "run", fake_run)
    monkeypatch.setattr(parts.spice, "load_wrdata", lambda *args, **kwargs: {"time": np.zeros(1)})
    parts.simulate("* deck", tmp_path, "wave", ["v(a)"], 1e-9)
    assert len(calls) == 2
    assert "option klu" not in calls[1]
    assert parts.first_setting == 1


def test_simulate_takes_the_longest_step_only_in_its_first_try(tmp_path, monkeypatch):
    print("solver retry after a stalled run with a longer first step")
    calls = []

    def fake_run(deck, folder, name, outputs=()):
        calls.append(deck)
        if len(calls) == 1:
            (Path(folder) / f"{name}.log").write_text("Error: Timestep too small\n")
            raise spice.SimulationError("stalled")
        return ""

    monkeypatch.setattr(parts, "first_setting", 0)
    monkeypatch.setattr(parts.spice, "run", fake_run)
    monkeypatch.setattr(parts.spice, "load_wrdata", lambda *args, **kwargs: {"time": np.zeros(1)})
    parts.simulate("* deck", tmp_path, "wave", ["v(a)"], 1e-9, longest_step=8e-12)
    assert ".tran 1e-12 1e-09 0 8e-12 uic" in calls[0]
    assert ".tran 1e-12 1e-09 0 5e-12 uic" in calls[1]
    assert parts.SOLVER_SETTINGS[0]["longest_step"] == 5e-12


def test_simulate_passes_on_other_failures(tmp_path, monkeypatch):
    def fake_run(deck, folder, name, outputs=()):
        (Path(folder) / f"{name}.log").write_text("Error: unknown subckt sampler\n")
        raise spice.SimulationError("unknown subckt")

    monkeypatch.setattr(parts, "first_setting", 0)
    monkeypatch.setattr(parts.spice, "run", fake_run)
    with pytest.raises(spice.SimulationError):
        parts.simulate("* deck", tmp_path, "wave", ["v(a)"], 1e-9)


# Clocking gate sequence

def pulses(time, rises, high, edge=8e-12):
    """Low except for pulses of the given high time whose mid-crossings rise at rises."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                   (rise + high - edge / 2, VDD), (rise + high + edge / 2, 0.0)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def gate_table(high_error=0.0, skew=0.0, runt=False, ratios=(2, 4, 8), alive_spacing=32):
    """Waveforms of a clean gate sequence; the arguments plant one fault each."""
    time = np.arange(0, clocking.STOP, 0.5e-12)
    release = clocking.release_time()
    close = release + clocking.GATE_CLOSE_AFTER * PERIOD + 0.0311e-9
    cycles = range(int(clocking.STOP / PERIOD) + 1)
    gate = np.array([parts.strobe_rise(k) + 30e-12 for k in cycles])
    gate = gate[(gate > clocking.GATE_OPEN) & (gate + UI < close)]
    gatep = pulses(time, gate, UI + high_error)
    if runt:
        gatep = gatep + pulses(time, [0.45e-9], 30e-12)
    clock = gate + 20e-12
    pin = clock + 10e-12
    table = {
        "time": time,
        "v(gatep)": gatep,
        "v(gaten)": VDD - gatep,
        "v(clk)": pulses(time, clock, UI + high_error),
        "v(clk_pin)": pulses(time, pin, UI + high_error),
        "v(clkb_pin)": VDD - pulses(time, pin + skew, UI + high_error),
    }

    # divider outputs start at the first clock edge after release
    first = np.flatnonzero(clock > release)[0]
    after = clock[first:] + 15e-12
    c2, c4, c8 = ratios
    table["v(c2)"] = pulses(time, after[::c2], c2 * PERIOD / 2)
    table["v(c2b)"] = pulses(time, after[c2 // 2::c2], c2 * PERIOD / 2)
    table["v(c4)"] = pulses(time, after[::c4], c4 * PERIOD / 2)
    table["v(c4b)"] = pulses(time, after[c4 // 2::c4], c4 * PERIOD / 2)
    table["v(c8)"] = pulses(time, after[::c8], c8 * PERIOD / 2)
    toggles = 0.3e-9 + alive_spacing * PERIOD * np.arange(0, 3, 2)
    table["v(alive)"] = pulses(time, toggles, alive_spacing * PERIOD)
    return table


def run_clocking(monkeypatch, capsys, table):
    charge = {"sampler": 1e-15, "clk": 1.5e-15, "c2": 0.4e-15, "c4": 0.25e-15}
    monkeypatch.setattr(clocking.spice, "corner", lambda: {"name": "tt", "vdd": VDD, "folder": Path("unused"),
                                                           "header": Path("h"), "netlist": Path("n")})
    monkeypatch.setattr(clocking.capture, "phase_run", lambda corner: (0.0, 0.0, 0.0, charge))
    monkeypatch.setattr(clocking.parts, "simulate", lambda *args, **kwargs: table)
    clocking.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_clocking_clean_sequence(monkeypatch, capsys):
    print("clocking figures of a clean gate sequence")
    found = run_clocking(monkeypatch, capsys, gate_table(high_error=2 * PS, skew=3 * PS))
    assert found["runt_pulses"] == 0
    assert found["divider_errors"] == 0
    assert found["divider_ok"] == 1
    assert found["alive_ok"] == 1
    assert found["clk_skew_ps"] == pytest.approx(3.0, abs=0.02)

    # sampling interval clk to clkb is UI + 2 ps + 3 ps
    assert found["duty_error_ps"] == pytest.approx(5.0, abs=0.02)


def test_clocking_skew_and_duty_in_the_other_order(monkeypatch, capsys):
    print("clocking figures with clkb early")
    found = run_clocking(monkeypatch, capsys, gate_table(high_error=2 * PS, skew=-3 * PS))
    assert found["clk_skew_ps"] == pytest.approx(3.0, abs=0.02)

    # intervals UI - 1 ps and UI + 1 ps, high phases UI + 2 ps and UI - 2 ps
    assert found["duty_error_ps"] == pytest.approx(2.0, abs=0.02)


def test_clocking_counts_a_runt(monkeypatch, capsys):
    found = run_clocking(monkeypatch, capsys, gate_table(runt=True))
    assert found["runt_pulses"] == 2


def test_clocking_flags_a_wrong_divider(monkeypatch, capsys):
    print("divide by 3 in place of 4")
    found = run_clocking(monkeypatch, capsys, gate_table(ratios=(2, 3, 8)))
    assert found["divider_ok"] == 0

    # c4 and c4b each rise 9 times in the 26 open cycles, so 8 intervals of 3 clock edges apiece
    assert found["divider_errors"] == 16


def test_clocking_counts_a_divider_edge_in_reset(monkeypatch, capsys):
    print("one rdclk pulse before release")
    table = gate_table()
    table["v(c8)"] = np.maximum(table["v(c8)"], pulses(table["time"], [0.6e-9], 4 * PERIOD))
    found = run_clocking(monkeypatch, capsys, table)
    assert found["divider_errors"] == 1
    assert found["divider_ok"] == 0


def test_clocking_counts_a_dead_divider_output(monkeypatch, capsys):
    table = gate_table()
    table["v(c2b)"] = np.zeros_like(table["time"])
    found = run_clocking(monkeypatch, capsys, table)
    assert found["divider_errors"] == 2


def test_clocking_flags_a_short_alive_period(monkeypatch, capsys):
    found = run_clocking(monkeypatch, capsys, gate_table(alive_spacing=31))
    assert found["alive_ok"] == 0


# Capture PRBS7 run

def levels(time, changes, values, edge=8e-12):
    """Held levels that move to values[k + 1] at changes[k]."""
    points = [(0.0, values[0])]
    for change, before, after in zip(changes, values[:-1], values[1:]):
        points += [(change - edge / 2, before), (change + edge / 2, after)]
    times, volts = zip(*points)
    return np.interp(time, times, volts)


def capture_table(output_lag=200e-12, far_lag=212e-12, falling_extra=0.0,
                  delays=(25e-12, 27e-12, 30e-12, 22e-12), flipped=None, far_flipped=None):
    """Deser words of both slices that change output_lag and far_lag after each rising rdclk edge, and
    falling_extra later after each falling one; delays are qe, qeb, qo, qob after their clock."""
    release = capture.release_time()
    stop = release + capture.COMPARE_DELAY + capture.SAMPLES * 4 * PERIOD + 0.1e-9
    time = np.arange(0, stop + 1e-12, 0.5e-12)
    table = {"time": time}

    # rdclk toggles every fourth strobe period from just after release, rising first
    rdclk = release + 0.1e-9 + 4 * PERIOD * np.arange(int((stop - release) / (4 * PERIOD)))
    table["v(c8)"] = levels(time, rdclk, [VDD * (k % 2) for k in range(len(rdclk) + 1)])

    # word m is read on rdclk edge m
    pattern = parts.prbs.prbs7(parts.prbs.PRBS7_PERIOD)
    extra = falling_extra * (np.arange(len(rdclk)) % 2)
    for prefix, lag, wrong in (("", output_lag, flipped), ("far_", far_lag, far_flipped)):
        words = [[int(pattern[(8 * m + k) % pattern.size]) for k in range(8)] for m in range(len(rdclk) + 1)]
        if wrong is not None:
            words[wrong][3] ^= 1
        for k in range(8):
            table[f"v({prefix}d{k})"] = levels(time, rdclk + lag + extra, [VDD * word[k] for word in words])

    # samplers switch on every edge of their clock
    clock = release + 0.05e-9 + PERIOD * np.arange(int((stop - release) / PERIOD))
    table["v(clk_pin)"] = pulses(time, clock, UI)
    table["v(clkb_pin)"] = pulses(time, clock + UI, UI)
    table["v(far_clk_pin)"] = pulses(time, clock + 9e-12, UI)
    table["v(far_clkb_pin)"] = pulses(time, clock + UI + 9e-12, UI)
    table["v(c2_pin)"] = pulses(time, clock[::2] + 15e-12, PERIOD)
    for name, start, delay in (("qe", clock, delays[0]), ("qeb", clock, delays[1]),
                               ("qo", clock + UI, delays[2]), ("qob", clock + UI, delays[3])):
        table[f"v({name})"] = levels(time, start + delay, [VDD * (k % 2) for k in range(len(start) + 1)])
    for name in parts.PIN_AMMETERS:
        table[name] = np.zeros_like(time)
    table["i(vcapture)"] = np.full_like(time, -1e-3)
    table["i(vclock)"] = np.full_like(time, -2e-3)
    return table


def run_capture(monkeypatch, capsys, table):
    charge = {"sampler": 1e-15, "clk": 1.5e-15, "c2": 0.4e-15, "c4": 0.25e-15}
    monkeypatch.setattr(capture.spice, "corner", lambda: {"name": "tt", "vdd": VDD, "folder": Path("unused"),
                                                          "header": Path("h"), "netlist": Path("n")})
    monkeypatch.setattr(capture, "phase_run", lambda corner: (10e-12, 50e-12, 20e-12, charge))
    monkeypatch.setattr(capture.parts, "simulate", lambda *args, **kwargs: table)
    capture.main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_capture_reads_clean_words(monkeypatch, capsys):
    print("capture figures of clean deser words")
    found = run_capture(monkeypatch, capsys, capture_table(output_lag=200e-12, far_lag=212e-12, falling_extra=6e-12))
    assert found["errors"] == 0
    assert found["far_errors"] == 0
    assert found["bits"] == 8 * capture.SAMPLES
    assert found["d_to_rdclk_ps"] == pytest.approx(200.0, abs=0.05)
    assert found["clk_to_q_ps"] == pytest.approx(30.0, abs=0.05)
    assert found["power_mw"] == pytest.approx(1e-3 * VDD * 1e3, rel=1e-3)
    assert found["clock_power_mw"] == pytest.approx(2e-3 * VDD * 1e3, rel=1e-3)

    # near changes 200 and 206 ps after rising and falling edges, far ones 212 and 218 ps, edges 625 ps apart
    assert found["d_after_edge_min_ps"] == pytest.approx(200.0, abs=0.05)
    assert found["d_after_edge_max_ps"] == pytest.approx(218.0, abs=0.05)
    assert found["d_before_edge_min_ps"] == pytest.approx(-425.0, abs=0.05)
    assert found["d_before_edge_max_ps"] == pytest.approx(-407.0, abs=0.05)


def test_capture_gap_and_clock_to_q_in_the_other_order(monkeypatch, capsys):
    print("capture figures with late outputs, an earlier far slice and a slow rising-edge sampler")
    table = capture_table(output_lag=450e-12, far_lag=430e-12, falling_extra=-5e-12,
                          delays=(33e-12, 21e-12, 24e-12, 26e-12))
    found = run_capture(monkeypatch, capsys, table)
    assert found["d_to_rdclk_ps"] == pytest.approx(4 * PERIOD * 1e12 - 450.0, abs=0.05)
    assert found["clk_to_q_ps"] == pytest.approx(33.0, abs=0.05)
    assert found["d_after_edge_min_ps"] == pytest.approx(425.0, abs=0.05)
    assert found["d_after_edge_max_ps"] == pytest.approx(450.0, abs=0.05)
    assert found["d_before_edge_min_ps"] == pytest.approx(-200.0, abs=0.05)
    assert found["d_before_edge_max_ps"] == pytest.approx(-175.0, abs=0.05)


def test_capture_counts_a_wrong_bit(monkeypatch, capsys):
    found = run_capture(monkeypatch, capsys, capture_table(flipped=10))
    assert found["errors"] == 1
    assert found["far_errors"] == 0


def test_capture_counts_a_wrong_far_bit(monkeypatch, capsys):
    found = run_capture(monkeypatch, capsys, capture_table(far_flipped=10))
    assert found["errors"] == 0
    assert found["far_errors"] == 1


def test_capture_fails_on_a_dead_far_clock(monkeypatch, capsys):
    table = capture_table()
    table["v(far_clkb_pin)"] = np.zeros_like(table["time"])
    with pytest.raises(spice.SimulationError):
        run_capture(monkeypatch, capsys, table)


def test_capture_fails_on_a_silent_far_slice(monkeypatch, capsys):
    table = capture_table()
    for k in range(8):
        table[f"v(far_d{k})"] = np.zeros_like(table["time"])
    with pytest.raises(spice.SimulationError):
        run_capture(monkeypatch, capsys, table)


def test_capture_fails_on_silent_samplers(monkeypatch, capsys):
    table = capture_table()
    for name in ("v(qe)", "v(qeb)", "v(qo)", "v(qob)"):
        table[name] = np.zeros_like(table["time"])
    with pytest.raises(spice.SimulationError):
        run_capture(monkeypatch, capsys, table)
