"""Training harness and logic bench helpers, with the RTL in Icarus"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import reset  # noqa: E402
from ranzel import training  # noqa: E402

REFERENCE = 3


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return training.compile_bench(tmp_path_factory.mktemp("logic"))


@pytest.fixture(scope="module")
def tables():
    return training.synthetic_tables()


@pytest.fixture(scope="module")
def aligned(image, tables, tmp_path_factory):
    """Training with no skew: the strobe code and trim that the reference bit sets."""
    return training.train(tables, [0] * 8, 1, tmp_path_factory.mktemp("aligned"), image=image)


def test_training_without_skew_runs_and_centres(aligned, tables):
    assert aligned.trained
    assert aligned.cause == "none"
    assert training.residuals(tables, [0] * 8, aligned.codes, aligned.strobe_code, aligned.trim).max() < 0.03
    assert aligned.checks["gate_violations"] == 0
    assert aligned.checks["stale_handshakes"] == 0
    assert aligned.checks["lanes_apart"] == 0 and aligned.checks["word_errors"] == 0
    assert aligned.trace and aligned.trace[0]["state"] == "open"
    assert {step["state"] for step in aligned.trace} >= {"centre", "deskew", "align"}


def test_training_finds_known_eye_centres(aligned, image, tables, tmp_path):
    # Put every other bit's eye centre at a chosen code inside the first period of the range
    chosen = [14, 18, 22, None, 30, 34, 38, 42]
    skews = [0] * 8
    for bit, code in enumerate(chosen):
        if code is not None:
            skews[bit] = training.skew_for_centre(tables, bit, code, aligned.strobe_code, aligned.trim)
    result = training.train(tables, skews, 2, tmp_path, image=image)
    assert result.trained
    assert (result.strobe_code, result.trim) == (aligned.strobe_code, aligned.trim)
    for bit, code in enumerate(chosen):
        if code is not None:
            assert abs(result.codes[bit] - code) <= 1, (bit, result.codes)
    assert result.codes[REFERENCE] == aligned.codes[REFERENCE]


def test_trim_takes_out_a_falling_eye_offset(image, tmp_path):
    # A falling eye 6 ps late needs the rising edge 3 ps earlier and the falling one 3 ps later,
    # six 0.5 ps steps below the nominal trim 32
    tables = training.synthetic_tables(rise_fall_offset=6e-12)
    result = training.train(tables, [0] * 8, 3, tmp_path, image=image)
    assert result.trained
    assert result.trim in (25, 26, 27)
    error = training.sampling_phases(tables, [0] * 8, result.codes, result.strobe_code, result.trim)
    assert abs(error[REFERENCE, 0] - error[REFERENCE, 1]) <= 1000 + 1


@pytest.mark.parametrize("offset, trims", [(12e-12, (19, 20, 21)), (-12e-12, (43, 44, 45))])
def test_trim_joins_windows_that_lie_apart_at_the_nominal_trim(image, tmp_path, offset, trims):
    # 10 ps windows 12 ps apart at trim 32, which the trim brings within 1 ps of each other
    tables = training.synthetic_tables(eye_width=10e-12, rise_fall_offset=offset)
    skews = training.random_skews(21)
    nominal = training.sampling_phases(tables, skews, [64] * 8, 32, training.TRIM_NOMINAL)
    assert abs(nominal[REFERENCE, 0] - nominal[REFERENCE, 1]) > 10000
    result = training.train(tables, skews, 6, tmp_path, image=image)
    assert result.trained, (result.state, result.cause)
    assert result.trim in trims
    error = training.sampling_phases(tables, skews, result.codes, result.strobe_code, result.trim)
    assert abs(error[REFERENCE, 0] - error[REFERENCE, 1]) <= 1000 + 1
    assert result.checks["gate_violations"] == 0


def test_windows_either_side_of_a_crossing_keep_the_bits_in_order(image, tmp_path):
    # The rising window starts 0.98 UI after the crossing and the falling one wraps to 0.002 UI
    tables = training.synthetic_tables(eye_start=76.5e-12, rise_fall_offset=1.8e-12)
    assert tables.eye[0, 0, 0] > 0.97 * training.UI_FS and tables.eye[0, 1, 0] < 0.01 * training.UI_FS
    skews = training.random_skews(9)
    result = training.train(tables, skews, 5, tmp_path, image=image)
    assert result.trained
    assert result.checks["lanes_apart"] == 0 and result.checks["word_errors"] == 0
    assert training.residuals(tables, skews, result.codes, result.strobe_code, result.trim).max() < 0.05


def test_closed_eye_ends_in_error_with_cause_and_lane(image, tmp_path):
    tables = training.synthetic_tables(closed_bits=(6,))
    result = training.train(tables, [0] * 8, 4, tmp_path, image=image)
    assert result.complete
    assert (result.state, result.cause, result.lane) == ("error", "no deskew eye", 6)
    assert not result.trained


def test_missing_table_stops_the_harness(tmp_path, image):
    folder = training.write_tables(tmp_path / "tables", training.synthetic_tables())
    (folder / "eye.hex").unlink()
    with pytest.raises(training.TableError, match="missing"):
        training.train(folder, [0] * 8, 1, tmp_path / "run", image=image)


@pytest.mark.parametrize("damage", ["missing", "short", "unknown"])
def test_testbench_refuses_a_bad_table(tmp_path, image, damage):
    folder = training.write_tables(tmp_path / "tables", training.synthetic_tables())
    path = folder / "data_delay.hex"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "short":
        path.write_text("\n".join(lines[:500]) + "\n")
    else:
        lines[7] = "0000x000"
        path.write_text("\n".join(lines) + "\n")
    values, _ = training.run_bench(image, tmp_path / "run", folder, "train")
    assert values["end"] == "0"
    assert values["table_error"] and values["table_error"][0].startswith("data_delay")
    assert "state" not in values


def test_bench_misses_a_residual_over_the_limit(tables, aligned):
    misses, worst = logic.trained_misses(aligned, tables, [0] * 8)
    assert misses == [] and worst < 0.03

    # A skew of a quarter UI on one bit leaves it 0.25 UI off
    skews = [0] * 8
    skews[5] = training.UI_FS // 4
    misses, worst = logic.trained_misses(aligned, tables, skews)
    assert worst == pytest.approx(0.25, abs=0.03)
    assert any("bit 5" in miss for miss in misses)


def test_bench_misses_monitor_findings(tables, aligned):
    for key, value in (("gate_violations", 1), ("stale_handshakes", 1), ("lanes_apart", 3), ("strobe_steps", 0)):
        result = training.TrainingResult(**{**aligned.__dict__, "checks": {**aligned.checks, key: value}})
        misses, _ = logic.trained_misses(result, tables, [0] * 8)
        assert misses, key
    result = training.TrainingResult(**{**aligned.__dict__, "checks": {}})
    misses, _ = logic.trained_misses(result, tables, [0] * 8)
    assert len(misses) >= 4


def test_reset_figures_must_each_appear_once():
    assert reset.figures("unknown_outputs 0\noutputs_checked 349\n") == {"unknown_outputs": 0, "outputs_checked": 349}
    for log in ("unknown_outputs 0\n", "outputs_checked 349\n", "",
                "unknown_outputs 0\nunknown_outputs 0\noutputs_checked 349\n"):
        with pytest.raises(training.BenchError):
            reset.figures(log)


def test_edge_tables_come_from_the_model_writer(tmp_path):
    folder = logic.edge_tables(tmp_path / "edge", "test", bit_offsets=[0, 1, 0, 0, 0, 0, 0, 0], closed=(2,))
    tables = training.read_tables(folder)
    assert (folder / "eye.hex").read_text().startswith("// test")
    assert tables.data_delay[1, 0] - tables.data_delay[0, 0] == training.UI_FS
    assert tables.eye[2, :, 1].tolist() == [0, 0]
    assert tables.eye[3, :, 1].tolist() == [47_000, 47_000]


def test_rtl_file_lists_agree():
    # The synthesis script must read every RTL file that the testbenches compile
    script = (ROOT / "rtl" / "synth.ys").read_text()
    listed = {word for word in script.split() if word.startswith("rtl/") and word.endswith(".sv")}
    assert listed == {f"rtl/{path.name}" for path in training.rtl_files()}
    assert shutil.which("iverilog") and shutil.which("vvp")
