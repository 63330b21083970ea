"""Driver common-mode bench time step"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import driver_cm  # noqa: E402
from channel import spice as ladders  # noqa: E402
from channel.rlgc import CHANNELS  # noqa: E402
from ranzel import spice  # noqa: E402

SHORTER, LONGER = 3.5e-12, 17.6e-12


def ladder_text(*delays):
    lines = ["* test ladder", ".subckt chan_test a b", "Ca a 0 1.5e-13", "La a n0 1e-09"]
    lines += [f"Tline{k} n{k} 0 n{k + 1} 0 z0=50 td={delay:g} rel=10" for k, delay in enumerate(delays)]
    return "\n".join(lines + ["Cb n9 0 1.5e-13", ".ends chan_test"]) + "\n"


@pytest.mark.parametrize("delays", [(SHORTER, LONGER), (LONGER, SHORTER)])
def test_step_stays_below_the_shortest_line(delays):
    print(f"line delays {delays}")
    step = driver_cm.longest_step(ladder_text(*delays))
    assert step == pytest.approx(driver_cm.LINE_DELAY_SHARE * SHORTER, rel=1e-9)


def test_step_of_long_lines_is_the_plain_step():
    print("lines longer than the plain step")
    assert driver_cm.longest_step(ladder_text(40e-12, 25e-12)) == driver_cm.STEP


def test_step_of_a_ladder_without_lines_is_the_plain_step():
    print("LC ladder without lines")
    assert driver_cm.longest_step("* LC ladder\nL1 a b 1e-10\nC1 b 0 4e-14\n") == driver_cm.STEP


@pytest.mark.parametrize("line", [
    "Tbad n1 0 n2 0 z0=50 rel=10",
    "Tbad n1 0 n2 0 z0=50 td=fast rel=10",
    "Tbad n1 0 n2 0 z0=50 td=0 rel=10",
    "Tbad n1 0 n2 0 z0=50 td=-3e-12 rel=10",
    "Tbad n1 0 n2 0 z0=50 td=3e-12 td=4e-12",
])
def test_step_fails_on_a_garbled_line(line):
    print(f"garbled line: {line}")
    with pytest.raises(spice.SimulationError):
        driver_cm.longest_step(ladder_text(LONGER) + line + "\n")


@pytest.mark.parametrize("name", sorted(CHANNELS))
def test_step_of_each_ladder_is_inside_every_line_delay(name):
    print(f"{name} ladder")
    text = ladders.ladder(CHANNELS[name])
    delays = [float(word[3:]) for line in text.splitlines() if line.startswith("T")
              for word in line.split() if word.startswith("td=")]
    assert delays
    step = driver_cm.longest_step(text)
    assert step < min(delays)
    assert step == pytest.approx(min(driver_cm.STEP, driver_cm.LINE_DELAY_SHARE * min(delays)), rel=1e-9)


def test_deck_runs_each_load_at_its_own_step(tmp_path, monkeypatch):
    print("deck time steps")
    (tmp_path / "short.sp").write_text(ladder_text(LONGER, SHORTER))
    monkeypatch.setattr(driver_cm, "LADDERS", tmp_path)
    corner = {"name": "tt", "header": "header.spice", "netlist": "cells.spice"}
    assert "tran 2.975p 30.0n 0 2.975p" in driver_cm.deck(corner, "short", "short").splitlines()
    assert "tran 10p 30.0n 0 10p" in driver_cm.deck(corner, "bench", None).splitlines()


def test_deck_fails_without_its_ladder(tmp_path, monkeypatch):
    print("missing ladder")
    monkeypatch.setattr(driver_cm, "LADDERS", tmp_path)
    corner = {"name": "tt", "header": "header.spice", "netlist": "cells.spice"}
    with pytest.raises(spice.SimulationError):
        driver_cm.deck(corner, "short", "short")


def test_reduced_loads_replace_the_termination_with_two_legs(tmp_path, monkeypatch):
    print("termination-off loads of the reduced mode")
    (tmp_path / "short.sp").write_text(ladder_text(LONGER, SHORTER))
    monkeypatch.setattr(driver_cm, "LADDERS", tmp_path)
    bench = driver_cm.load_lines(None, reduced=True)
    assert bench == ["Rlegp padp ct 100", "Rlegn padn ct 100", "Cleg ct 0 1p", "Cpadp padp 0 150f",
                     "Cpadn padn 0 150f"]
    short = driver_cm.load_lines("short", reduced=True)
    assert "Rlegp farp ct 100" in short and "Rlegn farn ct 100" in short and "Cleg ct 0 1p" in short
    assert not any(line.startswith("Xterm") for line in short)
    assert any(line.startswith("Xterm") for line in driver_cm.load_lines("short"))
    assert "Rload padp padn 100" in driver_cm.load_lines(None)


def test_deck_selects_the_mode_on_the_driver(tmp_path, monkeypatch):
    print("mode pin of the driver in each deck")
    monkeypatch.setattr(driver_cm, "LADDERS", tmp_path)
    corner = {"name": "tt", "header": "header.spice", "netlist": "cells.spice"}
    assert "Xdrv gp gn vbp en en padp padn vdd 0 drv" in driver_cm.deck(corner, "bench_reduced", None, True).splitlines()
    assert "Xdrv gp gn vbp en 0 padp padn vdd 0 drv" in driver_cm.deck(corner, "bench", None).splitlines()
    assert {name for name, (_, reduced) in driver_cm.LOADS.items() if reduced} == {"bench_reduced", "short_reduced"}
