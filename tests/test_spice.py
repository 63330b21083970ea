"""Tests of the ngspice runner's readers"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ranzel import spice  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_load_wrdata_reads_columns(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n 2e-9 0.5 0.6\n")
    table = spice.load_wrdata(path, ["v(a)", "v(b)"], 2e-9)
    assert np.allclose(table["time"], [0, 1e-9, 2e-9])
    assert np.allclose(table["v(b)"], [0.2, 0.4, 0.6])


def test_load_wrdata_rejects_a_short_run(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(a)\n 0 0.1\n 1e-9 0.3\n")
    with pytest.raises(spice.SimulationError, match="before"):
        spice.load_wrdata(path, ["v(a)"], 2e-9)


def test_load_wrdata_rejects_missing_columns(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(a)\n 0 0.1\n 1e-9 0.3\n")
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.load_wrdata(path, ["v(a)", "v(b)"], 1e-9)


def test_load_wrdata_rejects_garbled_data(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(a)\n 0 0.1\n 1e-9 nonsense\n")
    with pytest.raises(spice.SimulationError):
        spice.load_wrdata(path, ["v(a)"], 1e-9)


def test_measures_reads_values_and_fails_on_a_missing_one():
    log = "tpd                 =  7.390770e-12 targ=  1.9e-11 trig=  1.25e-11\nrise = -3.5e-3\n"
    assert spice.measures(log, ["tpd", "rise"]) == {"tpd": pytest.approx(7.390770e-12), "rise": pytest.approx(-3.5e-3)}
    with pytest.raises(spice.SimulationError):
        spice.measures(log, ["fall"])


def test_failures_are_caught_in_a_log():
    assert spice.FAILURES.search("doAnalyses: TRAN:  Timestep too small; time = 6.06e-09")
    assert not spice.FAILURES.search("Warning: singular matrix:  check node r_sp\nNote: Dynamic gmin stepping completed")


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.corner()


def test_netlist_lines_joins_continuations_and_drops_comments():
    text = "* title\n.subckt inv a y vdd vss\nNp y a vdd vdd pmos_lvt ; 2 fins\n+ nfin=2\n\n  * note\nNn y a vss vss nmos_lvt nfin=1\n.ends\n"
    assert [line.split() for line in spice.netlist_lines(text)] == [line.split() for line in [
        ".subckt inv a y vdd vss",
        "Np y a vdd vdd pmos_lvt nfin=2",
        "Nn y a vss vss nmos_lvt nfin=1",
        ".ends",
    ]]


def test_netlist_lines_of_an_empty_netlist_are_empty():
    assert spice.netlist_lines("* only a title\n; nothing else\n") == []
