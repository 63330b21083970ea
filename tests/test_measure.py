"""Waveform measurement tests"""

import numpy as np
import pytest

from ranzel.measure import count_errors, crossings, edges, eye, sample, settling, worst_edge
from ranzel.prbs import prbs7, pwl

UI = 78.125e-12
PICOSECOND = 1e-12


def waveform(points, step=None):
    times, values = (np.array(column) for column in zip(*points))
    if step is None:
        return times, values
    grid = np.arange(times[0], times[-1], step)
    return grid, np.interp(grid, times, values)


def nrz_with_isi(bits, amplitude, edge, isi, start):
    """NRZ of +-amplitude plus isi times the same NRZ one UI later."""
    main = pwl(bits, UI, edge, -amplitude, amplitude, start=start)
    echo = pwl(bits, UI, edge, -isi * amplitude, isi * amplitude, start=start + UI)
    end = start + (len(bits) + 1) * UI
    t = np.unique(np.concatenate([[0.0, end], [p[0] for p in main], [p[0] for p in echo]]))
    return t, np.interp(t, *zip(*main)) + np.interp(t, *zip(*echo))


# Crossings and sampling

def test_crossings_interpolate_and_give_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, -1.0])
    times, directions = crossings(t, v, 0.5)
    assert times == pytest.approx([0.5, 2.25])
    assert directions.tolist() == [1, -1]


def test_sample_reads_bits_at_centres():
    bits = prbs7(40)
    t, v = waveform(pwl(bits, UI, 0.3 * UI, -0.1, 0.1))
    centres = (np.arange(40) + 0.5) * UI
    assert np.array_equal(sample(t, v, centres), bits)


# Edge rates

@pytest.mark.parametrize("edge", [10e-12, 25e-12, 60e-12])
def test_linear_edge_measures_sixty_percent(edge):
    t, v = waveform(pwl(prbs7(60), UI, edge, 0.0, 0.7), step=0.25 * PICOSECOND)
    rises, falls = edges(t, v, 0.0, 0.7)
    assert rises.size > 10 and falls.size > 10
    assert np.all(np.abs(rises - 0.6 * edge) < 0.5 * PICOSECOND)
    assert np.all(np.abs(falls - 0.6 * edge) < 0.5 * PICOSECOND)
    assert worst_edge(t, v, 0.0, 0.7) == pytest.approx(0.6 * edge, abs=0.5 * PICOSECOND)


def pulse(first_edge, second_edge, rising_first):
    low, high = (0.0, 0.7) if rising_first else (0.7, 0.0)
    return waveform([
        (0.0, low),
        (100e-12, low),
        (100e-12 + first_edge / 0.6, high),
        (300e-12, high),
        (300e-12 + second_edge / 0.6, low),
        (500e-12, low),
    ])


@pytest.mark.parametrize("rising_first", [True, False])
def test_worst_edge_takes_slowest_in_either_order(rising_first):
    rise, fall = 10e-12, 20e-12
    if rising_first:
        t, v = pulse(rise, fall, rising_first=True)
    else:
        t, v = pulse(fall, rise, rising_first=False)
    rises, falls = edges(t, v, 0.0, 0.7)
    assert rises == pytest.approx([rise], abs=1e-15)
    assert falls == pytest.approx([fall], abs=1e-15)
    assert worst_edge(t, v, 0.0, 0.7) == pytest.approx(20e-12, abs=1e-15)


def test_partial_edges_are_ignored():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.5, 1.0, 1.0, 0.0, 0.5])
    rises, falls = edges(t, v, 0.0, 1.0)
    assert rises.size == 0
    assert falls == pytest.approx([0.6])


# Eye

AMPLITUDE = 0.2
EDGE = 0.4 * UI
START = 0.3e-9


@pytest.mark.parametrize("isi", [0.0, 0.25, 0.5])
def test_eye_of_nrz_with_known_isi(isi):
    bits = prbs7(300)
    t, v = nrz_with_isi(bits, AMPLITUDE, EDGE, isi, START)

    # The echo holds the previous bit during the first isi * edge / 2 of a
    # transition, which closes that much of the eye.
    expected_height = 2 * AMPLITUDE * (1 - isi)
    expected_width = 1 - isi * (EDGE / UI) / 2

    for delay in (START, None):
        result = eye(t, v, UI, bits, delay=delay)
        assert result.height == pytest.approx(expected_height, abs=1e-9)
        assert result.width == pytest.approx(expected_width, abs=1e-3)
        assert abs(result.latency + result.phase * UI - (START + 0.5 * UI)) < 0.1 * UI


def test_eye_skips_start_up_bits():
    bits = prbs7(200)
    t, v = nrz_with_isi(bits, AMPLITUDE, EDGE, 0.25, START)
    garbled = v.copy()
    garbled[t < START + 10 * UI] *= -1
    assert eye(t, garbled, UI, bits, delay=START).height < 0
    result = eye(t, garbled, UI, bits, delay=START, skip=12)
    assert result.height == pytest.approx(0.3, abs=1e-9)


def test_closed_eye_reports_without_raising():
    bits = prbs7(200)
    unrelated = np.random.default_rng(7).integers(0, 2, 200)
    t, v = nrz_with_isi(unrelated, AMPLITUDE, EDGE, 0.25, START)
    for delay in (START, None):
        result = eye(t, v, UI, bits, delay=delay)
        assert result.height <= 0
        assert result.width == 0

    t, v = nrz_with_isi(bits, AMPLITUDE, EDGE, 0.0, START)
    inverted = eye(t, -v, UI, bits, delay=START)
    assert inverted.height <= 0
    assert inverted.width == 0


# Bit errors

PATTERN = prbs7(127)


def test_count_errors_finds_shift():
    received = prbs7(127 * 4)[37:]
    assert count_errors(received, PATTERN) == (0, received.size, 37)


def test_count_errors_counts_injected_errors():
    received = prbs7(127 * 4)[5:].copy()
    flipped = [3, 50, 51, 200, 400]
    received[flipped] ^= 1
    assert count_errors(received, PATTERN) == (len(flipped), received.size, 5)


def test_inverted_stream_is_not_corrected():
    # Every shift of an inverted PRBS7 still misses 63 bits of each period.
    received = 1 - prbs7(127 * 4)
    errors, compared, _ = count_errors(received, PATTERN)
    assert compared == 508
    assert errors == 4 * 63


def test_count_errors_needs_a_full_period():
    with pytest.raises(ValueError):
        count_errors(prbs7(126), PATTERN)


# Bad input

T = np.linspace(0.0, 1e-9, 11)
V = np.linspace(-0.1, 0.1, 11)


@pytest.mark.parametrize("t, v", [
    ([], []),
    (T, V[:-1]),
    (T, np.where(np.arange(11) == 4, np.nan, V)),
    (T[::-1], V),
])
def test_bad_waveforms_raise(t, v):
    for call in (
        lambda: crossings(t, v, 0.0),
        lambda: edges(t, v, -0.1, 0.1),
        lambda: worst_edge(t, v, -0.1, 0.1),
        lambda: sample(t, v, [0.5e-9]),
        lambda: eye(t, v, UI, [0, 1, 0, 1]),
    ):
        with pytest.raises(ValueError):
            call()


def test_bad_bits_raise():
    with pytest.raises(ValueError):
        count_errors([], PATTERN)
    with pytest.raises(ValueError):
        count_errors(np.full(200, 2), PATTERN)
    with pytest.raises(ValueError):
        eye(T, V, UI, [])
    with pytest.raises(ValueError):
        sample(T, V, [2e-9])
    with pytest.raises(ValueError):
        worst_edge(T, np.zeros(11), -0.1, 0.1)


# Settling of a ringing step

def ringing_step(decay, period=0.28e-9, final=0.25, stop=3e-9, step=0.5e-12):
    """A step to final with a decaying cosine of amplitude final on it, time constant decay."""
    time = np.arange(0.0, stop, step)
    return time, final * (1 - np.exp(-time / decay) * np.cos(2 * np.pi * time / period))


@pytest.mark.parametrize("decay", [50e-12, 100e-12])
def test_settling_of_a_decaying_ring(decay):
    time, wave = ringing_step(decay)
    found = settling(time, wave, 0.0025, 0.8e-9)
    # the envelope 0.25 exp(-t / decay) reaches 2.5 mV at decay ln(100); the ring's last peak comes a little earlier
    bound = decay * np.log(100)
    assert bound - 0.28e-9 < found.time <= bound
    assert found.final == pytest.approx(0.25, abs=1e-4)
    assert found.tail_deviation < 1e-4


def test_settling_counts_a_late_excursion_in_either_sign():
    time = np.arange(0.0, 2e-9, 1e-12)
    for sign in (+1, -1):
        wave = np.full(time.size, 0.2)
        wave[(time > 0.7e-9) & (time < 0.72e-9)] += sign * 0.01
        found = settling(time, wave, 0.002, 0.5e-9)
        assert found.time == pytest.approx(0.72e-9, abs=2e-12)


def test_settling_never_reached_is_infinite():
    time = np.arange(0.0, 2e-9, 1e-12)
    wave = 0.2 + 0.01 * np.cos(2 * np.pi * time / 0.2e-9)
    found = settling(time, wave, 0.002, 0.5e-9)
    assert found.time == np.inf
    assert found.tail_deviation == pytest.approx(0.01, rel=0.01)


@pytest.mark.parametrize("tolerance, tail", [(0.0, 1e-10), (-1e-3, 1e-10), (1e-3, 0.0), (1e-3, 5e-9), (None, 1e-10)])
def test_settling_refuses_bad_limits(tolerance, tail):
    time = np.arange(0.0, 2e-9, 1e-12)
    with pytest.raises(ValueError):
        settling(time, np.ones(time.size), tolerance, tail)


def test_settling_refuses_a_garbled_wave():
    time = np.arange(0.0, 2e-9, 1e-12)
    wave = np.ones(time.size)
    wave[10] = np.nan
    with pytest.raises(ValueError):
        settling(time, wave, 1e-3, 1e-10)
    with pytest.raises(ValueError):
        settling(time[:-1], np.ones(time.size), 1e-3, 1e-10)
