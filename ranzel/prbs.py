"""PRBS and NRZ sources"""

import math

import numpy as np

PRBS7_PERIOD = 127


def _check_count(count):
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {count!r}")
    return int(count)


def prbs7(count, seed=0x7F):
    """Bits of PRBS7 (x^7 + x^6 + 1), each one the bit fed back into the register."""
    count = _check_count(count)
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed <= 0x7F:
        raise ValueError(f"seed must be a non-zero 7-bit value, got {seed!r}")

    register = int(seed)
    bits = np.empty(count, dtype=np.uint8)
    for k in range(count):
        feedback = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | feedback) & 0x7F
        bits[k] = feedback
    return bits


def clock_bits(count):
    """1010... for the strobe."""
    count = _check_count(count)
    return (np.arange(count) % 2 == 0).astype(np.uint8)


def pwl(bits, ui, edge, low, high, start=0.0):
    """(time, value) points of an NRZ waveform with linear edges centred on the bit boundaries."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    for name, value in (("ui", ui), ("edge", edge), ("low", low), ("high", high), ("start", start)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value!r}")
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    if not 0 <= edge <= ui:
        raise ValueError(f"edge must lie between 0 and one UI, got {edge!r}")

    levels = [high if bit else low for bit in bits.tolist()]
    half = edge / 2
    points = [(start, levels[0])]

    # add both corners of every transition
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        boundary = start + k * ui
        points.append((boundary - half, levels[k - 1]))
        points.append((boundary + half, levels[k]))

    points.append((start + len(levels) * ui, levels[-1]))

    # merge corners that coincide at full-UI edges
    merged = [points[0]]
    for time, value in points[1:]:
        if time == merged[-1][0] and value == merged[-1][1]:
            continue
        merged.append((time, value))
    return merged


def _short(number):
    return format(float(number), ".10g")


def pwl_text(points):
    """The ngspice PWL argument, e.g. pwl(0 0 1e-11 0.7)."""
    if len(points) == 0:
        raise ValueError("no points")
    fields = []
    previous = -math.inf
    for time, value in points:
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ValueError(f"point ({time!r}, {value!r}) is not finite")
        if time < previous:
            raise ValueError(f"time {time!r} goes backwards")
        previous = time
        fields += [_short(time), _short(value)]
    return "pwl(" + " ".join(fields) + ")"
