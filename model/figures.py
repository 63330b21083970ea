"""Corner figures of the link model"""

import json
import math
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

UI = 78.125e-12
UI_FS = 78125
DESKEW_CODES = 128
STROBE_CODES = 64
TRIM_CODES = 64

# Limits taken where a figure needs ten mismatch seeds
OFFSET_LIMIT = 12e-3
PWD_LIMIT = 6e-12
DCE_LIMIT = 5e-12

# Statistical assumptions of the margin estimate
JITTER_RMS = 1e-12
NOISE_RMS = 1e-3
TARGET_BER = 1e-12
# A training step counts errors over 64 cycles, 512 bits a sampler, so it sees rates of about 1e-3.
TRAINING_BER = 1e-3

# The step must have arrived, and stay this long after, for the echo off the driver
RESPONSE_AFTER_ARRIVAL = 32


class FigureError(ValueError):
    pass


def _number(name, value, low=None, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise FigureError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise FigureError(f"{name} must be finite, got {value!r}")
    if positive and value <= 0:
        raise FigureError(f"{name} must be positive, got {value!r}")
    if low is not None and value < low:
        raise FigureError(f"{name} must be at least {low}, got {value!r}")
    return value


def _array(name, value, shape, positive=False):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise FigureError(f"{name} is not numeric") from None
    if array.shape != shape:
        raise FigureError(f"{name} must have shape {shape}, got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise FigureError(f"{name} holds NaN or infinity")
    if positive and np.any(array <= 0):
        raise FigureError(f"{name} must be positive everywhere")
    return array


@dataclass
class StepResponses:
    """Differential step responses at the receiver pads, sampled every dt from the step's launch.

    A step launched at the far die at time 0 (the bit boundary of the source) gives own at the
    bit's own pads, data_neighbour at the adjacent data pair's pads, strobe_neighbour at the
    strobe pads when the stepping pair lies next to the strobe, and bench_aggressor at the
    victim's pads from the lane's bench current source on the adjacent data pair. zero_level is
    the differential pad level of a bit held at 0.
    """

    dt: float
    own: np.ndarray
    data_neighbour: np.ndarray
    strobe_neighbour: np.ndarray
    bench_aggressor: np.ndarray
    zero_level: float

    NAMES = ("own", "data_neighbour", "strobe_neighbour", "bench_aggressor")

    def __post_init__(self):
        self.dt = _number("dt", self.dt, positive=True)
        per_ui = UI / self.dt
        if abs(per_ui - round(per_ui)) > 1e-6:
            raise FigureError(f"dt must divide the UI, got {self.dt!r}")
        self.zero_level = _number("zero_level", self.zero_level)
        for name in self.NAMES:
            response = np.array(getattr(self, name), dtype=float) if getattr(self, name) is not None else None
            if response is None or response.ndim != 1 or response.size < 2:
                raise FigureError(f"step response {name} must be a 1-D array")
            if not np.all(np.isfinite(response)):
                raise FigureError(f"step response {name} holds NaN or infinity")
            setattr(self, name, response)
        if self.own[-1] <= 0:
            raise FigureError("the own step response must settle above zero")
        if self.own[0] != 0 and abs(self.own[0]) > 0.05 * self.own[-1]:
            raise FigureError("the own step response must start at zero")

        # Check the length after arrival
        arrival = self.arrival()
        after = (self.own.size - 1) * self.dt - arrival
        if after < RESPONSE_AFTER_ARRIVAL * UI - self.dt / 2:
            raise FigureError(f"the own step response holds {after / UI:.1f} UI after its arrival, "
                              f"under {RESPONSE_AFTER_ARRIVAL} UI")

    @property
    def per_ui(self):
        return int(round(UI / self.dt))

    def arrival(self):
        """Time at which the own step first reaches half its final value."""
        half = np.flatnonzero(self.own >= self.own[-1] / 2)
        return float(half[0] * self.dt)


@dataclass
class CornerFigures:
    """Transistor figures of one corner that the model works from. Times are in seconds.

    data_delay is the pad-to-sampler delay of the data path at every deskew code (crossing to
    crossing). strobe_rise and strobe_fall are the delays from the strobe's rising and falling
    pad crossings to the clk and clkb edges that fire the samplers, at every strobe code and
    trim, with no mismatch. data_pwd and strobe_dce are the measured figures with no mismatch.
    aperture is the sampler's, and sampler_lag how far its sampling instant lies behind the
    clock crossing. The mismatch figures are used at their limits.
    """

    corner: str
    responses: StepResponses
    data_delay: np.ndarray
    strobe_rise: np.ndarray
    strobe_fall: np.ndarray
    amplifier_gain: float
    data_pwd: float
    strobe_dce: float
    aperture: float
    sampler_lag: float = 0.0
    offset: float = OFFSET_LIMIT
    pwd_limit: float = PWD_LIMIT
    dce_limit: float = DCE_LIMIT
    jitter_rms: float = JITTER_RMS
    noise_rms: float = NOISE_RMS
    target_ber: float = TARGET_BER
    training_ber: float = TRAINING_BER
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise FigureError(f"corner must be a name, got {self.corner!r}")
        if not isinstance(self.responses, StepResponses):
            raise FigureError("responses must be StepResponses")
        self.data_delay = _array("data_delay", self.data_delay, (DESKEW_CODES,), positive=True)
        self.strobe_rise = _array("strobe_rise", self.strobe_rise, (STROBE_CODES, TRIM_CODES), positive=True)
        self.strobe_fall = _array("strobe_fall", self.strobe_fall, (STROBE_CODES, TRIM_CODES), positive=True)
        self.amplifier_gain = _number("amplifier_gain", self.amplifier_gain, positive=True)
        self.data_pwd = _number("data_pwd", self.data_pwd)
        self.strobe_dce = _number("strobe_dce", self.strobe_dce)
        self.aperture = _number("aperture", self.aperture, low=0.0)
        self.sampler_lag = _number("sampler_lag", self.sampler_lag)
        for name in ("offset", "pwd_limit", "dce_limit", "jitter_rms", "noise_rms"):
            setattr(self, name, _number(name, getattr(self, name), low=0.0))
        for name in ("target_ber", "training_ber"):
            value = _number(name, getattr(self, name), positive=True)
            if not value < 0.5:
                raise FigureError(f"{name} must be under 0.5, got {value!r}")
            setattr(self, name, value)
        if abs(self.sampler_lag) > UI / 2:
            raise FigureError(f"sampler_lag of {self.sampler_lag!r} s is over half a UI")


# Saving and loading

def save(figures, path):
    """Write the figures as one .npz file."""
    responses = figures.responses
    arrays = {f"responses_{name}": getattr(responses, name) for name in StepResponses.NAMES}
    scalars = {item.name: getattr(figures, item.name) for item in fields(figures)
               if item.name not in ("responses", "data_delay", "strobe_rise", "strobe_fall", "notes")}
    scalars["responses_dt"] = responses.dt
    scalars["responses_zero_level"] = responses.zero_level
    np.savez(path, data_delay=figures.data_delay, strobe_rise=figures.strobe_rise,
             strobe_fall=figures.strobe_fall, scalars=json.dumps(scalars), notes=json.dumps(figures.notes),
             **arrays)


def load(path):
    """Read figures written by save; a missing or garbled field fails."""
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as stored:
            scalars = json.loads(str(stored["scalars"]))
            notes = json.loads(str(stored["notes"]))
            responses = StepResponses(
                dt=scalars.pop("responses_dt"), zero_level=scalars.pop("responses_zero_level"),
                **{name: stored[f"responses_{name}"] for name in StepResponses.NAMES})
            return CornerFigures(responses=responses, data_delay=stored["data_delay"],
                                 strobe_rise=stored["strobe_rise"], strobe_fall=stored["strobe_fall"],
                                 notes=notes, **scalars)
    except (KeyError, TypeError, json.JSONDecodeError, OSError) as error:
        raise FigureError(f"{path}: {error}") from None
