"""Timing at the samplers"""

from typing import NamedTuple

import numpy as np

from model.eye import BITS, BitEye, crossing_phase, crossing_slew, strobe_pull
from model.figures import STROBE_CODES, TRIM_CODES, UI, FigureError

EDGES = 2
REFERENCE_TRIM = TRIM_CODES // 2


class Strobe(NamedTuple):
    """Strobe delays at every code and trim with the mismatch figures at their limits, and what moved them."""

    rise: np.ndarray
    fall: np.ndarray
    slew: float
    offset_shift: float
    dce_added: float
    crosstalk_jitter: float


class Timing(NamedTuple):
    """Per bit and sampler edge: the window that training sees (at 1e-3) and the 1e-12 window."""

    crossing: float
    windows: np.ndarray
    contours: np.ndarray
    strobe: Strobe
    shrink: float


def wrap(phase):
    """A phase difference folded into [-UI/2, UI/2)."""
    return (np.asarray(phase) + UI / 2) % UI - UI / 2


def strobe_at_limits(figures, reference_code):
    """The strobe tables with its duty-cycle error and offset at their limits, both the same way.

    The duty-cycle error is fall - rise at the reference code and the middle trim, and is
    raised to its limit with the sign that it has (a larger one is kept). The offset delays one
    edge and advances the other by offset / slew at the strobe's pad crossing, in the direction
    that adds to it.
    """
    if not 0 <= reference_code < STROBE_CODES:
        raise FigureError(f"reference strobe code must be 0 to {STROBE_CODES - 1}, got {reference_code!r}")
    nominal = figures.strobe_fall[reference_code, REFERENCE_TRIM] - figures.strobe_rise[reference_code, REFERENCE_TRIM]
    sign = 1.0 if nominal >= 0 else -1.0
    dce_added = sign * max(figures.dce_limit - abs(nominal), 0.0)
    slew = crossing_slew(figures)
    if not slew > 0:
        raise FigureError("the strobe's pad crossing has no positive slope")
    offset_shift = figures.offset / slew
    rise = figures.strobe_rise - sign * offset_shift
    fall = figures.strobe_fall + dce_added + sign * offset_shift
    jitter = strobe_pull(figures) / slew
    return Strobe(rise, fall, slew, offset_shift, dce_added, jitter)


def sampler_timing(figures, reference_code):
    """Windows at the sampler, measured from the data crossing at the sampler input.

    The pad windows of each bit are taken at the decision level (the offset), at the error rate
    that a training step can see and at the target rate, then narrowed by
    the pulse-width distortion, the aperture and the strobe's crosstalk jitter, half on each
    side, and moved earlier by the sampler's lag, since they are windows of the clock's phase.
    windows and contours hold (start, width) in seconds for [bit, edge].
    """
    crossing, _, _ = crossing_phase(figures)
    strobe = strobe_at_limits(figures, reference_code)
    shrink = max(figures.pwd_limit, abs(figures.data_pwd)) + figures.aperture + 2 * strobe.crosstalk_jitter
    windows = np.zeros((BITS, EDGES, 2))
    contours = np.zeros((BITS, EDGES, 2))
    for bit in range(BITS):
        eye = BitEye(figures, bit)
        for table, ber in ((windows, figures.training_ber), (contours, figures.target_ber)):
            window = eye.window(figures.offset, ber)
            width = max(window.width - shrink, 0.0)
            start = (window.start - crossing + shrink / 2 - figures.sampler_lag) % UI
            table[bit, :] = (start, width)
    return Timing(crossing, windows, contours, strobe, shrink)


def sampling_phases(data_delay, strobe_rise, strobe_fall, codes, strobe_code, trim, skews, ui=UI):
    """p[bit, edge] = (strobe delay - skew - data delay) mod UI, in the units of ui."""
    codes = np.asarray(codes)
    skews = np.asarray(skews, dtype=float)
    if codes.shape != (BITS,) or skews.shape != (BITS,):
        raise FigureError(f"codes and skews must hold {BITS} values")
    data_delay = np.asarray(data_delay, dtype=float)
    if data_delay.ndim == 1:
        data_delay = np.broadcast_to(data_delay, (BITS, data_delay.size))
    if not (np.all((codes >= 0) & (codes < data_delay.shape[1])) and 0 <= strobe_code < strobe_rise.shape[0]
            and 0 <= trim < strobe_rise.shape[1]):
        raise FigureError("a code or trim lies outside its table")
    arrival = skews + data_delay[np.arange(BITS), codes]
    fire = np.array([strobe_rise[strobe_code, trim], strobe_fall[strobe_code, trim]])
    return (fire[None, :] - arrival[:, None]) % ui


def residuals(phases, windows):
    """|p - centre| folded into half a UI, for [bit, edge]."""
    centres = windows[..., 0] + windows[..., 1] / 2
    return np.abs(wrap(phases - centres))


def margins(phases, contours):
    """Twice the distance from each sampling phase to the nearer end of its window; negative outside."""
    start, width = contours[..., 0], contours[..., 1]
    into = (phases - start) % UI
    inside = into < width
    return np.where(inside, 2 * np.minimum(into, width - into),
                    -2 * np.minimum(into - width, UI - into))


def nominal_phases(figures, codes, strobe_code, trim, skews=None):
    """Sampling phases with no mismatch, clock crossing against data crossing at the sampler, [bit, edge].

    This is what a transistor lane with no mismatch measures, for comparison with its own.
    """
    skews = np.zeros(BITS) if skews is None else skews
    return sampling_phases(figures.data_delay, figures.strobe_rise, figures.strobe_fall, codes, strobe_code, trim,
                           skews)
