"""Eyes at the receiver pads"""

from typing import NamedTuple

import numpy as np
from scipy.stats import norm

from model.figures import UI, FigureError
from model.waveform import (aggressor_range, bit_array, periodic_waveform, pulse, random_data_sum, superpose,
                            worst_alignment)
from ranzel import measure, prbs

# Pairs in die order; the strobe sits between D3 and D4
ORDER = ("d0", "d1", "d2", "d3", "s", "d4", "d5", "d6", "d7")
BITS = 8

# Jitter is followed this many sigmas out, and crosstalk binned this finely
JITTER_REACH = 9
VOLTAGE_STEP = 0.05e-3
TINY = 1e-300


class Window(NamedTuple):
    """An open window of phase, both in seconds: start from the bit's launch, and width."""

    start: float
    width: float


def neighbours(bit):
    """The pairs next to data bit 0..7 and the step response that couples each of them."""
    if isinstance(bit, bool) or not isinstance(bit, (int, np.integer)) or not 0 <= bit < BITS:
        raise FigureError(f"bit must be 0 to {BITS - 1}, got {bit!r}")
    position = ORDER.index(f"d{bit}")
    found = []
    for side in (position - 1, position + 1):
        if 0 <= side < len(ORDER):
            found.append((ORDER[side], "strobe_neighbour" if ORDER[side] == "s" else "data_neighbour"))
    return found


def q_of(ber):
    """Q at which a Gaussian tail holds ber (7.03 at 1e-12)."""
    if not 0 < ber < 0.5:
        raise FigureError(f"ber must lie in (0, 0.5), got {ber!r}")
    return float(norm.isf(ber))


def phase_grid(responses):
    """Two UI of phase indices centred on the peak of the own pulse, as ranzel.measure.eye scans."""
    per_ui = responses.per_ui
    peak = int(np.argmax(pulse(responses.own, per_ui)))
    return np.arange(peak - per_ui, peak + per_ui + 1)


def open_window(phases, margin, dt):
    """The longest run of phases with positive margin, its ends interpolated.

    Returns a Window, of width 0 at the best phase when nothing is open.
    """
    margin = np.asarray(margin, dtype=float)
    if not np.any(margin > 0):
        return Window(float(phases[np.argmax(margin)] * dt), 0.0)
    best = None
    k = 0
    while k < margin.size:
        if margin[k] <= 0:
            k += 1
            continue
        begin = k
        while k + 1 < margin.size and margin[k + 1] > 0:
            k += 1
        end = k
        left = begin - 1 + margin[begin - 1] / (margin[begin - 1] - margin[begin]) if begin > 0 else begin
        right = end + margin[end] / (margin[end] - margin[end + 1]) if end + 1 < margin.size else end
        if best is None or right - left > best[1] - best[0]:
            best = (left, right)
        k += 1
    return Window(float((phases[0] + best[0]) * dt), float((best[1] - best[0]) * dt))


class BitEye:
    """The folded waveform of one bit over a PRBS7 period, and what its neighbours can add.

    y[m, j] is the pad voltage of pattern bit m at phase j. down and up are the largest pull of
    all neighbours together, whatever their data and skew, and crosstalk is the distribution of
    that pull with random neighbour data at each neighbour's worst alignment. The phases run a
    few jitter sigmas past the two UI that a window is searched in, for the jitter to reach in
    from outside.
    """

    def __init__(self, figures, bit, pattern=None):
        responses = figures.responses
        self.figures = figures
        self.bit = bit
        self.dt = responses.dt
        self.per_ui = responses.per_ui
        self.phases = phase_grid(responses)
        self.reach = int(np.ceil(JITTER_REACH * figures.jitter_rms / self.dt))
        extended = np.arange(self.phases[0] - self.reach, self.phases[-1] + self.reach + 1)
        self.pattern = bit_array("pattern", prbs.prbs7(prbs.PRBS7_PERIOD) if pattern is None else pattern)
        own = pulse(responses.own, self.per_ui)
        self.y = periodic_waveform(own, self.per_ui, self.pattern, extended, responses.zero_level)

        # Take each neighbour's largest pull over every phase, since the skew between bits is free
        self.down = self.up = 0.0
        lowest, probabilities = 0, np.ones(1)
        for _, name in neighbours(bit):
            aggressor = pulse(getattr(responses, name), self.per_ui)
            down, up = aggressor_range(aggressor, self.per_ui, np.arange(self.per_ui))
            self.down += float(down.max())
            self.up += float(up.max())
            values, weights = random_data_sum(worst_alignment(aggressor, self.per_ui), VOLTAGE_STEP)
            lowest += int(round(values[0] / VOLTAGE_STEP))
            probabilities = np.convolve(probabilities, weights)
        self.crosstalk = ((lowest + np.arange(probabilities.size)) * VOLTAGE_STEP, probabilities)

    def margins(self, threshold):
        """M[m, j] = s_m (y - threshold) - pull, with s_m = +1 for a 1 and -1 for a 0, on the extended phases."""
        ones = self.pattern[:, None] == 1
        return np.where(ones, self.y - threshold - self.down, threshold - self.y - self.up)

    def _tails(self):
        """log F(v) and log (1 - F(v)) of Z, the crosstalk plus the noise, on the crosstalk's grid.

        Both are direct sums of positive terms, so the tails stay exact far below 1e-12.
        """
        sums, probabilities = self.crosstalk
        sigma = max(self.figures.noise_rms, 1e-9)
        count = probabilities.size
        spread = int(np.ceil(12 * sigma / VOLTAGE_STEP))
        reach = count + spread
        offsets = np.arange(-reach, reach + 1) * VOLTAGE_STEP / sigma
        take = np.arange(count + 2 * spread) - spread + reach
        below = np.convolve(probabilities, norm.cdf(offsets))[take]
        above = np.convolve(probabilities, norm.sf(offsets))[take]
        grid = sums[0] + (np.arange(count + 2 * spread) - spread) * VOLTAGE_STEP
        return grid, np.log(np.maximum(below, TINY)), np.log(np.maximum(above, TINY))

    def error_probability(self, threshold):
        """P[m, j], each bit of the pattern on its own, averaged over the jitter d.

        A 1 errs when y + Z < threshold, so P = F(threshold - y); a 0 when y + Z > threshold,
        so P = 1 - F(threshold - y). Z is the crosstalk plus the noise.
        """
        grid, log_below, log_above = self._tails()
        need = threshold - self.y
        ones = self.pattern[:, None] == 1
        wrong = np.where(ones,
                         np.exp(np.interp(need, grid, log_below, left=np.log(TINY), right=0.0)),
                         np.exp(np.interp(need, grid, log_above, left=0.0, right=np.log(TINY))))
        if self.reach == 0:
            return wrong

        # Weigh each shift by the jitter's probability over its bin
        shifts = np.arange(-self.reach, self.reach + 1)
        edges = (np.append(shifts, self.reach + 1) - 0.5) * self.dt / self.figures.jitter_rms
        weights = np.diff(norm.cdf(edges))
        count = len(self.phases)
        return sum(weight * wrong[:, self.reach + shift:self.reach + shift + count]
                   for shift, weight in zip(shifts, weights))

    def worst_error(self, threshold):
        """Error probability of the worst bit of the pattern at each phase."""
        return self.error_probability(threshold).max(axis=0)

    def window(self, threshold, ber=None):
        """The open window at the threshold: with no noise or jitter and the crosstalk at its worst,
        or where no bit of the pattern errs more often than ber."""
        if ber is None:
            margin = self.margins(threshold)[:, self.reach:self.y.shape[1] - self.reach]
            return open_window(self.phases, margin.min(axis=0), self.dt)
        if not 0 < ber < 0.5:
            raise FigureError(f"ber must lie in (0, 0.5), got {ber!r}")
        excess = np.log10(ber) - np.log10(np.maximum(self.worst_error(threshold), TINY))
        return open_window(self.phases, excess, self.dt)


def crossing_phase(figures, threshold=0.0):
    """Mean phase from launch of the rising and falling crossings of a 1010 pattern at the pads.

    This is the pad crossing that the path-delay runs start their delays from.
    """
    responses = figures.responses
    per_ui = responses.per_ui
    own = pulse(responses.own, per_ui)
    pattern = prbs.clock_bits(2 * (own.size // (2 * per_ui) + 8))
    phases = phase_grid(responses)
    y = periodic_waveform(own, per_ui, pattern, phases, responses.zero_level)

    # rising crossing of a 1 after a 0, falling crossing at its end, both from the same row
    rows = np.flatnonzero(pattern == 1)
    wave = y[rows[0]]
    times, directions = measure.crossings(phases * responses.dt, wave, threshold)
    rising = times[directions > 0]
    falling = times[directions < 0]
    if rising.size != 1 or falling.size != 1 or not falling[0] > rising[0]:
        raise FigureError("a 1010 pattern at the pads does not cross once each way in a bit")
    return float((rising[0] + falling[0] - UI) / 2), wave, phases * responses.dt


def crossing_slew(figures, threshold=0.0):
    """Slope of a 1010 pattern at its rising pad crossing, V/s."""
    _, wave, times = crossing_phase(figures, threshold)
    crossings, directions = measure.crossings(times, wave, threshold)
    rising = crossings[directions > 0][0]
    return float(np.interp(rising, times[1:], np.diff(wave) / np.diff(times)))


def strobe_pull(figures):
    """Largest pull that D3 and D4 together can put on the strobe at its pads, V."""
    responses = figures.responses
    per_ui = responses.per_ui
    down, up = aggressor_range(pulse(responses.strobe_neighbour, per_ui), per_ui, np.arange(per_ui))
    return 2 * float(max(down.max(), up.max()))


def pad_waveform(figures, bits, time, aggressors=None):
    """Pad voltage of a bit sending bits, with aggressor patterns keyed by their step response name."""
    responses = figures.responses
    wave = superpose(responses.own, responses.dt, bits, time, responses.zero_level)
    for name, pattern in (aggressors or {}).items():
        if name not in responses.NAMES or name == "own":
            raise FigureError(f"no crosstalk response named {name!r}")
        wave = wave + superpose(getattr(responses, name), responses.dt, pattern, time)
    return wave


def pad_eye(figures, bits, stop, aggressors=None, skip=12):
    """Eye at the pads for the exact pattern, with the same measurement as a transistor run.

    The waveform runs from 0 to stop on the responses' grid, and the eye is that of
    ranzel.measure.eye over the same bits and skip.
    """
    if not stop > 0:
        raise FigureError(f"stop must be positive, got {stop!r}")
    time = np.arange(0.0, stop, figures.responses.dt)
    return measure.eye(time, pad_waveform(figures, bits, time, aggressors), UI, bits, skip=skip)
