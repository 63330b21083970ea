"""Junction areas on every transistor"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TRANSISTOR = re.compile(r"^\s*[\"']?(N\w*)\s[^;]*?\b[np]mos_\w+\b", re.IGNORECASE)
JUNCTIONS = ("asej", "adej", "psej", "pdej")


def missing_junctions(text):
    """Names of the transistor lines in text that lack any of the four junction parameters."""
    missing = []
    for line in text.splitlines():
        match = TRANSISTOR.match(line)
        if not match:
            continue
        device = line.split(";")[0]
        if any(not re.search(rf"\b{name}=\S", device) for name in JUNCTIONS):
            missing.append(match[1])
    return missing


def netlists():
    files = sorted(ROOT.glob("spice/**/*.sp")) + sorted(ROOT.glob("benches/*.sp")) + sorted(ROOT.glob("benches/*.py"))
    return [path for path in files if path.is_file()]


def test_rule_flags_a_bare_device():
    text = "Na d g s b nmos_lvt nfin=4 l=21n\nNb d g s b pmos_lvt nfin=2 l=21n asej=1 adej=1 psej=1 pdej=1\n"
    assert missing_junctions(text) == ["Na"]


def test_rule_flags_one_missing_perimeter():
    text = "Nc d g s b nmos_slvt nfin=2 l=21n asej=1 adej=1 psej=1 ; pdej=1 only in a comment\n"
    assert missing_junctions(text) == ["Nc"]


def test_rule_ignores_other_elements():
    assert missing_junctions("Rsource in a 50\nXamp a b c rxamp\n* Nx is a comment nmos_lvt\n") == []


def test_netlists_are_found():
    names = {path.name for path in netlists()}
    assert {"dly.sp", "rxamp.sp", "bench_cells.sp", "lane.py"} <= names


@pytest.mark.parametrize("path", netlists(), ids=lambda path: str(path.relative_to(ROOT)))
def test_every_transistor_has_junction_areas(path):
    assert missing_junctions(path.read_text()) == []
