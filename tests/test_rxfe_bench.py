"""Receiver front-end bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rxfe  # noqa: E402
from ranzel import prbs, spice  # noqa: E402

UI = rxfe.UI
VDD = 0.7
PS = 1e-12


def nrz(time, bits, rise, fall, low, high, late=None, edge=10e-12):
    """Data whose rising and falling mid-crossings sit rise and fall after each bit boundary.

    late maps a bit index to extra delay of the edge that starts that bit.
    """
    late = late or {}
    points = [(0.0, high if bits[0] else low)]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        centre = k * UI + (rise if bits[k] else fall) + late.get(k, 0.0)
        points += [(centre - edge / 2, high if bits[k - 1] else low), (centre + edge / 2, high if bits[k] else low)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def corner(tmp_path):
    return {"name": "tt", "vdd": VDD, "folder": tmp_path, "header": Path("header.inc"),
            "netlist": Path("netlist.sp")}


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


# Source divider

def test_divider_gives_50_ohm_and_the_swing():
    print("bench source divider at 0.7 V")
    series, shunt = rxfe.divider(VDD)
    upper = series + rxfe.INVERTER_OHM
    assert upper * shunt / (upper + shunt) == pytest.approx(rxfe.SOURCE_OHM, rel=1e-9)

    # Each side steps SWING open-circuit and half of it across its 50 ohm leg, in opposite directions.
    step = VDD * shunt / (upper + shunt)
    assert step == pytest.approx(rxfe.SWING, rel=1e-9)


def test_divider_follows_the_supply():
    low, high = rxfe.divider(0.665), rxfe.divider(0.735)
    assert low[0] < high[0]
    assert low[1] > high[1]


# Edge timing

BITS = prbs.prbs7(prbs.PRBS7_PERIOD + 1)
TIME = np.arange(0, len(BITS) * UI, 0.25e-12)


def test_timing_reads_duty_error_with_its_sign():
    print("duty error of +3 ps and of -3 ps")
    wave = nrz(TIME, BITS, 2 * PS, -1 * PS, 0.0, VDD)
    duty, spread = rxfe.timing(TIME, wave, VDD / 2, 0.0, "test")
    assert duty == pytest.approx(3 * PS, abs=0.05 * PS)
    assert spread == pytest.approx(3 * PS, abs=0.05 * PS)

    wave = nrz(TIME, BITS, -1 * PS, 2 * PS, 0.0, VDD)
    duty, spread = rxfe.timing(TIME, wave, VDD / 2, 0.0, "test")
    assert duty == pytest.approx(-3 * PS, abs=0.05 * PS)
    assert spread == pytest.approx(3 * PS, abs=0.05 * PS)


def test_timing_spread_counts_one_late_edge():
    edges = [k for k in range(1, len(BITS)) if BITS[k] != BITS[k - 1]]
    wave = nrz(TIME, BITS, 0.0, 0.0, 0.0, VDD, late={edges[10]: 4 * PS})
    duty, spread = rxfe.timing(TIME, wave, VDD / 2, 0.0, "test")
    assert spread == pytest.approx(4 * PS, abs=0.05 * PS)
    assert abs(duty) < 0.2 * PS


def test_timing_centres_edges_that_straddle_half_a_bit():
    print("edges near the half-bit wrap")
    wave = nrz(TIME, BITS, 38 * PS, 41 * PS, 0.0, VDD)
    duty, spread = rxfe.timing(TIME, wave, VDD / 2, 0.0, "test")
    assert duty == pytest.approx(-3 * PS, abs=0.05 * PS)
    assert spread == pytest.approx(3 * PS, abs=0.05 * PS)


def test_timing_fails_with_too_few_edges():
    wave = nrz(TIME, BITS, 0.0, 0.0, 0.0, VDD)
    short = TIME < 12 * UI
    with pytest.raises(spice.SimulationError):
        rxfe.timing(TIME[short], wave[short], VDD / 2, 0.0, "test")


def test_timing_fails_on_a_nan():
    wave = nrz(TIME, BITS, 0.0, 0.0, 0.0, VDD)
    wave[1000] = np.nan
    with pytest.raises(ValueError):
        rxfe.timing(TIME, wave, VDD / 2, 0.0, "test")


# PRBS figures

def prbs_table(outp_offsets, outn_offsets, pad_late=None):
    bits = prbs.prbs7(rxfe.PRBS_BITS)
    time = np.arange(0, rxfe.PRBS_BITS * UI, 0.25e-12)
    pad = nrz(time, bits, 0.0, 0.0, -0.05, 0.05, late=pad_late)
    return {
        "time": time,
        "padp": 0.35 + pad / 2,
        "padn": 0.35 - pad / 2,
        "outp": nrz(time, bits, *outp_offsets, 0.0, VDD),
        "outn": nrz(time, 1 - bits, *outn_offsets, 0.0, VDD),
        "iamp": np.full_like(time, -1e-3),
        "ic2c": np.full_like(time, -0.5e-3),
    }


def run_prbs(tmp_path, monkeypatch, capsys, table):
    monkeypatch.setattr(rxfe.spice, "run", lambda *args, **kwargs: "")
    monkeypatch.setattr(rxfe.spice, "load_wrdata", lambda *args, **kwargs: table)
    rxfe.run_prbs(corner(tmp_path))
    return figures(capsys.readouterr().out)


def test_prbs_takes_the_worst_side(tmp_path, monkeypatch, capsys):
    print("PRBS figures, outn the worse side")

    # outp duty +3 ps; outn duty +6 ps; the differential crossings average both sides
    found = run_prbs(tmp_path, monkeypatch, capsys, prbs_table((3 * PS, 0.0), (0.0, -6 * PS)))
    assert found["duty_error_ps"] == pytest.approx(6.0, abs=0.05)
    assert found["ddj_ps"] == pytest.approx(6.0, abs=0.05)
    assert found["pad_swing_mvppd"] == pytest.approx(100.0, abs=0.5)
    assert found["pad_ddj_ps"] == pytest.approx(0.0, abs=0.05)
    assert found["power_mw"] == pytest.approx(1.5e-3 * VDD * 1e3, rel=1e-3)


def test_prbs_takes_the_worst_side_in_either_order(tmp_path, monkeypatch, capsys):
    print("PRBS figures, outp the worse side")
    found = run_prbs(tmp_path, monkeypatch, capsys, prbs_table((0.0, -6 * PS), (3 * PS, 0.0)))
    assert found["duty_error_ps"] == pytest.approx(6.0, abs=0.05)
    assert found["ddj_ps"] == pytest.approx(6.0, abs=0.05)


def test_prbs_reports_a_late_pad_edge(tmp_path, monkeypatch, capsys):
    bits = prbs.prbs7(rxfe.PRBS_BITS)
    edges = [k for k in range(rxfe.LEAD_BITS + 5, len(bits)) if bits[k] != bits[k - 1]]
    table = prbs_table((0.0, 0.0), (0.0, 0.0), pad_late={edges[3]: 2.5 * PS})
    found = run_prbs(tmp_path, monkeypatch, capsys, table)
    assert found["pad_ddj_ps"] == pytest.approx(2.5, abs=0.05)


def test_prbs_fails_on_a_dead_output(tmp_path, monkeypatch, capsys):
    table = prbs_table((0.0, 0.0), (0.0, 0.0))
    table["outn"] = np.zeros_like(table["time"])
    with pytest.raises(spice.SimulationError):
        run_prbs(tmp_path, monkeypatch, capsys, table)


# Amplifier figures

def amplifier_log(gains, bandwidths):
    lines = [f"ampcm{k} = {0.45 + 0.01 * k}" for k in range(3)]
    lines += [f"gaindb{k} = {gain}" for k, gain in enumerate(gains)]
    lines += [f"bw{k} = {bandwidth}" for k, bandwidth in enumerate(bandwidths)]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_amplifier_reports_the_lowest_gain_and_bandwidth(tmp_path, monkeypatch, capsys, order):
    print(f"amplifier figures, common modes in order {order}")
    gains = np.array([12.5, 11.0, 13.2])[list(order)]
    bandwidths = np.array([9e9, 11e9, 7.5e9])[list(order)]
    monkeypatch.setattr(rxfe.spice, "run", lambda *args, **kwargs: amplifier_log(gains, bandwidths))
    rxfe.run_amplifier(corner(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["gain_db"] == pytest.approx(11.0)
    assert found["bw_ghz"] == pytest.approx(7.5)
    assert found["amp_cm_v"] == pytest.approx(0.46)


def test_amplifier_fails_on_a_missing_bandwidth(tmp_path, monkeypatch):
    log = amplifier_log([12, 12, 12], [9e9, 9e9, 9e9]).replace("bw2 = 9000000000.0\n", "")
    monkeypatch.setattr(rxfe.spice, "run", lambda *args, **kwargs: log)
    with pytest.raises(spice.SimulationError):
        rxfe.run_amplifier(corner(tmp_path))


# Termination figures

def test_termination_reads_resistance_switch_and_pad_capacitance(tmp_path, monkeypatch, capsys):
    print("termination figures")
    common = np.arange(0.30, 0.40001, 0.005)
    table = {"time": common, "term": 100 + 40 * (common - 0.35), "switchp": 3 + 10 * (common - 0.30),
             "switchn": 4 - 10 * (common - 0.30)}
    monkeypatch.setattr(rxfe.spice, "run", lambda *args, **kwargs: "capon = 1.0e-13\ncapoff = 6.0e-14\n")
    monkeypatch.setattr(rxfe.spice, "load_wrdata", lambda *args, **kwargs: table)
    rxfe.run_termination(corner(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["term_ohm"] == pytest.approx(100.0, abs=1e-3)
    assert found["switch_ohm"] == pytest.approx(4.0, abs=1e-4)
    assert found["pad_cap_on_ff"] == pytest.approx(200.0, abs=1e-3)
    assert found["pad_cap_off_ff"] == pytest.approx(120.0, abs=1e-2)


# Converter crossings on the offset ramp

def ramp_table(rising, falling):
    import rxfe_offset
    time = np.linspace(0, 2 * rxfe_offset.RAMP, 2001)
    diff = np.interp(time, [0, rxfe_offset.RAMP, 2 * rxfe_offset.RAMP],
                     [-rxfe_offset.SPAN, rxfe_offset.SPAN, -rxfe_offset.SPAN])
    up = time <= rxfe_offset.RAMP
    out = np.where(up, np.sign(diff - rising), np.sign(diff - falling)) * 0.7
    return {"time": time, "diff": diff, "out": out}


@pytest.mark.parametrize("rising, falling", [(0.004, -0.002), (-0.003, -0.009)])
def test_ramp_thresholds_in_both_directions(rising, falling):
    import rxfe_offset
    print(f"converter flips at {rising * 1e3:+.0f} mV rising and {falling * 1e3:+.0f} mV falling")
    up, down = rxfe_offset.thresholds(ramp_table(rising, falling), 1)
    assert up == pytest.approx(rising, abs=0.1e-3)
    assert down == pytest.approx(falling, abs=0.1e-3)


def test_ramp_without_a_flip_fails():
    import rxfe_offset
    table = ramp_table(0.0, 0.0)
    table["out"] = np.full(table["time"].size, -0.7)
    with pytest.raises(spice.SimulationError):
        rxfe_offset.thresholds(table, 1)
