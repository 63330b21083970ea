"""Channel networks in scikit-rf"""

import numpy as np
import skrf

from channel.rlgc import CONDUCTORS, PAIRS, layout, line_run, sections

REFERENCE = 50.0
COUNT = len(CONDUCTORS)


def _index(conductor):
    return CONDUCTORS.index(conductor)


def series_matrix(section, frequency):
    """Series impedance matrix of one section, shape (frequencies, 8, 8)."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2j * np.pi * frequency
    matrix = np.zeros((len(frequency), COUNT, COUNT), dtype=complex)
    self_impedance = section.series_impedance(frequency)
    for i in range(COUNT):
        matrix[:, i, i] = self_impedance
    for (a, b), mutual in section.mutual_inductance.items():
        i, j = _index(a), _index(b)
        matrix[:, i, j] = matrix[:, j, i] = omega * mutual
    return matrix


def shunt_matrix(section, frequency):
    """Shunt admittance matrix of one section, shape (frequencies, 8, 8)."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2j * np.pi * frequency
    matrix = np.zeros((len(frequency), COUNT, COUNT), dtype=complex)
    self_admittance = section.shunt_admittance(frequency)
    for i in range(COUNT):
        matrix[:, i, i] = self_admittance
    for (a, b), mutual in section.mutual_capacitance.items():
        i, j = _index(a), _index(b)
        matrix[:, i, i] += omega * mutual
        matrix[:, j, j] += omega * mutual
        matrix[:, i, j] = matrix[:, j, i] = -omega * mutual
    return matrix


def series_scattering(impedance):
    """S-matrix blocks (s11, s12, s21, s22) of a series element between two port groups."""
    identity = np.eye(COUNT)
    inverse = np.linalg.inv(impedance + 2 * REFERENCE * identity)
    reflection = impedance @ inverse
    transmission = 2 * REFERENCE * inverse
    return reflection, transmission, transmission, reflection


def shunt_scattering(admittance):
    """S-matrix blocks (s11, s12, s21, s22) of a shunt element at one node."""
    identity = np.eye(COUNT)
    inverse = np.linalg.inv(2 * identity + REFERENCE * admittance)
    reflection = -REFERENCE * admittance @ inverse
    transmission = 2 * inverse
    return reflection, transmission, transmission, reflection


def star(first, second):
    """Redheffer star product: first followed by second."""
    a11, a12, a21, a22 = first
    b11, b12, b21, b22 = second
    identity = np.eye(COUNT)
    left = np.linalg.inv(identity - b11 @ a22)
    right = np.linalg.inv(identity - a22 @ b11)
    return (a11 + a12 @ left @ b11 @ a21,
            a12 @ left @ b12,
            b21 @ right @ a21,
            b22 + b21 @ right @ a22 @ b12)


def line_blocks(impedance, delay, frequency):
    """S-matrix blocks of an uncoupled lossless line on every conductor."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    angle = 2 * np.pi * frequency * delay
    denominator = (2 * impedance * REFERENCE * np.cos(angle)
                   + 1j * (impedance ** 2 + REFERENCE ** 2) * np.sin(angle))
    reflection = 1j * (impedance ** 2 - REFERENCE ** 2) * np.sin(angle) / denominator
    transmission = 2 * impedance * REFERENCE / denominator
    identity = np.eye(COUNT)
    reflection = reflection[:, None, None] * identity
    transmission = transmission[:, None, None] * identity
    return reflection, transmission, transmission, reflection


def section_blocks(section, frequency):
    series = series_scattering(series_matrix(section, frequency))
    shunt = shunt_scattering(shunt_matrix(section, frequency))
    return star(series, shunt)


def end_blocks(channel, frequency):
    """Pad capacitance and bond wire of every conductor, as (pad, bond) blocks."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2j * np.pi * frequency
    identity = np.eye(COUNT)
    pad = shunt_scattering(omega[:, None, None] * channel.pad_capacitance * identity)
    bond = series_scattering(omega[:, None, None] * channel.bond_inductance * identity)
    return pad, bond


def scattering(channel, frequency):
    """Single-ended S-matrix of the channel, shape (frequencies, 16, 16).

    The cascade is built from exactly the pieces that the ngspice netlist
    holds (channel.rlgc.layout), so the two agree by construction: pad, bond
    wire, the line's lossless runs and lossy sections, bond wire, pad. Ports 0
    to 7 are the transmitting pads in CONDUCTORS order and ports 8 to 15 the
    receiving pads.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    lossy_blocks = section_blocks(sections(channel)[1], frequency)

    # Cascade the lossless runs and the lossy sections
    line = None
    for kind, count in layout(channel):
        blocks = lossy_blocks if kind == "lossy" else line_blocks(*line_run(channel, count), frequency)
        line = blocks if line is None else star(line, blocks)

    # Add bond wires and pads
    pad, bond = end_blocks(channel, frequency)
    total = star(star(star(star(pad, bond), line), bond), pad)
    s11, s12, s21, s22 = total
    return np.block([[s11, s12], [s21, s22]])


def network(channel, frequency):
    """The channel as a 16-port scikit-rf Network with 50 Ohm ports."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    result = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                          s=scattering(channel, frequency), z0=REFERENCE, name=channel.name)
    result.port_names = [f"t_{c}" for c in CONDUCTORS] + [f"r_{c}" for c in CONDUCTORS]
    return result


def mixed_mode(channel, frequency):
    """Mixed-mode network: ports 0 to 3 differential t_*, 4 to 7 differential r_*, then common.

    Pairs are adjacent single-ended ports, so se2gmm sees t_d2p, t_d2n as its
    first pair. The differential reference is 100 Ohm.
    """
    result = network(channel, frequency)
    result.se2gmm(p=COUNT)
    return result


def sdd(channel, frequency, source="d3", receiver="d3"):
    """Differential transfer from a pair at the transmitting pads to a pair at the receiving pads."""
    if source not in PAIRS or receiver not in PAIRS:
        raise ValueError(f"pairs are {PAIRS}, got {source!r} and {receiver!r}")
    result = mixed_mode(channel, frequency)
    return result.s[:, len(PAIRS) + PAIRS.index(receiver), PAIRS.index(source)]


def decibels(value):
    return 20 * np.log10(np.maximum(np.abs(value), 1e-300))


def insertion_loss(channel, frequency=6.4e9, pair="d3"):
    """Loss in dB (positive) of one pair, pad to pad."""
    return -decibels(sdd(channel, frequency, pair, pair))[0]


def far_end_crosstalk(channel, source, receiver, frequency=6.4e9):
    """Differential FEXT in dB from one pair to another."""
    return decibels(sdd(channel, frequency, source, receiver))[0]
