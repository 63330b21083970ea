"""Synthesis of the logic for ASAP7"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LATCH = "  assign link_error     = state == 4'd8;\n"


def test_make_synth_maps_the_logic_with_no_latch():
    done = subprocess.run(["make", "-s", "synth"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    stat = (ROOT / "build" / "synth" / "stat.txt").read_text()
    netlist = (ROOT / "build" / "synth" / "ranzel_logic.v").read_text()
    assert "DFFASRHQNx1_ASAP7_75t_R" in stat
    assert not re.search(r"DHL|DLL|\$_DLATCH|\$dlatch", stat)
    assert "module ranzel_logic" in netlist
    cells = int(re.search(r"^\s+(\d+)\s+\S+\s+cells$", stat, re.M).group(1))
    assert 1000 < cells < 12000


def test_synthesis_script_fails_on_a_latch(tmp_path):
    if not shutil.which("yosys"):
        pytest.fail("yosys is not on PATH")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    top = tmp_path / "rtl" / "ranzel_logic.sv"
    text = top.read_text()
    assert LATCH in text
    top.write_text(text.replace(LATCH, "  logic held;\n  always_latch\n    if (reg_write)\n      held = reg_write_data[0];\n"
                                       "  assign link_error = state == 4'd8 || held;\n"))
    done = subprocess.run(["yosys", "-q", "-s", "rtl/synth.ys"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ})
    assert done.returncode != 0
    assert "assert" in (done.stdout + done.stderr).lower()
