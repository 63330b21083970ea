"""Driver bench measurements"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import driver  # noqa: E402
import driver_cm  # noqa: E402
from ranzel import prbs, spice  # noqa: E402

UI = driver.UI
VDD = 0.7


def nrz(time, bits, rise, fall, low, high, delay=30e-12):
    """Data with linear edges that start at each bit boundary plus delay, rise and fall apart."""
    points = [(0.0, high if bits[0] else low)]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        start = k * UI + delay
        ramp = rise if bits[k] else fall
        points += [(start, high if bits[k - 1] else low), (start + ramp, high if bits[k] else low)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def corner(tmp_path):
    return {"name": "tt", "vdd": VDD, "folder": tmp_path, "header": Path("header.inc"),
            "netlist": Path("netlist.sp")}


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def fake_simulation(monkeypatch, table):
    monkeypatch.setattr(driver.spice, "run", lambda *args, **kwargs: "")
    monkeypatch.setattr(driver.spice, "load_wrdata", lambda *args, **kwargs: table)


# Full ramps of each code, rise and fall; the 20-80 % time is 0.6 of the ramp.
RAMPS = {code: (25e-12 + 6.5e-12 * code, 30e-12 + 6.6e-12 * code) for code in driver.CODES}


def code_table(ramps=RAMPS, swing=0.25, common=0.35, reduced=(0.21, 0.32), reduced_ramps=None):
    """Both modes' pads; the reduced mode has its own swing and common mode, and by default ramps 10 % longer."""
    time = np.arange(0, len(driver.STEP_BITS) * UI, 0.5e-12)
    table = {"time": time}
    if reduced_ramps is None:
        reduced_ramps = {code: (1.1 * rise, 1.1 * fall) for code, (rise, fall) in ramps.items()}
    for suffix, level, mode, edges in (("", swing, common, ramps), ("_reduced", *reduced, reduced_ramps)):
        for code in driver.CODES:
            rise, fall = edges[code]
            diff = nrz(time, driver.STEP_BITS, rise, fall, -level / 2, level / 2)
            table[f"p{code}{suffix}"] = mode + diff / 2
            table[f"n{code}{suffix}"] = mode - diff / 2
    return table


# CPU time

def test_cpu_seconds_count_a_child_process():
    print("CPU time of a child that spins for 0.3 s")
    before = driver.cpu_seconds()
    subprocess.run([sys.executable, "-c",
                    "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    spent = driver.cpu_seconds() - before
    assert 0.3 <= spent < 1.5


# Settled levels

def test_settled_levels_reads_high_low_and_common_mode():
    print("settled levels of a 250 mVppd step at 0.35 V")
    high, low, mode = driver.settled_levels(code_table(), "p3", "n3")
    assert high == pytest.approx(0.125, abs=1e-6)
    assert low == pytest.approx(-0.125, abs=1e-6)
    assert mode == pytest.approx(0.35, abs=1e-6)


def test_settled_levels_follow_the_pad_order():
    table = code_table()
    high, low, _ = driver.settled_levels(table, "n3", "p3")
    assert high == pytest.approx(-0.125, abs=1e-6)
    assert low == pytest.approx(0.125, abs=1e-6)


def test_settled_levels_ignore_a_slow_edge():
    print("settled levels with a ramp of 0.9 UI")
    time = np.arange(0, len(driver.STEP_BITS) * UI, 0.5e-12)
    diff = nrz(time, driver.STEP_BITS, 0.9 * UI, 0.9 * UI, -0.1, 0.14, delay=0)
    table = {"time": time, "p": 0.3 + diff / 2, "n": 0.3 - diff / 2}
    high, low, mode = driver.settled_levels(table, "p", "n")
    assert (high, low, mode) == pytest.approx((0.14, -0.1, 0.3), abs=1e-6)


def test_settled_levels_need_both_pads():
    with pytest.raises(KeyError):
        driver.settled_levels({"time": np.arange(10.0), "p0": np.zeros(10)}, "p0", "n0")


def test_code_pins_put_s0_first():
    assert driver.code_pins(0) == "0 0 0"
    assert driver.code_pins(1) == "vdd 0 0"
    assert driver.code_pins(6) == "0 vdd vdd"
    assert driver.code_pins(7) == "vdd vdd vdd"


# Slew code figures

def test_codes_report_swing_and_the_worst_edge_of_each_end_code(tmp_path, monkeypatch, capsys):
    print("slew codes on synthetic steps")
    fake_simulation(monkeypatch, code_table(swing=0.25, common=0.35))
    driver.run_codes(corner(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["swing_mvppd"] == pytest.approx([250.0] * 8, abs=0.1)
    assert found["cm_v"] == pytest.approx([0.35] * 8, abs=1e-4)

    # fastest code: slowest of its edges, here the fall
    assert found["edge_fast_ps"] == pytest.approx([0.6 * RAMPS[0][1] * 1e12], abs=0.2)

    # slowest code: fastest of its edges, here the rise
    assert found["edge_slow_ps"] == pytest.approx([0.6 * RAMPS[7][0] * 1e12], abs=0.2)


def test_codes_report_the_reduced_mode_apart(tmp_path, monkeypatch, capsys):
    print("slew codes of the reduced mode on synthetic steps")
    fake_simulation(monkeypatch, code_table(swing=0.25, common=0.35, reduced=(0.21, 0.32)))
    driver.run_codes(corner(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["swing_reduced_mvppd"] == pytest.approx([210.0] * 8, abs=0.1)
    assert found["cm_reduced_v"] == pytest.approx([0.32] * 8, abs=1e-4)
    assert found["swing_mvppd"] == pytest.approx([250.0] * 8, abs=0.1)
    assert found["edge_fast_reduced_ps"] == pytest.approx([0.6 * 1.1 * RAMPS[0][1] * 1e12], abs=0.2)
    assert found["edge_slow_reduced_ps"] == pytest.approx([0.6 * 1.1 * RAMPS[7][0] * 1e12], abs=0.2)
    assert found["edge_fast_ps"] == pytest.approx([0.6 * RAMPS[0][1] * 1e12], abs=0.2)


def test_codes_take_the_reduced_mode_worst_edge_in_either_order(tmp_path, monkeypatch, capsys):
    print("reduced-mode slew codes with rise and fall exchanged")
    swapped = {code: (fall, rise) for code, (rise, fall) in RAMPS.items()}
    fake_simulation(monkeypatch, code_table(reduced_ramps=swapped))
    driver.run_codes(corner(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["edge_fast_reduced_ps"] == pytest.approx([0.6 * swapped[0][0] * 1e12], abs=0.2)
    assert found["edge_slow_reduced_ps"] == pytest.approx([0.6 * swapped[7][1] * 1e12], abs=0.2)
    assert found["edge_fast_ps"] == pytest.approx([0.6 * RAMPS[0][1] * 1e12], abs=0.2)


def test_codes_fail_on_a_flat_reduced_output(tmp_path, monkeypatch):
    table = code_table()
    table["p5_reduced"] = np.full_like(table["time"], 0.35)
    table["n5_reduced"] = np.full_like(table["time"], 0.35)
    fake_simulation(monkeypatch, table)
    with pytest.raises(ValueError):
        driver.run_codes(corner(tmp_path))


def test_codes_fail_without_the_reduced_mode(tmp_path, monkeypatch):
    table = {name: values for name, values in code_table().items() if "reduced" not in name}
    fake_simulation(monkeypatch, table)
    with pytest.raises(KeyError):
        driver.run_codes(corner(tmp_path))


def test_codes_take_the_worst_edge_in_either_order(tmp_path, monkeypatch, capsys):
    print("slew codes with rise and fall exchanged")
    swapped = {code: (fall, rise) for code, (rise, fall) in RAMPS.items()}
    fake_simulation(monkeypatch, code_table(swapped))
    driver.run_codes(corner(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["edge_fast_ps"] == pytest.approx([0.6 * swapped[0][0] * 1e12], abs=0.2)
    assert found["edge_slow_ps"] == pytest.approx([0.6 * swapped[7][1] * 1e12], abs=0.2)


def test_codes_fail_on_a_flat_output(tmp_path, monkeypatch):
    table = code_table()
    table["p4"] = np.full_like(table["time"], 0.35)
    table["n4"] = np.full_like(table["time"], 0.35)
    fake_simulation(monkeypatch, table)
    with pytest.raises(ValueError):
        driver.run_codes(corner(tmp_path))


def test_codes_fail_on_a_nan(tmp_path, monkeypatch):
    table = code_table()
    table["p2"][len(table["time"]) // 2] = np.nan
    fake_simulation(monkeypatch, table)
    with pytest.raises((ValueError, spice.SimulationError)):
        driver.run_codes(corner(tmp_path))


def test_codes_fail_on_too_few_edges(tmp_path, monkeypatch):
    table = code_table()
    table["time"] = table["time"][: len(table["time"]) // 3]
    for name in list(table)[1:]:
        table[name] = table[name][: len(table["time"])]
    fake_simulation(monkeypatch, table)
    with pytest.raises((ValueError, spice.SimulationError)):
        driver.run_codes(corner(tmp_path))


# PRBS figures

def prbs_table():
    time = np.arange(0, driver.PRBS_BITS * UI, 1e-12)
    window = (time >= driver.LEAD_BITS * UI) & (time <= (driver.LEAD_BITS + prbs.PRBS7_PERIOD) * UI)
    common = 0.35 + 0.004 * np.sin(2 * np.pi * time / (7 * UI))
    tail = np.full_like(time, 0.2)
    tail[window.nonzero()[0][100]] = 0.15

    # Put larger faults outside the window, where they must not count.
    common[~window] += 0.05
    tail[~window] = 0.05
    return {"time": time, "ps": common + 0.1, "ns": common - 0.1, "tail": tail,
            "ifast": np.full_like(time, -2e-3)}


def test_prbs_reports_tail_ripple_and_power_in_the_window(tmp_path, monkeypatch, capsys):
    print("PRBS figures on a synthetic period")
    fake_simulation(monkeypatch, prbs_table())
    driver.run_prbs(corner(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["tail_min_v"] == [pytest.approx(0.15, abs=1e-4)]
    assert found["cm_ripple_mv"] == [pytest.approx(8.0, abs=0.05)]
    assert found["power_mw"] == [pytest.approx(2e-3 * VDD * 1e3, rel=1e-3)]


# Common-mode step response

STEP_GRID = np.arange(0, driver_cm.STOP + 1e-15, driver_cm.STEP)


def disturbed(excursion, before=0.35, shift=0.5e-3):
    """Common mode that leaves its start at the step and returns to start + shift."""
    common = np.full_like(STEP_GRID, before)
    after = STEP_GRID > driver_cm.STEP_AT
    common[after] = before + shift + excursion(STEP_GRID[after] - driver_cm.STEP_AT)
    return common


@pytest.mark.parametrize("size", [20e-3, -20e-3])
def test_step_response_of_a_plain_decay(size):
    print(f"common-mode decay of {size * 1e3:+.0f} mV")
    tau = 1e-9
    overshoot, settle, offset = driver_cm.step_response(
        STEP_GRID, disturbed(lambda t: size * np.exp(-t / tau)))
    assert overshoot == pytest.approx(0.0, abs=1e-9)
    assert settle == pytest.approx(tau * np.log(1 / driver_cm.SETTLE_BAND), abs=2 * driver_cm.STEP)
    assert offset == pytest.approx(0.5e-3, abs=1e-6)


@pytest.mark.parametrize("size", [20e-3, -20e-3])
def test_step_response_of_a_ringing_loop(size):
    print(f"common-mode ring of {size * 1e3:+.0f} mV")
    tau, omega = 1e-9, 2 * np.pi * 0.5e9
    overshoot, settle, _ = driver_cm.step_response(
        STEP_GRID, disturbed(lambda t: size * np.exp(-t / tau) * np.cos(omega * t)))

    # Compare the first trough with the first sample after the step, the largest excursion.
    trough = (np.pi - np.arctan(1 / (omega * tau))) / omega
    first = np.exp(-driver_cm.STEP / tau) * np.cos(omega * driver_cm.STEP)
    expected = -np.exp(-trough / tau) * np.cos(omega * trough) / first * 100
    assert overshoot == pytest.approx(expected, abs=0.1)

    # The last sample outside the band is a ring peak within half a period of the envelope crossing.
    envelope = tau * np.log(1 / (driver_cm.SETTLE_BAND * first))
    assert envelope - np.pi / omega <= settle <= envelope


def test_step_response_fails_when_not_settled():
    with pytest.raises(spice.SimulationError):
        driver_cm.step_response(STEP_GRID, disturbed(lambda t: 20e-3 * np.exp(-t / 20e-9)))


def test_step_response_fails_when_nothing_moved():
    with pytest.raises(spice.SimulationError):
        driver_cm.step_response(STEP_GRID, disturbed(lambda t: 0.3e-3 * np.exp(-t / 1e-9), shift=0))


def test_step_response_fails_on_a_nan():
    common = disturbed(lambda t: 20e-3 * np.exp(-t / 1e-9))
    common[-5] = np.nan
    with pytest.raises((spice.SimulationError, ValueError)):
        driver_cm.step_response(STEP_GRID, common)


# Loop phase margin

def two_pole_loop(gain=300.0, first=2e6, second=400e6, turns=0):
    frequency = np.logspace(5, np.log10(20e9), 40 * 5 + 1)
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    phase = np.unwrap(np.angle(loop)) + 2 * np.pi * turns
    return {"time": frequency, "magnitude": np.abs(loop), "phase": phase}


def two_pole_answer(gain=300.0, first=2e6, second=400e6):
    def excess(f):
        return np.log(gain / abs((1 + 1j * f / first) * (1 + 1j * f / second)))
    crossing = brentq(excess, first, 20e9)
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second)), crossing


@pytest.mark.parametrize("turns", [0, 1, -1])
def test_phase_margin_of_a_two_pole_loop(turns):
    print(f"phase margin, phase offset by {turns} turns")
    margin, crossing, gain = driver_cm.phase_margin(two_pole_loop(turns=turns))
    expected, frequency = two_pole_answer()
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(frequency, rel=0.02)
    assert gain == pytest.approx(300.0 / np.hypot(1, 1e5 / 2e6), rel=1e-3)


def test_phase_margin_sees_a_third_pole():
    table = two_pole_loop()
    table["phase"] = table["phase"] - np.arctan(table["time"] / 1e9)
    margin, _, _ = driver_cm.phase_margin(table)
    expected, frequency = two_pole_answer()
    assert margin == pytest.approx(expected - np.degrees(np.arctan(frequency / 1e9)), abs=0.3)


def test_phase_margin_fails_below_unity_gain():
    with pytest.raises(spice.SimulationError):
        driver_cm.phase_margin(two_pole_loop(gain=0.8))


def test_phase_margin_fails_without_a_crossing():
    table = two_pole_loop()
    table["magnitude"] = np.full_like(table["magnitude"], 10.0)
    with pytest.raises(spice.SimulationError):
        driver_cm.phase_margin(table)


def test_phase_margin_fails_on_a_nan():
    table = two_pole_loop()
    table["magnitude"][0] = np.nan
    with pytest.raises((spice.SimulationError, ValueError)):
        driver_cm.phase_margin(table)


# Open-loop driver

DRIVER = """.subckt other a b
R1 a b 1
.ends
.subckt drv gp gn vbp en reduced padp padn vdd vss
Nsinkp padp sg vss vss nmos_lvt nfin=8 l=21n
Nsinkn padn sg vss vss nmos_lvt nfin=8 l=21n
Namp sg padp vss vss nmos_lvt nfin=2 l=21n
.ends
"""


def test_open_loop_cells_break_only_the_sink_gates(tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(DRIVER)
    cells = driver_cm.open_loop_cells(netlist).splitlines()
    assert cells[0] == ".subckt drv_open gp gn vbp en reduced padp padn vdd vss inject"
    assert "Nsinkp padp sgbreak vss vss nmos_lvt nfin=8 l=21n" in cells
    assert "Nsinkn padn sgbreak vss vss nmos_lvt nfin=8 l=21n" in cells
    assert "Namp sg padp vss vss nmos_lvt nfin=2 l=21n" in cells
    assert cells[-1] == ".ends drv_open"


SEGMENTED = """.subckt drv gp gn vbp en reduced padp padn vdd vss
Nsinksegn sgb full sg vss nmos_lvt nfin=4 l=21n
Nsinksegoff sgb reduced vss vss nmos_lvt nfin=2 l=21n
Nsinkoff sg enb vss vss nmos_lvt nfin=2 l=21n
Nsinkpa padp sg vss vss nmos_slvt nfin=32 l=21n
Nsinkpb padp sgb vss vss nmos_slvt nfin=32 l=21n
Nsinkna padn sg vss vss nmos_slvt nfin=32 l=21n
Nsinknb padn sgb vss vss nmos_slvt nfin=32 l=21n
Notamirror sg od vdd vdd pmos_lvt nfin=64 l=21n
.ends
"""


def test_open_loop_cells_break_sg_before_the_sink_segments(tmp_path):
    print("loop broken at sg ahead of the sinks and of the segment switch")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(SEGMENTED)
    cells = driver_cm.open_loop_cells(netlist).splitlines()
    assert cells[0] == ".subckt drv_open gp gn vbp en reduced padp padn vdd vss inject"
    assert "Nsinkpa padp sgbreak vss vss nmos_slvt nfin=32 l=21n" in cells
    assert "Nsinkna padn sgbreak vss vss nmos_slvt nfin=32 l=21n" in cells
    assert "Nsinksegn sgb full sgbreak vss nmos_lvt nfin=4 l=21n" in cells
    assert "Nsinkpb padp sgb vss vss nmos_slvt nfin=32 l=21n" in cells

    # the amplifier and the disable switch stay on sg
    assert "Notamirror sg od vdd vdd pmos_lvt nfin=64 l=21n" in cells
    assert "Nsinkoff sg enb vss vss nmos_lvt nfin=2 l=21n" in cells


def test_open_loop_cells_fail_with_one_pad_unbroken(tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(SEGMENTED.replace("Nsinkna padn sg ", "Nsinkna padn sgb "))
    with pytest.raises(spice.SimulationError):
        driver_cm.open_loop_cells(netlist)


def test_open_loop_cells_fail_without_the_sinks(tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(DRIVER.replace("Nsinkn", "Nother"))
    with pytest.raises(spice.SimulationError):
        driver_cm.open_loop_cells(netlist)
