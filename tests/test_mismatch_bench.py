"""Mismatch bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402
from ranzel import measure, spice  # noqa: E402

VDD = 0.7
PS = 1e-12

# A cell of two subcircuits beside one it does not use
NETLIST = """* test cells
.subckt tinv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Nn y a vss vss nmos_lvt nfin=4 l=21n
.ends
.subckt other a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 l=21n
Nn y a vss vss nmos_lvt nfin=2 l=21n
.ends
.subckt dly inp inn outp outn vdd vss
X1 inp outn vdd vss tinv
X2 inn outp vdd vss tinv
Cwire outp vss 1f
.ends
"""


# Netlist

def test_cell_subckts_follow_the_instances():
    assert mismatch.cell_subckts(NETLIST) == {"dly", "tinv"}


def test_cell_subckts_fail_on_a_missing_subcircuit():
    with pytest.raises(spice.SimulationError):
        mismatch.cell_subckts(NETLIST.replace(".subckt tinv ", ".subckt tbuf "))


def test_mismatch_goes_on_the_cell_only():
    print("mismatch on the cell's transistors")
    text, count = mismatch.with_cell_mismatch(NETLIST)
    blocks = mismatch.subckt_blocks(text)
    assert count == 2
    assert blocks["tinv"].count("delvtrand") == 2
    assert "delvtrand" not in blocks["other"] and "delvtrand" not in blocks["dly"]
    assert "sqrt(2/max(4, 2))" in blocks["tinv"]


# Stimulus and deck

def test_pattern_holds_single_bit_pulses_of_both_levels():
    points, end = mismatch.pattern_points(VDD)
    time = np.arange(0, end, 0.25 * PS)
    times, values = zip(*points)
    wave = np.interp(time, times, values)
    crossings, directions = measure.crossings(time, wave, VDD / 2)
    widths = np.diff(crossings)
    assert wave[0] == 0.0 and directions[0] == 1
    assert crossings[0] == pytest.approx(mismatch.FIRST_EDGE, abs=0.01 * PS)
    assert all(np.diff(times) > 0)
    single = np.isclose(widths, mismatch.UI, atol=0.01 * PS)
    assert np.any(single & (directions[:-1] > 0)) and np.any(single & (directions[:-1] < 0))
    assert widths.max() >= 2 * mismatch.UI - 0.01 * PS


def corner(tmp_path):
    return {"name": "tt", "vdd": VDD, "folder": tmp_path, "header": Path("header.inc"),
            "netlist": Path("netlist.sp")}


def test_seed_goes_ahead_of_the_corner_header(tmp_path):
    deck = mismatch.deck(corner(tmp_path), "cells.sp", 7, 2e-9, {}).splitlines()
    seed = deck.index(".option seed=7")
    assert seed < deck.index(".include header.inc")


def test_clean_deck_has_no_seed(tmp_path):
    deck = mismatch.deck(corner(tmp_path), "cells.sp", None, 2e-9, {})
    assert ".option seed" not in deck


def test_deck_sources_set_no_breakpoints(tmp_path):
    deck = mismatch.deck(corner(tmp_path), "cells.sp", 3, 2e-9, {})
    assert "Bsrcp srcp 0 v = pwl(time," in deck and "Bsrcn srcn 0 v = pwl(time," in deck
    assert f"0 {mismatch.MAX_STEP:g} uic" in deck


# Width errors

def delayed(time, wave, rise_delay, fall_delay, edge=10e-12):
    """A copy of wave whose rising and falling mid-crossings move by their own delays."""
    crossings, directions = measure.crossings(time, wave, VDD / 2)
    points = [(0.0, 0.0 if wave[0] < VDD / 2 else VDD)]
    for crossing, direction in zip(crossings, directions):
        centre = crossing + (rise_delay if direction > 0 else fall_delay)
        before, after = (0.0, VDD) if direction > 0 else (VDD, 0.0)
        points += [(centre - edge / 2, before), (centre + edge / 2, after)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def table_of(rise_delay, fall_delay):
    points, end = mismatch.pattern_points(VDD)
    time = np.arange(0, end + 0.6e-9, 0.25 * PS)
    times, values = zip(*points)
    dinp = np.interp(time, times, values)
    doutp = delayed(time, dinp, rise_delay, fall_delay)
    return time, {"v(dinp)": dinp, "v(dinn)": VDD - dinp, "v(doutp)": doutp, "v(doutn)": VDD - doutp}


@pytest.mark.parametrize("gap", [3 * PS, -3 * PS])
def test_width_errors_keep_the_sign_of_each_pulse(gap):
    print(f"width errors with the rising edge {gap / PS:+.0f} ps later")
    time, table = table_of(400 * PS + gap, 400 * PS)
    errors, delays, senses = mismatch.width_errors(time, table, 0.0)
    assert np.abs(errors) == pytest.approx(np.full(errors.size, abs(gap)), abs=0.02 * PS)
    highs = errors[senses[:-1] > 0]
    assert highs == pytest.approx(np.full(highs.size, -gap), abs=0.02 * PS)
    assert delays[senses > 0] == pytest.approx(np.full(np.sum(senses > 0), 400 * PS + gap), abs=0.02 * PS)


def test_width_errors_fail_on_a_lost_pulse():
    time, table = table_of(400 * PS, 400 * PS)
    crossings, _ = measure.crossings(time, table["v(doutp)"], VDD / 2)
    hold = (time > crossings[1] - 2 * PS) & (time < crossings[3] + 2 * PS)
    table["v(doutp)"] = np.where(hold, table["v(doutp)"][np.searchsorted(time, crossings[1] - 2 * PS)],
                                 table["v(doutp)"])
    table["v(doutn)"] = VDD - table["v(doutp)"]
    with pytest.raises(spice.SimulationError):
        mismatch.width_errors(time, table, 0.0)


# Worst seed

@pytest.mark.parametrize("order", [1, -1])
def test_widest_error_is_the_largest_magnitude_in_either_order(order):
    errors = [0.5 * PS, -4.0 * PS, 3.0 * PS][::order]
    assert mismatch.widest(errors) == pytest.approx(4.0 * PS)
    assert mismatch.widest({1: 1.0 * PS, 2: 2.5 * PS}.values()) == pytest.approx(2.5 * PS)


@pytest.mark.parametrize("errors", [[], [1.0 * PS, float("nan")]])
def test_widest_error_fails_without_a_finite_error(errors):
    with pytest.raises(ValueError):
        mismatch.widest(errors)


# Driver operating points

def driver_table(low, high, reduced_low, reduced_high):
    """Pads at data low and data high; each state is (p, n)."""
    return {"time": np.array([0.0, VDD]),
            "padp": np.array([low[0], high[0]]), "padn": np.array([low[1], high[1]]),
            "redp": np.array([reduced_low[0], reduced_high[0]]), "redn": np.array([reduced_low[1], reduced_high[1]])}


def test_driver_levels_read_both_states_of_both_modes():
    print("driver swing from two unequal data states")
    levels = mismatch.driver_levels(driver_table((0.28, 0.41), (0.40, 0.29), (0.30, 0.42), (0.41, 0.31)))
    assert levels["full"][0] == pytest.approx(0.11 + 0.13, abs=1e-9)
    assert levels["full"][1] == pytest.approx((0.28 + 0.41 + 0.40 + 0.29) / 4, abs=1e-9)
    assert levels["reduced"][0] == pytest.approx(0.10 + 0.12, abs=1e-9)
    assert levels["reduced"][1] == pytest.approx((0.30 + 0.42 + 0.41 + 0.31) / 4, abs=1e-9)


def test_driver_levels_fail_on_a_swapped_state():
    with pytest.raises(ValueError):
        mismatch.driver_levels(driver_table((0.40, 0.29), (0.28, 0.41), (0.30, 0.42), (0.41, 0.31)))
    with pytest.raises(ValueError):
        mismatch.driver_levels(driver_table((0.28, 0.41), (0.40, 0.29), (0.41, 0.31), (0.30, 0.42)))


def test_driver_levels_fail_on_a_missing_state_or_a_nan():
    table = driver_table((0.28, 0.41), (0.40, 0.29), (0.30, 0.42), (0.41, 0.31))
    one = {name: values[:1] for name, values in table.items()}
    with pytest.raises(spice.SimulationError):
        mismatch.driver_levels(one)
    table["redn"][1] = np.nan
    with pytest.raises(spice.SimulationError):
        mismatch.driver_levels(table)
    with pytest.raises(KeyError):
        mismatch.driver_levels({name: values for name, values in table.items() if name != "padn"})


DRIVER_NETLIST = NETLIST + """.subckt bias iref vbp vbn vdd vss
Npdiode iref iref vdd vdd pmos_lvt nfin=16 l=21n
.ends
.subckt predrv d en s0 s1 s2 gp gn vdd vss
X1 d gp vdd vss tinv
.ends
.subckt drv gp gn vbp en reduced padp padn vdd vss
Ntail tail vbp vdd vdd pmos_lvt nfin=480 l=21n
Nsink padp sg vss vss nmos_slvt nfin=32 l=21n
.ends
"""


def test_driver_mismatch_goes_on_bias_predrv_and_drv_only():
    print("mismatch on the driver's cells")
    text, count = mismatch.driver_cells_mismatch(DRIVER_NETLIST)
    blocks = mismatch.subckt_blocks(text)
    assert count == 5
    assert blocks["bias"].count("delvtrand") == 1 and blocks["drv"].count("delvtrand") == 2
    assert blocks["tinv"].count("delvtrand") == 2
    assert "delvtrand" not in blocks["other"]
    assert "sqrt(2/max(480, 2))" in blocks["drv"]


def test_driver_deck_puts_the_seed_before_the_header(tmp_path):
    corner = {"name": "tt", "vdd": VDD, "header": tmp_path / "header.spice", "folder": tmp_path}
    lines = mismatch.driver_deck(corner, tmp_path / "cells.spice", 3).splitlines()
    assert lines.index(".option seed=3") < lines.index(f".include {corner['header']}")
    assert "Xdrvreduced gpr gnr vbp en en redp redn vdd 0 drv" in lines
    assert "Xdrv gp gn vbp en 0 padp padn vdd 0 drv" in lines
    assert f"dc vdata 0 {VDD:g} {VDD:g}" in lines
