"""Deskew bench helpers"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deskew  # noqa: E402
import deskew_mismatch  # noqa: E402

CELL = (ROOT / "spice" / "dly.sp").read_text()


def probed_codes():
    # Delays that grow with the code, as the probe run reports them
    result = {}
    for code in deskew.PROBE_CODES:
        group = code // deskew.UNIT
        binary = code % deskew.UNIT
        enter = 100e-12 + 20e-12 * group
        result[code] = {"delay": 200e-12 + 3e-12 * code, "enter": enter,
                        "leave": enter + 90e-12 + 2e-12 * binary, "output": 230e-12 + 3e-12 * code}
    return result


def test_code_sources_hold_each_bit():
    lines = deskew.code_sources([(0.0, 5), (1e-9, 6)], 0.7).splitlines()
    assert len(lines) == deskew.BITS
    assert lines[0].startswith("Vc0 c0 0 pwl(0 0.7 1e-09 0.7")
    assert lines[1].startswith("Vc1 c1 0 pwl(0 0 1e-09 0")
    assert lines[2] == "Vc2 c2 0 pwl(0 0.7)"


def test_sweep_visits_every_code_once():
    changes, launches, groups, codes, spacing, tstop = deskew.sweep_schedule(probed_codes())
    assert codes == list(range(deskew.CODES))
    assert len(launches) == deskew.CODES
    assert sum(count for _, _, count in groups) == deskew.CODES
    assert [code for _, code in changes] == list(range(deskew.CODES))
    assert tstop > launches[-1]


def test_binary_steps_fall_between_edges():
    probed = probed_codes()
    changes, launches, _, codes, _, _ = deskew.sweep_schedule(probed)
    for time, code in changes[1:]:
        if code % deskew.UNIT == 0:
            continue
        index = codes.index(code)
        group = code // deskew.UNIT
        enter = probed[0]["enter"] + (probed[112]["enter"] - probed[0]["enter"]) * group / 7
        assert launches[index - 1] + enter + 120e-12 < time
        assert time + deskew.CODE_EDGE + deskew.GUARD < launches[index] + enter


def test_thermometer_steps_wait_for_an_empty_chain():
    probed = probed_codes()
    _, launches, groups, _, _, _ = deskew.sweep_schedule(probed)
    for (start, stop, _), (next_start, _, _) in zip(groups[:-1], groups[1:]):
        assert stop == next_start
        last = max(time for time in launches if start < time < stop)
        assert stop - last >= probed[deskew.UNIT - 1]["output"] + deskew.WINDOW_MARGIN - 1e-15


def test_boundary_schedule_crosses_every_boundary_both_ways():
    delays = {code: 200e-12 + 3e-12 * code for code in range(deskew.CODES)}
    steps, clock_stop, tstop = deskew.boundary_schedule(delays)
    crossings = {(old, new) for _, old, new in steps}
    for boundary in range(deskew.UNIT, deskew.CODES, deskew.UNIT):
        assert (boundary - 1, boundary) in crossings
        assert (boundary, boundary - 1) in crossings
    assert tstop > clock_stop > steps[-1][0]


def test_flat_copy_shifts_every_transistor():
    flat, count = deskew_mismatch.mismatched_cell(CELL, 3)
    body = flat[flat.index(".subckt dly inp"):]
    transistors = [line for line in body.splitlines() if line.startswith("N")]
    assert count == len(transistors) > 200
    assert all("delvtrand=" in line for line in transistors)
    assert not any(line.startswith("X") for line in body.splitlines())
    assert len(re.findall(r"(?m)^\.subckt dly ", flat)) == 1


def test_flat_copy_depends_on_the_seed_only():
    first, _ = deskew_mismatch.mismatched_cell(CELL, 4)
    again, _ = deskew_mismatch.mismatched_cell(CELL, 4)
    other, _ = deskew_mismatch.mismatched_cell(CELL, 5)
    assert first == again
    assert first != other


def test_clean_cell_is_untouched():
    deskew_mismatch.mismatched_cell(CELL, 1)
    assert "delvtrand" not in (ROOT / "spice" / "dly.sp").read_text()


@pytest.mark.parametrize("seed", [1, 2])
def test_threshold_draws_have_the_stated_sigma(seed):
    flat, _ = deskew_mismatch.mismatched_cell(CELL, seed)
    shifts = [float(value) for value in re.findall(r"delvtrand=([-0-9.e]+)", flat)]
    spread = (sum(value * value for value in shifts) / len(shifts)) ** 0.5
    assert 0.011 < spread < 0.019
