"""Wire-load margin report tests"""

import re
import shutil
import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ranzel import wireloads  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wireloads"
ONE, ONE_HALF, TWO = Decimal("1"), Decimal("1.5"), Decimal("2")


def report(message):
    print(message, file=sys.stderr, flush=True)


def config():
    return wireloads.read_config(CASES / "config.toml", CASES)


def cases_copy(folder):
    for name in ("wireload_1.txt", "wireload_1.5.txt", "wireload_2.txt"):
        shutil.copy(CASES / name, folder / name)
    return sorted(folder.glob("wireload_*.txt"))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def run_main(folder, paths):
    document, plot = folder / "wire_loads.rst", folder / "wire_loads.png"
    code = wireloads.main([str(path) for path in paths] + ["--config", str(CASES / "config.toml"),
                                                           "--root", str(CASES), "--document", str(document),
                                                           "--plot", str(plot)])
    return code, document.read_text(), plot


def flat(text):
    return " ".join(text.split())


def cell(paths, row_name, corner, factor):
    settings = config()
    runs = wireloads.collect(paths, settings.benches)
    return wireloads.evaluate(settings.row(row_name), corner, factor, runs)


# Known margins

@pytest.mark.parametrize("row_name, corner, factor, worst, margin", [
    ("deskew_step", "tt", ONE, "2.749", "2.251"),
    ("deskew_step", "ss_hot", TWO, "3.71", "1.29"),
    ("deskew_range", "tt", ONE, "245.94", "165.94"),
    ("deskew_range", "ss_hot", TWO, "381.0", "301.0"),
    ("driver_swing", "tt", ONE, "245.1", "45.1"),
    ("driver_swing", "tt", TWO, "296.0", "4.0"),
    ("driver_swing", "ss_hot", TWO, "204.5", "4.5"),
    ("eye_height_slow", "ss_hot", TWO, "76.5", "26.5"),
    ("energy_long", "tt", TWO, "0.3012", "0.2988"),
])
def test_known_margins(row_name, corner, factor, worst, margin):
    found = cell(sorted(CASES.glob("wireload_*.txt")), row_name, corner, factor)
    report(f"{row_name} at {corner}, factor {factor}: figure {found.value}, margin {found.margin}")
    assert not found.failure
    assert found.value == Decimal(worst)
    assert found.margin == Decimal(margin)


def test_margin_signs():
    settings = config()
    assert settings.row("deskew_step").margin(Decimal("5.5")) == Decimal("-0.5")
    assert settings.row("deskew_range").margin(Decimal("70")) == Decimal("-10")
    assert settings.row("driver_swing").margin(Decimal("310")) == Decimal("-10")
    assert settings.row("driver_swing").margin(Decimal("195")) == Decimal("-5")


# Worst value whatever the order

@pytest.mark.parametrize("figures, row_name, worst", [
    ("step_max_ps=3.1..3.5, range_ps=90..100", "deskew_step", "3.5"),
    ("step_max_ps=3.5..3.1, range_ps=100..90", "deskew_step", "3.5"),
    ("step_max_ps=3.1, range_ps=100, step_max_ps=3.5", "deskew_step", "3.5"),
    ("step_max_ps=3.5, range_ps=100, step_max_ps=3.1", "deskew_step", "3.5"),
    ("step_max_ps=3.1..3.5, range_ps=90..100", "deskew_range", "90"),
    ("step_max_ps=3.5..3.1, range_ps=100..90", "deskew_range", "90"),
    ("step_max_ps=3.1, range_ps=90, range_ps=100", "deskew_range", "90"),
    ("step_max_ps=3.1, range_ps=100, range_ps=90", "deskew_range", "90"),
])
def test_worst_in_either_order(tmp_path, figures, row_name, worst):
    paths = cases_copy(tmp_path)
    edit(tmp_path / "wireload_2.txt", "boundary_glitches=0, step_max_ps=2.93, step_min_ps=1.38, range_ps=262.1",
         figures)
    found = cell(paths, row_name, "tt", TWO)
    report(f"{figures}: {row_name} worst {found.value}")
    assert found.value == Decimal(worst)


@pytest.mark.parametrize("swing, worst, margin", [
    ("210..295", "295", "5"), ("295..210", "295", "5"),
    ("204..290", "204", "4"), ("290..204", "204", "4"),
    ("290, swing_mvppd=204", "204", "4"), ("204, swing_mvppd=290", "204", "4"),
])
def test_two_sided_worst_is_nearer_its_limit(tmp_path, swing, worst, margin):
    paths = cases_copy(tmp_path)
    edit(tmp_path / "wireload_2.txt", "swing_mvppd=251.5..296.0", f"swing_mvppd={swing}")
    found = cell(paths, "driver_swing", "tt", TWO)
    report(f"swing {swing}: worst {found.value}, margin {found.margin}")
    assert (found.value, found.margin) == (Decimal(worst), Decimal(margin))


# Runs files and their names

@pytest.mark.parametrize("name, factor", [
    ("wireload_1.txt", "1"), ("wireload_1.5.txt", "1.5"), ("wireload_2.txt", "2"),
    ("wireload_2_model_short.txt", "2"),
])
def test_factor_from_file_name(tmp_path, name, factor):
    (tmp_path / name).write_text("deskew tt: step_max_ps=2.93, range_ps=262.1\n")
    runs_file = wireloads.read_runs(tmp_path / name, config().benches)
    assert runs_file.factor == Decimal(factor) and not runs_file.problem


def test_name_without_factor_fails(tmp_path):
    (tmp_path / "wireload_x.txt").write_text("deskew tt: step_max_ps=2.93, range_ps=262.1\n")
    code, document, _ = run_main(tmp_path, cases_copy(tmp_path) + [tmp_path / "wireload_x.txt"])
    assert code == 1
    assert "wireload_x.txt: its name gives no wire-load factor" in flat(document)


def test_build_folder_from_printed_line():
    runs_file = wireloads.read_runs(CASES / "wireload_1.5.txt", config().benches)
    assert runs_file.folders == ["build/signoff/wireload-1.5"]


# Document and plot

def test_report_of_the_cases(tmp_path):
    code, document, plot = run_main(tmp_path, cases_copy(tmp_path))
    report(document.split("Margins\n-------")[1].split("Where each")[0])
    assert code == 0
    lines = document.splitlines()
    assert lines[0] == ".." and "Written by python3 -m ranzel.wireloads from" in lines[1]
    assert "Do not edit this file by hand" in flat(document.split("Margins with doubled wire loads")[0])
    assert "Margins with doubled wire loads\n===============================" in document
    assert "Each lane run simulated 188 PRBS7 bits and compared 128 of them." in flat(document)
    assert re.search(r"deskew_step +ss_hot +at most 5 ps +3\.404 +3\.71 +1\.596 +1\.29 +-0\.306 ", document)
    assert re.search(r"driver_swing +tt +200 to 300 mVppd +245\.1 +296\.0 +45\.1 +4\.0 +-41\.1 ", document)
    assert re.search(r"deskew_range +tt +at least 80 ps +245\.94 +262\.1 +165\.94 +182\.1 +\+16\.16 ", document)
    sentences = flat(document.split("Where each margin moves most")[1])
    assert ("deskew_step loses most at ss_hot, where the largest step goes from 3.404 ps to 3.71 ps and the "
            "margin to the 5 ps limit from 1.596 ps to 1.29 ps.") in sentences
    assert "deskew_range loses no margin at any corner and gains least at tt" in sentences
    assert "driver_swing loses most at tt, where the swing goes from 245.1 mVppd to 296.0 mVppd" in sentences
    assert re.search(r"logic_bench_failures +logic\.failures +its bench logic runs no circuit", document)
    assert re.search(r"flow_derate +flow\.derate_pct +the configuration has no bench named flow", document)
    assert "Every figure that the report needed was printed, and no run failed." in flat(document)
    from matplotlib import image
    height, width = image.imread(plot).shape[:2]
    report(f"plot {width} x {height} pixels")
    assert (width, height) == (560, 240)


def test_row_missing_at_a_corner_fails(tmp_path):
    paths = cases_copy(tmp_path)
    edit(tmp_path / "wireload_2.txt",
         "deskew ss_hot: boundary_glitches=0, step_max_ps=3.71, step_min_ps=1.62, range_ps=381.0, cpu_s=611.2\n", "")
    code, document, _ = run_main(tmp_path, paths)
    assert code == 1
    assert re.search(r"deskew_step +ss_hot +at most 5 ps +3\.404 +failed, not run +1\.596 +failed +failed ", document)
    assert "deskew_step at ss_hot, factor 2: no line of deskew at ss_hot, factor 2 in the runs files" in flat(document)
    sentences = flat(document.split("Where each margin moves most")[1])
    assert "deskew_step loses most at tt" in sentences and "No move is given at ss_hot" in sentences


@pytest.mark.parametrize("garbled", [
    "boundary_glitches=0, step_max_ps=2.9x, range_ps=262.1",
    "boundary_glitches=0, step_max_ps 2.93, range_ps=262.1",
    "boundary_glitches=0, step_max_ps=nan, range_ps=262.1",
    "boundary_glitches=0, step_max_ps=2.93.., range_ps=262.1",
])
def test_garbled_figure_line_fails(tmp_path, garbled):
    paths = cases_copy(tmp_path)
    edit(tmp_path / "wireload_2.txt", "boundary_glitches=0, step_max_ps=2.93, step_min_ps=1.38, range_ps=262.1",
         garbled)
    found = cell(paths, "deskew_range", "tt", TWO)
    report(f"{garbled}: {found.failure}")
    assert found.value is None and found.short == "unparsed line"
    code, document, _ = run_main(tmp_path, paths)
    assert code == 1 and "has an unparsed figure" in flat(document)


def test_failed_run_fails(tmp_path):
    paths = cases_copy(tmp_path)
    edit(tmp_path / "wireload_2.txt",
         "deskew ss_hot: boundary_glitches=0, step_max_ps=3.71, step_min_ps=1.62, range_ps=381.0, cpu_s=611.2",
         "deskew ss_hot: the command of bench deskew exited with 1: deskew: ngspice stopped before the end of "
         "the sweep; see build/signoff/wireload-2/spec/deskew/ss_hot/command.log")
    found = cell(paths, "deskew_step", "ss_hot", TWO)
    report(found.failure)
    assert found.value is None and found.short == "run failed"
    assert "ngspice stopped before the end of the sweep" in found.failure
    code, document, _ = run_main(tmp_path, paths)
    assert code == 1
    assert re.search(r"wireload_2\.txt`` +2 +``build/signoff/wireload-2`` +deskew +tt, ss_hot +ss_hot\n", document)
    assert re.search(r"deskew_range +ss_hot +at least 80 ps +359\.22 +failed, run failed ", document)


def test_row_not_measured_fails(tmp_path):
    paths = cases_copy(tmp_path)
    edit(tmp_path / "wireload_2.txt", "row deskew_step, met on the schematic: 3.71 ps (at most 5) at ss_hot; "
         "2 values from 2.93 to 3.71", "row deskew_step, not measured: 1 of 2 runs gave no value: at ss_hot, "
         "no line 'step_max_ps = number' was printed")
    code, document, _ = run_main(tmp_path, paths)
    assert code == 1
    assert "wireload_2.txt: row deskew_step not measured: 1 of 2 runs gave no value" in flat(document)


def test_empty_runs_file_fails(tmp_path):
    paths = cases_copy(tmp_path)
    (tmp_path / "wireload_2.txt").write_text("")
    code, document, _ = run_main(tmp_path, paths)
    assert code == 1
    assert "wireload_2.txt: the file holds no bench run" in flat(document)
    assert re.search(r"deskew_step +tt +at most 5 ps +2\.749 +failed, not run ", document)


def test_figure_left_off_the_line_fails(tmp_path):
    paths = cases_copy(tmp_path)
    edit(tmp_path / "wireload_2.txt", "eye_height_mv=84.02, energy_pj_per_bit=0.3012, cpu_s=990.2",
         "eye_height_mv=84.02 and 2 more")
    found = cell(paths, "energy_long", "tt", TWO)
    report(found.failure)
    assert found.short == "not printed" and "left off 2 more figures" in found.failure
    assert cell(paths, "eye_height_slow", "ss_hot", TWO).margin == Decimal("26.5")


@pytest.mark.parametrize("second", ["wireload_2_deskew.txt", "wireload_2.txt"])
def test_same_figure_twice_fails(tmp_path, second):
    paths = cases_copy(tmp_path)
    line = "deskew tt: boundary_glitches=0, step_max_ps=2.93, step_min_ps=1.38, range_ps=262.1, cpu_s=633.5\n"
    with open(tmp_path / second, "a") as handle:
        handle.write(line)
    paths = sorted(set(paths) | {tmp_path / second})
    found = cell(paths, "deskew_step", "tt", TWO)
    report(found.failure)
    assert found.value is None and found.short == "printed twice"
    code, document, _ = run_main(tmp_path, paths)
    assert code == 1 and "deskew at tt, factor 2, is printed 2 times" in flat(document)


def test_missing_file_fails(tmp_path):
    paths = cases_copy(tmp_path)
    (tmp_path / "wireload_1.txt").unlink()
    code, document, plot = run_main(tmp_path, paths)
    assert code == 1 and plot.is_file()
    assert "wireload_1.txt: the file is missing" in flat(document)
    assert "deskew_step at tt, factor 1: no runs file at factor 1 was given or could be read" in flat(document)
    assert "plot point eye_height_slow at tt, factor 1" in flat(document)


def test_missing_plot_point_fails(tmp_path):
    paths = [path for path in cases_copy(tmp_path) if path.name != "wireload_1.5.txt"]
    code, document, plot = run_main(tmp_path, paths)
    assert code == 1 and plot.is_file()
    assert "plot point deskew_step at ss_hot, factor 1.5: no runs file at factor 1.5" in flat(document)
    assert re.search(r"deskew_step +ss_hot +at most 5 ps +1\.596 +failed, no runs file +1\.29 ", document)


def test_no_runs_file_fails(tmp_path):
    code, document, _ = run_main(tmp_path, [])
    assert code == 1 and "no runs file was given" in flat(document)


# The project's own configuration

def test_project_rows():
    settings = wireloads.read_config()
    left_out = {row.name for row in settings.rows if settings.left_out(row)}
    kept = {row.bench for row in settings.rows if not settings.left_out(row)}
    report(f"left out {sorted(left_out)}; kept benches {sorted(kept)}")
    assert {"logic_bench_failures", "reset_unknown_outputs", "flow_derate"} <= left_out
    assert all(name.split("_")[0] in ("logic", "reset", "flow") for name in left_out)
    for name, _ in wireloads.PLOT_PANELS:
        assert settings.row(name) is not None and not settings.left_out(settings.row(name))

    # Every bench the report needs is one that make wireloads runs
    makefile = (ROOT / "Makefile").read_text()
    benches = re.search(r"^WIRELOAD_BENCHES := (.*)$", makefile, re.M)[1].split()
    assert kept <= set(benches)
