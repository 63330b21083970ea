"""Superposition of step responses"""

import numpy as np

from model.figures import UI, FigureError


def bit_array(name, bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise FigureError(f"{name} must be a non-empty 1-D bit sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise FigureError(f"{name} must hold only 0 and 1")
    return bits.astype(int)


def step_at(step, dt, time):
    """The step response at any time: zero before the launch, held at its last value after its end."""
    grid = np.arange(step.size) * dt
    return np.interp(time, grid, step, left=0.0, right=step[-1])


def pulse(step, per_ui):
    """p(t) = s(t) - s(t - UI) on the step's grid, for as long as the step is known."""
    delayed = np.concatenate([np.zeros(per_ui), step[:-per_ui]])
    return step - delayed


def superpose(step, dt, bits, time, zero_level=0.0, ui=UI):
    """v(t) = v0(b[0]) + sum over k of (b[k] - b[k-1]) s(t - k UI), the line held at b[0] before it starts.

    Bit k leaves the far die from k UI to (k + 1) UI, and v0(1) is the zero level plus the
    step's final value.
    """
    bits = bit_array("bits", bits)
    time = np.asarray(time, dtype=float)
    level = zero_level + bits[0] * step[-1]
    wave = np.full(time.shape, level, dtype=float)
    for k in np.flatnonzero(np.diff(bits)) + 1:
        wave += (bits[k] - bits[k - 1]) * step_at(step, dt, time - k * ui)
    return wave


def cursors(pulse_response, per_ui, phases):
    """c[k, j] = p(k UI + phase j) for every k at which the pulse is known, with k from the earliest.

    Phases are sample indices of the pulse grid and may be negative or beyond a UI. Returns the
    matrix and the cursor number of its first row.
    """
    phases = np.asarray(phases, dtype=int)
    first = -int(np.ceil(phases.max() / per_ui)) - 1
    last = int(np.ceil((pulse_response.size - phases.min()) / per_ui)) + 1
    numbers = np.arange(first, last + 1)
    index = numbers[:, None] * per_ui + phases[None, :]
    known = (index >= 0) & (index < pulse_response.size)
    matrix = np.where(known, pulse_response[np.clip(index, 0, pulse_response.size - 1)], 0.0)
    return matrix, first


def periodic_waveform(pulse_response, per_ui, bits, phases, zero_level=0.0):
    """y[m, j] = v0 + sum over k of b[m - k] p(k UI + phase j) for a pattern that repeats forever.

    Row m is bit m of the pattern, and column j is the time m UI + phase j after its launch.
    The pattern must be longer than the pulse so that no bit meets itself.
    """
    bits = bit_array("bits", bits)
    matrix, first = cursors(pulse_response, per_ui, phases)
    count = bits.size
    if matrix.shape[0] > count:
        raise FigureError(f"a {count}-bit pattern is shorter than the {matrix.shape[0]}-UI pulse")
    rows = (np.arange(count)[:, None] - (first + np.arange(matrix.shape[0]))[None, :]) % count
    return zero_level + bits[rows] @ matrix


def aggressor_range(pulse_response, per_ui, phases):
    """How far any pattern of an aggressor can pull the victim down and up at each phase.

    Against the aggressor held at 0, the victim moves by sum over k of b[k] x(k UI + phase),
    which lies between the sum of the negative cursors and the sum of the positive ones.
    Returns (down, up), both at least zero.
    """
    matrix, _ = cursors(pulse_response, per_ui, phases)
    return -np.clip(matrix, None, 0).sum(axis=0), np.clip(matrix, 0, None).sum(axis=0)


def worst_alignment(pulse_response, per_ui):
    """Cursors of an aggressor at the phase where they add up to the most, whatever the sign."""
    matrix, _ = cursors(pulse_response, per_ui, np.arange(per_ui))
    return matrix[:, int(np.argmax(np.abs(matrix).sum(axis=0)))]


def random_data_sum(values, resolution):
    """Distribution of sum over k of b[k] values[k] with independent, equally likely bits.

    Returns (sums, probabilities) on a grid of the given resolution, each cursor rounded to it.
    """
    steps = np.rint(np.asarray(values, dtype=float) / resolution).astype(int)
    low = int(np.clip(steps, None, 0).sum())
    high = int(np.clip(steps, 0, None).sum())
    probability = np.zeros(high - low + 1)
    probability[-low] = 1.0
    for step in steps[steps != 0]:
        probability = 0.5 * (probability + np.roll(probability, step))
    return (np.arange(low, high + 1) * resolution), probability
