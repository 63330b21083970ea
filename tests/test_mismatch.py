"""Tests of the threshold mismatch writer"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ranzel import mismatch  # noqa: E402

CELL = """.subckt inv a y vdd vss fins=2
Np y a vdd vdd pmos_lvt nfin={fins} l=21n asej=1 ; sized per instance
Nn y a vss vss nmos_lvt nfin=8 l=21n asej=1
Rload y vss 1k
.ends
"""


def test_every_transistor_gets_a_shift():
    text, count = mismatch.with_mismatch(CELL)
    assert count == 2
    assert "Np y a vdd vdd pmos_lvt nfin={fins} l=21n asej=1 delvtrand={agauss(0, 0.015*sqrt(2/max(fins, 2)), 1)} ; sized" in text
    assert "nfin=8 l=21n asej=1 delvtrand={agauss(0, 0.015*sqrt(2/max(8, 2)), 1)}" in text
    assert "Rload y vss 1k" in text


def test_sigma_is_written_as_given():
    text, _ = mismatch.with_mismatch(CELL, sigma=0.03)
    assert "0.03*sqrt" in text and "0.015*sqrt" not in text


def test_a_netlist_without_transistors_fails():
    with pytest.raises(ValueError):
        mismatch.with_mismatch("Rload y vss 1k\n")


def test_seed_option():
    assert mismatch.seed_option(3) == ".option seed=3"
    with pytest.raises(ValueError):
        mismatch.seed_option(0)
