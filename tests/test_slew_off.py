"""Tests of the termination-off mode's slew choice and lane deck"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane_parts  # noqa: E402
import slew_off  # noqa: E402
from ranzel import spice  # noqa: E402

CORNER = {"vdd": 0.7, "name": "tt"}


# Slew choice

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_code_takes_the_larger_eye_in_either_order(order):
    eyes = {0: (0.077, 0.71), 1: (0.070, 0.69)}
    assert slew_off.best_code({code: eyes[code] for code in order}) == 0
    eyes = {0: (0.050, 0.57), 1: (0.070, 0.69)}
    assert slew_off.best_code({code: eyes[code] for code in order}) == 1


def test_best_code_weighs_width_against_height():
    # 60 mV by 0.7 UI beats 70 mV by 0.5 UI
    assert slew_off.best_code({2: (0.070, 0.5), 5: (0.060, 0.7)}) == 5
    assert slew_off.best_code({2: (0.070, 0.65), 5: (0.060, 0.7)}) == 2


def test_best_code_counts_a_closed_eye_as_nothing():
    assert slew_off.best_code({0: (-0.05, 0.9), 1: (0.001, 0.05)}) == 1
    assert slew_off.best_code({0: (0.05, 0.0), 3: (0.001, 0.05)}) == 3


@pytest.mark.parametrize("eyes", [{}, {0: (-0.01, 0.5), 1: (0.02, 0.0)}, {0: (float("nan"), 0.5)},
                                  {0: (None, 0.5)}, {0: (0.05, "wide")}])
def test_best_code_refuses_missing_or_closed_eyes(eyes):
    with pytest.raises(ValueError):
        slew_off.best_code(eyes)


# Lane deck of each mode

def deck(monkeypatch, name):
    monkeypatch.setattr(lane_parts, "check_ports", lambda *arguments: None)
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1], dtype=np.uint8)
    return lane_parts.far_die(CORNER, lane_parts.MODES[name], bits, bits, bits, 1 - bits).splitlines()


def instances(lines, prefix):
    return [line.split() for line in lines if line.startswith(prefix)]


@pytest.mark.parametrize("name, enable, weak", [("short", "vdd_term", "0"), ("long", "vdd_term", "0"),
                                                 ("short_off", "0", "vdd_term")])
def test_terminations_follow_the_mode(monkeypatch, name, enable, weak):
    found = instances(deck(monkeypatch, name), "Xterm_")
    assert len(found) == 4
    for words in found:
        pins = dict(zip(lane_parts.RXTERM_PORTS, words[1:-1]))
        assert (pins["en"], pins["weak"], pins["vdd"], pins["vss"]) == (enable, weak, "vdd_term", "0")
        assert words[-1] == "rxterm"


@pytest.mark.parametrize("name, reduced, slew", [("short", False, 1), ("long", False, 0), ("short_off", True, 0)])
def test_drivers_follow_the_mode(monkeypatch, name, reduced, slew):
    found = [words for words in instances(deck(monkeypatch, name), "Xtx") if words[-1] == "tx_lane"]
    assert [words[0] for words in found] == ["Xtxd", "Xtxs"]
    for words, supply in zip(found, ("vdd_txd", "vdd_txs")):
        pins = dict(zip(lane_parts.TX_LANE_PORTS, words[1:-1]))
        assert pins["reduced"] == (supply if reduced else "0")
        assert sum(1 << bit for bit in range(3) if pins[f"s{bit}"] == supply) == slew
        assert (pins["vbp"], pins["vdd"], pins["vss"]) == ("vbp_tx", supply, "0")


def source_values(lines, name):
    """The values of a behavioural PWL source's points, continuation lines included."""
    start = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    text = lines[start].split("pwl(time,")[1]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += line[1:]
    numbers = [float(word) for word in text.replace(")", " ").replace(",", " ").split()]
    return np.array(numbers[1::2])


@pytest.mark.parametrize("name, current", [("short", 1.25e-3), ("long", 1.25e-3), ("short_off", 0.625e-3)])
def test_aggressor_current_follows_the_mode(monkeypatch, name, current):
    lines = deck(monkeypatch, name)
    for source in ("Bd2p", "Bd2n", "Bd4p", "Bd4n"):
        values = source_values(lines, source)
        assert values.max() == pytest.approx(current) and values.min() == pytest.approx(-current)


def test_check_ports_needs_the_exact_order(tmp_path):
    cell = tmp_path / "rxterm.sp"
    cell.write_text(".subckt rxterm padp padn ct en weak vdd vss\nR1 padp ct 100\n.ends\n")
    lane_parts.check_ports(cell, "rxterm", lane_parts.RXTERM_PORTS)
    cell.write_text(".subckt rxterm padp padn ct weak en vdd vss\nR1 padp ct 100\n.ends\n")
    with pytest.raises(spice.SimulationError, match="ports"):
        lane_parts.check_ports(cell, "rxterm", lane_parts.RXTERM_PORTS)
    cell.write_text(".subckt rxterm padp padn ct en vdd vss\nR1 padp ct 100\n.ends\n")
    with pytest.raises(spice.SimulationError, match="ports"):
        lane_parts.check_ports(cell, "rxterm", lane_parts.RXTERM_PORTS)
    with pytest.raises(spice.SimulationError, match="no .subckt"):
        lane_parts.check_ports(cell, "tx_lane", lane_parts.TX_LANE_PORTS)
