"""Receiver front-end bench measurements"""

import math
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


# Series RC fit of a pad load

def series_admittance(ohm, farad, shunt=None, frequencies=rxfe.FIT_HZ):
    """Admittance of ohm in series with farad, with an optional resistance in parallel."""
    values = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        value = 1 / (ohm + 1 / (1j * omega * farad))
        values.append(value + (1 / shunt if shunt else 0))
    return values


@pytest.mark.parametrize("ohm, farad", [(50.0, 750e-15), (100.0, 170e-15), (52.5, 930e-15), (200.0, 20e-15)])
def test_series_rc_recovers_a_known_load(ohm, farad):
    print(f"series RC fit of {farad * 1e15:.0f} fF behind {ohm:.1f} ohm")
    fitted = rxfe.series_rc(rxfe.FIT_HZ, series_admittance(ohm, farad))
    assert fitted[0] == pytest.approx(ohm, rel=0.01)
    assert fitted[1] == pytest.approx(farad, rel=0.01)


def test_series_rc_ignores_a_parallel_resistance():
    print("series RC fit beside a 100 ohm DC path")
    fitted = rxfe.series_rc(rxfe.FIT_HZ, series_admittance(50.0, 600e-15, shunt=100.0))
    assert fitted[0] == pytest.approx(50.0, rel=0.01)
    assert fitted[1] == pytest.approx(600e-15, rel=0.01)


def test_series_rc_follows_a_factor_of_two():
    base = rxfe.series_rc(rxfe.FIT_HZ, series_admittance(50.0, 600e-15))
    wider = rxfe.series_rc(rxfe.FIT_HZ, series_admittance(50.0, 1200e-15))
    longer = rxfe.series_rc(rxfe.FIT_HZ, series_admittance(100.0, 600e-15))
    assert wider[1] / base[1] == pytest.approx(2.0, rel=0.01)
    assert wider[0] == pytest.approx(base[0], rel=0.01)
    assert longer[0] / base[0] == pytest.approx(2.0, rel=0.01)
    assert longer[1] == pytest.approx(base[1], rel=0.01)


def test_series_rc_is_not_im_over_omega():
    # Im(Y)/omega at 6.4 GHz reads far below the capacitance once omega R C passes 1.
    farad = 750e-15
    admittance = series_admittance(50.0, farad)
    reading = admittance[1].imag / (2 * math.pi * rxfe.FIT_HZ[1])
    assert reading < 0.5 * farad
    assert rxfe.series_rc(rxfe.FIT_HZ, admittance)[1] == pytest.approx(farad, rel=0.01)


@pytest.mark.parametrize("frequencies, admittances", [
    (rxfe.FIT_HZ, [complex(math.nan, 1e-3), 1e-2 + 5e-3j]),
    (rxfe.FIT_HZ, [1e-3 + 1e-3j, complex(1e-2, math.inf)]),
    ((1e9, math.nan), [1e-3 + 1e-3j, 1e-2 + 5e-3j]),
    ((rxfe.FIT_HZ[1], rxfe.FIT_HZ[0]), series_admittance(50.0, 600e-15)),
    ((1e9, 1e9), [1e-3 + 1e-3j, 1e-3 + 1e-3j]),
    (rxfe.FIT_HZ, series_admittance(50.0, 600e-15)[:1]),
    (rxfe.FIT_HZ, [1e-3 - 1e-3j, 1e-2 - 5e-3j]),
    (rxfe.FIT_HZ, [0.01 + 1e-3j, 0.01 + 1e-2j]),
])
def test_series_rc_fails_on_garbled_input(frequencies, admittances):
    with pytest.raises(ValueError):
        rxfe.series_rc(frequencies, admittances)


# Termination figures

def termination_log(loads):
    lines = []
    for state, values in loads.items():
        for index, value in enumerate(values):
            lines += [f"re{state}{index} = {value.real!r}", f"im{state}{index} = {value.imag!r}"]
    return "\n".join(lines) + "\n"


def termination_table(swap=False):
    common = np.arange(0.30, 0.40001, 0.005)
    rising, falling = 3 + 10 * (common - 0.30), 4 - 10 * (common - 0.30)
    weak_rising, weak_falling = 2 + 20 * (common - 0.30), 3.5 - 20 * (common - 0.30)
    if swap:
        rising, falling, weak_rising, weak_falling = falling, rising, weak_falling, weak_rising
    return {"time": common, "term": 100 + 40 * (common - 0.35), "switchp": rising, "switchn": falling,
            "weakterm": 200 - 60 * (common - 0.35), "weakswitchp": weak_rising, "weakswitchn": weak_falling}


LOADS = {
    "on": [1 / 51 + 2j * math.pi * frequency * 0.4e-15 for frequency in rxfe.FIT_HZ],
    "weak": series_admittance(100.0, 170e-15, shunt=200.0),
    "off": series_admittance(52.5, 930e-15),
}


def run_termination(tmp_path, monkeypatch, capsys, log, table):
    monkeypatch.setattr(rxfe.spice, "run", lambda *args, **kwargs: log)
    monkeypatch.setattr(rxfe.spice, "load_wrdata", lambda *args, **kwargs: table)
    rxfe.run_termination(corner(tmp_path))
    return figures(capsys.readouterr().out)


@pytest.mark.parametrize("swap", [False, True])
def test_termination_reads_every_state(tmp_path, monkeypatch, capsys, swap):
    print(f"termination figures, worse switch on the {'negative' if swap else 'positive'} leg")
    found = run_termination(tmp_path, monkeypatch, capsys, termination_log(LOADS), termination_table(swap))
    assert found["term_ohm"] == pytest.approx(100.0, abs=1e-3)
    assert found["switch_ohm"] == pytest.approx(4.0, abs=1e-4)
    assert found["weak_term_ohm"] == pytest.approx(200.0, abs=1e-3)
    assert found["weak_switch_ohm"] == pytest.approx(4.0, abs=1e-4)
    assert found["pad_cap_on_ff"] == pytest.approx(0.4, abs=1e-3)
    assert found["pad_weak_ohm"] == pytest.approx(100.0, rel=0.01)
    assert found["pad_weak_ff"] == pytest.approx(170.0, rel=0.01)
    assert found["pad_off_ohm"] == pytest.approx(52.5, rel=0.01)
    assert found["pad_off_ff"] == pytest.approx(930.0, rel=0.01)


def test_termination_keeps_the_states_apart(tmp_path, monkeypatch, capsys):
    print("termination figures with the weak and off loads exchanged")
    loads = {"on": LOADS["on"], "weak": LOADS["off"], "off": LOADS["weak"]}
    found = run_termination(tmp_path, monkeypatch, capsys, termination_log(loads), termination_table())
    assert found["pad_weak_ff"] == pytest.approx(930.0, rel=0.01)
    assert found["pad_off_ff"] == pytest.approx(170.0, rel=0.01)


def test_termination_fails_on_a_missing_admittance(tmp_path, monkeypatch, capsys):
    log = termination_log(LOADS).replace("imweak1", "imweak7")
    with pytest.raises(spice.SimulationError):
        run_termination(tmp_path, monkeypatch, capsys, log, termination_table())


def test_termination_fails_on_a_load_that_is_not_capacitive(tmp_path, monkeypatch, capsys):
    loads = dict(LOADS, off=[value.conjugate() for value in LOADS["off"]])
    with pytest.raises(ValueError):
        run_termination(tmp_path, monkeypatch, capsys, termination_log(loads), termination_table())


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
