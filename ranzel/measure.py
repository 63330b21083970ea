"""Waveform measurements"""

import math
from typing import NamedTuple

import numpy as np
from scipy.signal import correlate


class Eye(NamedTuple):
    height: float
    width: float
    phase: float
    latency: float


PHASE_STEPS = 256
CORRELATION_STEPS = 16

# Scan the eye from half a UI before the bit to half a UI after it, so that an
# eye centred near a bit boundary is still found whole.
PHASE_WINDOW = (-0.5, 1.5)


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be 1-D")
    if t.size == 0:
        raise ValueError("empty waveform")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but value has {v.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    return t, v


def _finite(name, value):
    if value is None or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _bits(name, bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D bit sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return bits.astype(np.uint8)


def crossings(t, v, level):
    """Interpolated times where v crosses level, and their directions (+1 rising, -1 falling)."""
    t, v = _waveform(t, v)
    level = _finite("level", level)

    above = v >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    times = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def edges(t, v, low, high, fraction=(0.2, 0.8)):
    """Rise and fall times between the fraction levels of every complete edge from low to high."""
    t, v = _waveform(t, v)
    low = _finite("low", low)
    high = _finite("high", high)
    if not high > low:
        raise ValueError(f"high ({high}) must be above low ({low})")
    if not 0 < fraction[0] < fraction[1] < 1:
        raise ValueError(f"fractions must rise inside (0, 1), got {fraction!r}")
    lower = low + fraction[0] * (high - low)
    upper = low + fraction[1] * (high - low)

    # merge both level crossings in time order
    lower_times, lower_directions = crossings(t, v, lower)
    upper_times, upper_directions = crossings(t, v, upper)
    events = [(time, 0 if d > 0 else 1, "lower", d) for time, d in zip(lower_times, lower_directions)]
    events += [(time, 1 if d > 0 else 0, "upper", d) for time, d in zip(upper_times, upper_directions)]
    events.sort(key=lambda event: (event[0], event[1]))

    # start from a settled level only
    if v[0] <= lower:
        state = "low"
    elif v[0] >= upper:
        state = "high"
    else:
        state = None

    rises, falls = [], []
    departure = None
    for time, _, name, direction in events:
        if state == "low" and name == "lower":
            departure = time if direction > 0 else None
        elif state == "high" and name == "upper":
            departure = time if direction < 0 else None
        elif state == "low" and name == "upper" and direction > 0:
            if departure is not None:
                rises.append(time - departure)
            state, departure = "high", None
        elif state == "high" and name == "lower" and direction < 0:
            if departure is not None:
                falls.append(time - departure)
            state, departure = "low", None
        elif state is None:
            if name == "lower" and direction < 0:
                state = "low"
            elif name == "upper" and direction > 0:
                state = "high"
    return np.array(rises), np.array(falls)


def worst_edge(t, v, low, high, fraction=(0.2, 0.8)):
    """The slowest rise or fall."""
    rises, falls = edges(t, v, low, high, fraction)
    both = np.concatenate([rises, falls])
    if both.size == 0:
        raise ValueError("no complete edge between low and high")
    return float(both.max())


class Settling(NamedTuple):
    time: float
    final: float
    tail_deviation: float


def settling(t, v, tolerance, tail):
    """How long v takes to stay within tolerance of its final value, from t[0].

    The final value is v's mean over the last tail seconds, and tail_deviation is the largest
    distance from it there. A wave still outside the band at its last point has an infinite
    settling time.
    """
    t, v = _waveform(t, v)
    tolerance = _finite("tolerance", tolerance)
    tail = _finite("tail", tail)
    if tolerance <= 0 or tail <= 0:
        raise ValueError("tolerance and tail must be positive")
    if tail >= t[-1] - t[0]:
        raise ValueError(f"the tail of {tail:.4g} s is not shorter than the wave")
    last = t >= t[-1] - tail
    final = float(np.mean(v[last]))
    deviation = np.abs(v - final)
    outside = np.flatnonzero(deviation > tolerance)
    if outside.size == 0:
        time = 0.0
    elif outside[-1] == t.size - 1:
        time = math.inf
    else:
        k = outside[-1]
        # interpolate where the deviation comes back inside the band
        d0, d1 = deviation[k], deviation[k + 1]
        time = float(t[k] + (d0 - tolerance) / (d0 - d1) * (t[k + 1] - t[k]) - t[0])
    return Settling(time, final, float(deviation[last].max()))


def sample(t, v, times, threshold=0.0):
    """Bits of v at the given times: 1 above threshold, else 0."""
    t, v = _waveform(t, v)
    threshold = _finite("threshold", threshold)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError("no sample times")
    if not np.all(np.isfinite(times)):
        raise ValueError("sample times contain NaN or infinity")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sample times lie outside the waveform")
    return (np.interp(times, t, v) > threshold).astype(np.uint8)


def count_errors(received, pattern):
    """Errors against the best cyclic shift of one period of pattern: (errors, compared, shift)."""
    received = _bits("received", received)
    pattern = _bits("pattern", pattern)
    period = pattern.size
    if received.size < period:
        raise ValueError(f"{received.size} bits cannot fix the shift of a {period}-bit pattern")

    # compare against every shift
    positions = (np.arange(period)[:, None] + np.arange(received.size)[None, :]) % period
    errors = np.count_nonzero(pattern[positions] != received[None, :], axis=1)
    shift = int(np.argmin(errors))
    return int(errors[shift]), int(received.size), shift


def _find_latency(t, v, ui, sent, skip):
    step = ui / CORRELATION_STEPS
    grid = np.arange(t[0], t[-1], step)
    if grid.size < 2:
        raise ValueError("waveform is shorter than one UI")
    wave = np.interp(grid, t, v)
    template = np.repeat(np.where(sent[skip:] > 0, 1.0, -1.0), CORRELATION_STEPS)

    # A full correlation favours the lag with the most overlap, which keeps the
    # PRBS repeats one period away from winning.
    score = correlate(wave, template, mode="full", method="fft")
    lag = int(np.argmax(score)) - (template.size - 1)
    return grid[0] + lag * step - skip * ui


def _open_runs(phases, margin):
    """(start, end) of every phase run with positive margin, interpolated at its ends."""
    is_open = margin > 0
    runs = []
    k = 0
    while k < is_open.size:
        if not is_open[k]:
            k += 1
            continue
        first = k
        while k + 1 < is_open.size and is_open[k + 1]:
            k += 1
        last = k
        start, end = phases[first], phases[last]
        if first > 0:
            a, b = margin[first - 1], margin[first]
            start = phases[first - 1] + (phases[first] - phases[first - 1]) * (0 - a) / (b - a)
        if last + 1 < is_open.size:
            a, b = margin[last], margin[last + 1]
            end = phases[last] + (phases[last + 1] - phases[last]) * a / (a - b)
        runs.append((start, end))
        k += 1
    return runs


def eye(t, v, ui, sent, delay=None, skip=0):
    """Inner eye height (V) and 0 V eye width (UI) of a differential waveform carrying sent.

    Bit k is sampled at latency + (k + phase) * ui. The latency is delay when given,
    otherwise it is found by correlating the waveform with sent.
    """
    t, v = _waveform(t, v)
    ui = _finite("ui", ui)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    sent = _bits("sent", sent)
    if isinstance(skip, bool) or not isinstance(skip, (int, np.integer)) or not 0 <= skip < sent.size:
        raise ValueError(f"skip must be an integer in [0, {sent.size}), got {skip!r}")

    # place the first bit
    if delay is None:
        latency = _find_latency(t, v, ui, sent, skip)
    else:
        latency = _finite("delay", delay)

    # keep bits whose whole scan window lies in the waveform
    index = np.arange(skip, sent.size)
    window_start = latency + (index + PHASE_WINDOW[0]) * ui
    window_end = latency + (index + PHASE_WINDOW[1]) * ui
    index = index[(window_start >= t[0]) & (window_end <= t[-1])]
    ones = index[sent[index] == 1]
    zeros = index[sent[index] == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("the waveform does not cover both a 1 and a 0 of sent")

    # fold on the UI
    phases = np.linspace(*PHASE_WINDOW, int(PHASE_STEPS * (PHASE_WINDOW[1] - PHASE_WINDOW[0])) + 1)
    lowest_one = np.empty(phases.size)
    highest_zero = np.empty(phases.size)
    for j, phase in enumerate(phases):
        lowest_one[j] = np.interp(latency + (ones + phase) * ui, t, v).min()
        highest_zero[j] = np.interp(latency + (zeros + phase) * ui, t, v).max()
    height = lowest_one - highest_zero
    margin = np.minimum(lowest_one, -highest_zero)

    # measure the widest opening
    runs = _open_runs(phases, margin)
    if runs:
        start, end = max(runs, key=lambda run: run[1] - run[0])
        width = end - start
        centre = (start + end) / 2
    else:
        width = 0.0
        centre = phases[np.argmax(height)]

    # Take the best height nearest the opening centre, because a flat-topped eye
    # has many phases of equal height and the first of them sits on an edge.
    tolerance = 1e-9 * max(1.0, float(np.abs(v).max()))
    best = np.flatnonzero(height >= height.max() - tolerance)
    best_phase = phases[best[np.argmin(np.abs(phases[best] - centre))]]
    return Eye(float(height.max()), float(width), float(best_phase), float(latency))
