"""Channel model tests"""

import dataclasses
import subprocess
import sys

import numpy as np
import pytest

from channel import network, pulse, spice
from channel.rlgc import (CONDUCTORS, LONG, PAIRS, SHORT, Channel, Coupling, dielectric_rungs,
                          loss_positions, sections, skin_rungs)

STROBE = 6.4e9


def report(message):
    print(message, file=sys.stderr, flush=True)


def lossless(**changes):
    """A 50 Ohm line with no loss, no ends and no coupling."""
    values = dict(name="lossless", length=0.05, inductance=250e-9, capacitance=100e-12,
                  resistance=0.0, skin_resistance=0.0, conductance=0.0, loss_tangent=0.0,
                  sections=200, loss_every=1, skin_corners=(), dielectric_corners=(),
                  bond_inductance=0.0, pad_capacitance=0.0)
    values.update(changes)
    return Channel(**values)


# Loss and crosstalk at the strobe frequency

@pytest.mark.parametrize("pair", ["d2", "d3", "s", "d4"])
def test_long_loss(pair):
    loss = network.insertion_loss(LONG, STROBE, pair)
    report(f"long {pair} SDD21 loss {loss:.3f} dB")
    assert 7.75 <= loss <= 8.25


@pytest.mark.parametrize("pair", ["d2", "d3", "s", "d4"])
def test_short_loss(pair):
    loss = network.insertion_loss(SHORT, STROBE, pair)
    report(f"short {pair} SDD21 loss {loss:.3f} dB")
    assert 1.75 <= loss <= 2.25


@pytest.mark.parametrize("source, receiver", [("d2", "d3"), ("d3", "d2")])
def test_data_crosstalk(source, receiver):
    fext = network.far_end_crosstalk(LONG, source, receiver, STROBE)
    report(f"long FEXT {source} to {receiver} {fext:.2f} dB")
    assert -33 <= fext <= -27


@pytest.mark.parametrize("source, receiver", [("d3", "s"), ("s", "d3"), ("d4", "s"), ("s", "d4")])
def test_strobe_crosstalk(source, receiver):
    fext = network.far_end_crosstalk(LONG, source, receiver, STROBE)
    report(f"long FEXT {source} to {receiver} {fext:.2f} dB")
    assert -43 <= fext <= -37


def test_short_hop_is_uncoupled():
    fext = network.far_end_crosstalk(SHORT, "d2", "d3", STROBE)
    report(f"short FEXT d2 to d3 {fext:.1f} dB")
    assert fext < -200


# Known answers of the RLGC math

@pytest.mark.parametrize("loss_every", [1, 10])
def test_lossless_delay(loss_every):
    # Groups of ten write nine sections of each as one lossless line
    line = lossless(loss_every=loss_every)
    frequency = np.array([10e6, 11e6])
    transfer = network.sdd(line, frequency)
    phase = np.unwrap(np.angle(transfer))
    delay = -(phase[1] - phase[0]) / (2 * np.pi * (frequency[1] - frequency[0]))
    expected = 0.05 * np.sqrt(250e-9 * 100e-12)
    report(f"lossless delay {delay * 1e12:.2f} ps, expected {expected * 1e12:.2f} ps")
    assert delay == pytest.approx(expected, rel=0.01)
    assert abs(transfer[0]) == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("loss_every", [1, 10])
def test_lossless_quarter_wave_impedance(loss_every):
    # A 100 Ohm line on 50 Ohm ports reflects (100^2 - 50^2) / (100^2 + 50^2) at a quarter wave
    line = lossless(inductance=500e-9, capacitance=50e-12, loss_every=loss_every)
    quarter = 1 / (4 * line.delay)
    reflection = abs(network.scattering(line, quarter)[0, 0, 0])
    report(f"quarter-wave reflection {reflection:.4f}, expected 0.6")
    assert reflection == pytest.approx(0.6, abs=0.01)


def test_lossless_pulse_amplitude_and_delay():
    # A matched lossless pair passes half the 1 V source to the load
    line = lossless()
    ui, edge, start = 400e-12, 60e-12, 100e-12
    time, volts = pulse.pulse_response(line, ui=ui, edge=edge, start=start, duration=2e-9)
    middle = start + (ui + edge) / 2 + line.delay
    level = np.interp(middle, time, volts)
    crossing = time[np.argmax(volts > 0.25)]
    expected = start + edge / 2 + line.delay
    report(f"lossless pulse {level:.4f} V mid-bit, half height at {crossing * 1e12:.1f} ps, "
           f"expected 0.5 V at {expected * 1e12:.1f} ps")
    assert level == pytest.approx(0.5, abs=0.002)
    assert crossing == pytest.approx(expected, abs=2e-12)


def test_pulse_terminations_divide_at_dc():
    # A lossless line settles to the resistive divider of its terminations
    line = lossless()
    ui, edge, start = 3e-9, 60e-12, 100e-12
    time, volts = pulse.pulse_response(line, ui=ui, edge=edge, start=start, duration=8e-9,
                                       source_resistance=25.0, load_resistance=100.0)
    level = np.interp(start + ui, time, volts)
    report(f"25 Ohm source, 100 Ohm load: {level:.4f} V late in the bit, expected 0.8 V")
    assert level == pytest.approx(0.8, abs=0.002)


def test_sections_resolve_the_edge():
    # Four times as many sections, with loss in every fourth, stand in for the distributed line
    finer = dataclasses.replace(LONG, sections=4 * LONG.sections, loss_every=4)
    report(f"long ladder: {LONG.delay / LONG.sections * 1e12:.2f} ps a section")
    _, coarse = pulse.pulse_response(LONG, step=1e-12, duration=3e-9)
    _, fine = pulse.pulse_response(finer, step=1e-12, duration=3e-9)
    peak_error = coarse.max() / fine.max() - 1
    worst = np.abs(coarse - fine).max() / fine.max()
    report(f"against {finer.sections} sections: peak error {peak_error * 100:.2f} %, "
           f"worst sample {worst * 100:.2f} % of peak")
    assert abs(peak_error) <= 0.03
    assert worst <= 0.03


def test_skin_rungs_follow_square_root():
    group = LONG.section_length * LONG.loss_every
    section = dataclasses.replace(sections(LONG)[1], inductance=0, resistance=0)
    frequency = np.geomspace(1e9, 20e9, 9)
    resistance = section.series_impedance(frequency).real
    target = LONG.skin_resistance * group * np.sqrt(frequency / 1e9)
    report(f"skin rungs over target {np.round(resistance / target, 3)}")
    assert np.all(np.abs(resistance / target - 1) < 0.2)
    assert len(skin_rungs(LONG, group)) == len(LONG.skin_corners)


def test_dielectric_rungs_follow_loss_tangent():
    group = LONG.section_length * LONG.loss_every
    section = sections(LONG)[1]
    frequency = np.geomspace(1e9, 20e9, 9)
    conductance = section.shunt_admittance(frequency).real
    target = 2 * np.pi * frequency * LONG.capacitance * group * LONG.loss_tangent
    report(f"dielectric rungs over target {np.round(conductance / target, 3)}")
    assert np.all(np.abs(conductance / target - 1) < 0.25)
    assert len(dielectric_rungs(LONG, group)) == len(LONG.dielectric_corners)


def test_loss_positions_one_per_group():
    positions = loss_positions(LONG)
    groups = [(p - 1) // LONG.loss_every for p in positions]
    assert groups == list(range(LONG.sections // LONG.loss_every))
    assert len(set(np.diff(positions))) > 2


# Garbled inputs

@pytest.mark.parametrize("changes", [
    {"length": -0.1},
    {"capacitance": 0.0},
    {"skin_resistance": float("nan")},
    {"sections": 150},
    {"pad_capacitance": "150f"},
    {"data_coupling": Coupling(inductive=1.2, capacitive=0.01)},
])
def test_garbled_channel_raises(changes):
    with pytest.raises(ValueError):
        dataclasses.replace(LONG, **changes)


def test_coupling_beyond_a_lossy_section_raises():
    with pytest.raises(ValueError):
        sections(dataclasses.replace(LONG, data_coupling=Coupling(inductive=0.2, capacitive=0.1)))


def test_garbled_pulse_request_raises():
    with pytest.raises(ValueError):
        pulse.pulse_response(SHORT, source="d5")
    with pytest.raises(ValueError):
        pulse.pulse_response(SHORT, edge=100e-12)
    with pytest.raises(ValueError):
        network.sdd(SHORT, STROBE, "d3", "strobe")


def test_missing_ladder_fails_ngspice(tmp_path):
    with pytest.raises(RuntimeError):
        run_pulse_deck(tmp_path, "chan_long", tmp_path / "missing.sp", 0.2e-9)


# ngspice ladder against the inverse FFT

def run_pulse_deck(folder, subcircuit, ladder_path, stop):
    """Drive D3 with one bit through 50 Ohm per conductor.

    Returns the time and the differential voltage at every receiving pair.
    """
    edge = 15e-12
    width = pulse.UI - edge
    lines = [f"{subcircuit} single-bit pulse", f".include {ladder_path}"]
    for c in CONDUCTORS:
        if c == "d3p":
            lines.append(f"Vd3p src_d3p 0 PULSE(0 0.5 100p {edge} {edge} {width} 1)")
        elif c == "d3n":
            lines.append(f"Vd3n src_d3n 0 PULSE(0 -0.5 100p {edge} {edge} {width} 1)")
        else:
            lines.append(f"V{c} src_{c} 0 0")
        lines.append(f"Rs_{c} src_{c} t_{c} 50")
        lines.append(f"Rl_{c} r_{c} 0 50")
    ports = " ".join(spice.PORTS)
    saved = " ".join(f"v(r_{c})" for c in CONDUCTORS)
    differential = " ".join(f"v(r_{pair}p)-v(r_{pair}n)" for pair in PAIRS)
    lines += [
        f"X1 {ports} {subcircuit}",
        f".save {saved}",
        f".tran 0.5p {stop} 0 0.5p",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata pulse.txt {differential}",
        ".endc",
        ".end",
    ]
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "pulse.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=900)
    log = done.stdout + done.stderr
    output = folder / "pulse.txt"
    if done.returncode or not output.is_file() or "rror" in log:
        raise RuntimeError(f"ngspice failed on {ladder_path}:\n{log[-2000:]}")
    data = np.loadtxt(output)
    if data.ndim != 2 or data.shape[1] != 1 + len(PAIRS) or data[-1, 0] < stop * 0.999:
        raise RuntimeError(f"ngspice stopped before {stop} s on {ladder_path}")
    return data[:, 0], dict(zip(PAIRS, data[:, 1:].T))


@pytest.fixture(scope="module", params=[(SHORT, 2e-9), (LONG, 3e-9)], ids=["short", "long"])
def ngspice_pulse(request, tmp_path_factory):
    channel, stop = request.param
    folder = tmp_path_factory.mktemp(channel.name)
    ladder_path = folder / f"{channel.name}.sp"
    ladder_path.write_text(spice.ladder(channel))
    report(f"running ngspice on chan_{channel.name} to {stop * 1e9:g} ns")
    time, pairs = run_pulse_deck(folder, f"chan_{channel.name}", ladder_path, stop)
    report(f"computing the inverse FFT of chan_{channel.name}")
    grid, models = pulse.pulse_responses(channel, duration=8e-9)
    return channel, stop, time, pairs, grid, models


def compare(ngspice_pulse, receiver):
    channel, stop, time, pairs, grid, models = ngspice_pulse
    simulated, model = pairs[receiver], models[receiver]
    keep = grid <= stop
    grid, model = grid[keep], model[keep]
    simulated = np.interp(grid, time, simulated)
    peak = np.abs(model).max()
    peak_error = np.abs(simulated).max() / peak - 1
    worst = np.abs(simulated - model).max() / peak
    report(f"{channel.name} d3 to {receiver}: peak {peak * 1e3:.2f} mV, "
           f"ngspice {np.abs(simulated).max() * 1e3:.2f} mV, peak error {peak_error * 100:.2f} %, "
           f"worst sample {worst * 100:.2f} % of peak")
    return peak_error, worst


def test_ngspice_pulse_matches_fft(ngspice_pulse):
    peak_error, worst = compare(ngspice_pulse, "d3")
    assert abs(peak_error) <= 0.03
    assert worst <= 0.03


@pytest.mark.parametrize("receiver", ["d2", "s"])
def test_ngspice_crosstalk_matches_fft(ngspice_pulse, receiver):
    channel, pairs = ngspice_pulse[0], ngspice_pulse[3]
    if channel is SHORT:
        assert np.abs(pairs[receiver]).max() < 1e-6
        return
    peak_error, worst = compare(ngspice_pulse, receiver)
    assert abs(peak_error) <= 0.03
    assert worst <= 0.03
