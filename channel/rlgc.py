"""Channel parameters and ladder sections"""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import nnls

CONDUCTORS = ("d2p", "d2n", "d3p", "d3n", "sp", "sn", "d4p", "d4n")
PAIRS = ("d2", "d3", "s", "d4")

# Facing conductors of neighbouring pairs, in die order
DATA_NEIGHBOURS = (("d2n", "d3p"),)
STROBE_NEIGHBOURS = (("d3n", "sp"), ("sn", "d4p"))

GOLDEN = (np.sqrt(5) - 1) / 2
SKIN_REFERENCE = 1e9
INDUCTANCE_REFERENCE = 6.4e9


@dataclass(frozen=True)
class Coupling:
    """Coupling between two facing conductors, as fractions of their own L and C."""

    inductive: float
    capacitive: float


@dataclass(frozen=True)
class Channel:
    """Per-unit-length RLGC of one conductor, its ends and its neighbours.

    Every conductor is a 50 Ohm line to ground, so a pair is 100 Ohm
    differential. Skin resistance is given at SKIN_REFERENCE and rises as the
    square root of frequency. Dielectric conductance is the loss tangent times
    omega C. The inductance is the total at INDUCTANCE_REFERENCE, internal
    inductance of the skin rungs included, so the line is 50 Ohm at the strobe
    frequency and somewhat higher below it.
    """

    name: str
    length: float
    inductance: float
    capacitance: float
    resistance: float
    skin_resistance: float
    conductance: float
    loss_tangent: float
    sections: int
    loss_every: int
    skin_corners: tuple
    dielectric_corners: tuple
    data_coupling: Coupling = None
    strobe_coupling: Coupling = None
    bond_inductance: float = 1e-9
    pad_capacitance: float = 150e-15
    fit_band: tuple = (300e6, 30e9)

    def __post_init__(self):
        positive = ("length", "inductance", "capacitance", "sections", "loss_every")
        for name in positive:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
                raise ValueError(f"{self.name}: {name} must be a positive number, got {value!r}")
        for name in ("resistance", "skin_resistance", "conductance", "loss_tangent",
                     "bond_inductance", "pad_capacitance"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not np.isfinite(value) or value < 0:
                raise ValueError(f"{self.name}: {name} must be a number >= 0, got {value!r}")
        if self.sections % self.loss_every:
            raise ValueError(f"{self.name}: {self.sections} sections do not divide into "
                             f"groups of {self.loss_every}")
        for coupling in (self.data_coupling, self.strobe_coupling):
            if coupling is not None and not (0 <= coupling.inductive < 1
                                             and 0 <= coupling.capacitive < 1):
                raise ValueError(f"{self.name}: coupling must lie in [0, 1), got {coupling}")

    @property
    def delay(self):
        return self.length * np.sqrt(self.inductance * self.capacitance)

    @property
    def impedance(self):
        return np.sqrt(self.inductance / self.capacitance)

    @property
    def section_length(self):
        return self.length / self.sections


# Flex service hybrid, polyimide microstrip. The coupling has its inductive
# part above its capacitive part, as on a microstrip, so FEXT does not cancel.
LONG = Channel(
    name="long",
    length=0.10,
    inductance=274e-9,  # 50 Ohm and 5.48 ns/m, effective permittivity 2.7
    capacitance=109.6e-12,
    resistance=12.0,  # 100 um by 14 um copper
    skin_resistance=300.5,  # fitted to 8 dB SDD21 at 6.4 GHz
    conductance=0.0,
    loss_tangent=0.006,  # polyimide
    sections=160,  # 3.4 ps a section against a 15 ps edge
    loss_every=8,
    skin_corners=(0.5e9, 3e9, 20e9),
    dielectric_corners=(2e9, 20e9),
    data_coupling=Coupling(inductive=0.0312, capacitive=0.0155),  # fitted to -30 dB FEXT
    strobe_coupling=Coupling(inductive=0.0097, capacitive=0.0048),  # fitted to -40 dB FEXT
)

# Wire-bonded hop on the same hybrid trace. Coupling is left out on this hop.
SHORT = Channel(
    name="short",
    length=0.01284,  # fitted to 2 dB SDD21 at 6.4 GHz
    inductance=274e-9,
    capacitance=109.6e-12,
    resistance=12.0,
    skin_resistance=300.5,
    conductance=0.0,
    loss_tangent=0.006,
    sections=20,
    loss_every=4,
    skin_corners=(0.5e9, 3e9, 20e9),
    dielectric_corners=(2e9, 20e9),
)

CHANNELS = {"long": LONG, "short": SHORT}


@dataclass
class Section:
    """Lumped elements of one conductor in one section.

    skin holds (R, L) rungs in series, each R parallel to its L. dielectric
    holds (R, C) rungs from the node to ground, each R in series with its C.
    """

    inductance: float
    capacitance: float
    resistance: float = 0.0
    conductance: float = 0.0
    skin: list = field(default_factory=list)
    dielectric: list = field(default_factory=list)
    mutual_inductance: dict = field(default_factory=dict)
    mutual_capacitance: dict = field(default_factory=dict)

    def series_impedance(self, frequency):
        omega = 2j * np.pi * np.asarray(frequency, dtype=float)
        impedance = self.resistance + omega * self.inductance
        for r, l in self.skin:
            impedance = impedance + omega * l * r / (r + omega * l)
        return impedance

    def shunt_admittance(self, frequency):
        omega = 2j * np.pi * np.asarray(frequency, dtype=float)
        admittance = self.conductance + omega * self.capacitance
        for r, c in self.dielectric:
            admittance = admittance + omega * c / (1 + omega * r * c)
        return admittance


def _fit_rungs(frequency, target, corners, response):
    """Non-negative least squares of rung strengths against a target curve."""
    basis = np.array([response(frequency, corner) for corner in corners]).T
    weights = 1 / np.maximum(target, 1e-30)
    strengths, _ = nnls(basis * weights[:, None], target * weights)
    return strengths


def skin_rungs(channel, length):
    """R-L rungs whose resistance follows skin_resistance * sqrt(f) over length."""
    if channel.skin_resistance == 0:
        return []
    frequency = np.geomspace(*channel.fit_band, 200)
    target = channel.skin_resistance * length * np.sqrt(frequency / SKIN_REFERENCE)

    # Real part of R parallel L with corner R / (2 pi L), for R = 1
    def response(f, corner):
        x = (f / corner) ** 2
        return x / (1 + x)

    resistances = _fit_rungs(frequency, target, channel.skin_corners, response)
    return [(r, r / (2 * np.pi * corner))
            for r, corner in zip(resistances, channel.skin_corners) if r > 0]


def dielectric_rungs(channel, length):
    """Series R-C rungs whose conductance follows omega C tan(delta) over length."""
    if channel.loss_tangent == 0:
        return []
    frequency = np.geomspace(*channel.fit_band, 200)
    target = 2 * np.pi * frequency * channel.capacitance * length * channel.loss_tangent

    # Real part of the admittance of R in series with C, for 1/R = 1
    def response(f, corner):
        x = (f / corner) ** 2
        return x / (1 + x)

    conductances = _fit_rungs(frequency, target, channel.dielectric_corners, response)
    return [(1 / g, 1 / (2 * np.pi * corner / g))
            for g, corner in zip(conductances, channel.dielectric_corners) if g > 0]


def mutual_terms(channel):
    """Facing conductor pairs with their coupling fractions."""
    terms = []
    for neighbours, coupling in ((DATA_NEIGHBOURS, channel.data_coupling),
                                 (STROBE_NEIGHBOURS, channel.strobe_coupling)):
        if coupling is None:
            continue
        terms += [(a, b, coupling) for a, b in neighbours]
    return terms


def loss_positions(channel):
    """Indices (1 to sections) of the lossy sections, one in each group of loss_every.

    Each lossy section sits at a golden-ratio offset inside its group, because
    evenly spaced loss sections add their reflections in phase and open a
    stopband near 1 / (2 x group delay), 18 GHz on the long channel.
    """
    size = channel.loss_every
    return [g * size + int(size * ((g * GOLDEN) % 1)) + 1
            for g in range(channel.sections // size)]


def sections(channel):
    """The two section kinds of the line: plain LC and LC with the loss rungs.

    Every group of loss_every sections holds one lossy section, which carries
    the loss and the coupling of the whole group. The plain sections between
    lossy ones carry neither, so each run of them is written as one lossless
    line per conductor (see line_run). Returns (plain, lossy).
    """
    step = channel.section_length
    group = step * channel.loss_every
    mutual_l = {(a, b): c.inductive * channel.inductance * group
                for a, b, c in mutual_terms(channel)}
    mutual_c = {(a, b): c.capacitive * channel.capacitance * group
                for a, b, c in mutual_terms(channel)}
    plain = Section(inductance=channel.inductance * step,
                    capacitance=channel.capacitance * step)
    skin = skin_rungs(channel, group)
    internal = Section(0, 0, skin=skin).series_impedance(INDUCTANCE_REFERENCE)
    internal = internal.imag / (2 * np.pi * INDUCTANCE_REFERENCE)
    if internal >= 0.9 * channel.inductance * step:
        raise ValueError(f"{channel.name}: skin rungs of {channel.loss_every} sections "
                         f"hold more inductance than one section, use smaller groups")

    # Take the rungs' internal inductance out of the lossy section only
    lossy = Section(inductance=channel.inductance * step - internal,
                    capacitance=channel.capacitance * step,
                    resistance=channel.resistance * group,
                    conductance=channel.conductance * group,
                    skin=skin,
                    dielectric=dielectric_rungs(channel, group),
                    mutual_inductance=mutual_l, mutual_capacitance=mutual_c)
    if any(value >= lossy.inductance for value in mutual_l.values()):
        raise ValueError(f"{channel.name}: a group's coupling exceeds its lossy section's "
                         f"inductance, use smaller groups")
    return plain, lossy


def line_run(channel, count):
    """Impedance and delay of the lossless line that stands for count plain sections."""
    plain = sections(channel)[0]
    return (float(np.sqrt(plain.inductance / plain.capacitance)),
            float(count * np.sqrt(plain.inductance * plain.capacitance)))


def layout(channel):
    """The line from the transmitting end, as ("line", count) and ("lossy", 1) pieces."""
    pieces = []
    previous = 0
    for position in loss_positions(channel) + [channel.sections + 1]:
        if position - previous - 1:
            pieces.append(("line", position - previous - 1))
        if position <= channel.sections:
            pieces.append(("lossy", 1))
        previous = position
    return pieces
