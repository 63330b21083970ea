"""Pulse response at the receiver pads"""

import numpy as np

from channel import network
from channel.rlgc import PAIRS

UI = 78.125e-12


def source_spectrum(frequency, ui, edge, start):
    """Spectrum of a 1 V trapezoid whose ramp begins at start.

    The pulse is ui wide at half height and its edges take edge from 0 to
    100 %, exactly as an ngspice PULSE with pw = ui - edge.
    """
    centre = start + (ui + edge) / 2
    return ui * np.sinc(frequency * ui) * np.sinc(frequency * edge) \
        * np.exp(-2j * np.pi * frequency * centre)


def pulse_responses(channel, ui=UI, edge=15e-12, step=0.5e-12, duration=8e-9, start=100e-12,
                    source="d3", source_resistance=50.0, load_resistance=50.0):
    """Differential voltage at every receiving pair for one bit on the source pair.

    The source pair is driven by a 1 V differential Thevenin pulse (+0.5 V on
    the p conductor, -0.5 V on n) through source_resistance per conductor,
    every other conductor is held by the same resistance, and every receiving
    pad is loaded by load_resistance to ground. The receivers other than the
    source give the crosstalk pulses. Returns (time, {pair: volts}) on a
    uniform grid of step, duration long. The response must settle within
    duration, because the inverse FFT wraps around.
    """
    if source not in PAIRS:
        raise ValueError(f"pairs are {PAIRS}, got {source!r}")
    for name, value in (("ui", ui), ("edge", edge), ("step", step), ("duration", duration),
                        ("source_resistance", source_resistance),
                        ("load_resistance", load_resistance)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive, got {value!r}")
    if edge >= ui:
        raise ValueError(f"edge {edge} must be shorter than ui {ui}")

    # Frequency grid of the inverse FFT
    count = int(round(duration / step))
    frequency = np.fft.rfftfreq(count, step)

    # Renormalise to the bench's resistances
    single = network.network(channel, frequency)
    if not (source_resistance == load_resistance == network.REFERENCE):
        impedance = [source_resistance] * network.COUNT + [load_resistance] * network.COUNT
        single.renormalize(np.broadcast_to(impedance, (len(frequency), 2 * network.COUNT)))
    single.se2gmm(p=network.COUNT)

    # Power waves give V_load = S21 * V_source * sqrt(R_load / R_source) / 2
    gain = np.sqrt(load_resistance / source_resistance) / 2
    drive = gain * source_spectrum(frequency, ui, edge, start)
    column = PAIRS.index(source)
    responses = {}
    for row, receiver in enumerate(PAIRS):
        transfer = single.s[:, len(PAIRS) + row, column]
        responses[receiver] = np.fft.irfft(transfer * drive, count) / step
    return np.arange(count) * step, responses


def pulse_response(channel, receiver="d3", source="d3", **options):
    """Differential pulse at one receiving pair, as (time, volts).

    Takes the options of pulse_responses.
    """
    if receiver not in PAIRS:
        raise ValueError(f"pairs are {PAIRS}, got {receiver!r}")
    time, responses = pulse_responses(channel, source=source, **options)
    return time, responses[receiver]
