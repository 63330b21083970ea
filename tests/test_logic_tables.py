"""Table reader, phases and residuals of the training harness"""

import numpy as np
import pytest

from ranzel import training
from ranzel.training import UI_FS, TableError

SKEWS = [0] * training.BITS


@pytest.fixture
def tables():
    return training.synthetic_tables()


@pytest.fixture
def folder(tmp_path, tables):
    return training.write_tables(tmp_path / "tables", tables, comment="test tables")


def test_tables_read_back(folder, tables):
    read = training.read_tables(folder)
    assert np.array_equal(read.data_delay, np.rint(tables.data_delay))
    assert np.array_equal(read.eye, np.rint(tables.eye))
    assert read.strobe_rise.shape == (64, 64)
    assert read.data_delay[2, 10] == 250_000 + 22_000


def test_missing_table_fails(folder):
    (folder / "strobe_rise.hex").unlink()
    with pytest.raises(TableError, match="missing"):
        training.read_tables(folder)


def test_short_table_fails(folder):
    path = folder / "data_delay.hex"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(TableError, match="1023 entries"):
        training.read_tables(folder)


def test_long_table_fails(folder):
    path = folder / "eye.hex"
    path.write_text(path.read_text() + "00000001\n")
    with pytest.raises(TableError, match="33 entries"):
        training.read_tables(folder)


@pytest.mark.parametrize("entry", ["xxxxxxxx", "0001234", "00012345z", "-0001234", ""])
def test_unknown_value_fails(folder, entry):
    path = folder / "strobe_fall.hex"
    lines = path.read_text().splitlines()
    lines[40] = entry
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="unknown value"):
        training.read_tables(folder)


def test_comment_inside_table_fails(folder):
    path = folder / "eye.hex"
    lines = path.read_text().splitlines()
    lines.insert(5, "// late comment")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="unknown value"):
        training.read_tables(folder)


def test_eye_start_of_one_ui_fails(folder):
    path = folder / "eye.hex"
    lines = path.read_text().splitlines()
    lines[1] = f"{UI_FS:08x}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="starts"):
        training.read_tables(folder)


def test_negative_value_is_not_written(tmp_path):
    tables = training.synthetic_tables(data_base=-1e-9)
    with pytest.raises(TableError, match="outside 32 bits"):
        training.write_tables(tmp_path, tables)


def test_model_mapping_is_accepted(tables):
    mapping = {"data_delay": tables.data_delay, "strobe_rise": tables.strobe_rise,
               "strobe_fall": tables.strobe_fall, "eye": tables.eye}
    assert np.array_equal(training.as_tables(mapping).eye, tables.eye)
    with pytest.raises(TableError):
        training.as_tables({"data_delay": tables.data_delay})


def fold(value):
    return (value + UI_FS / 2) % UI_FS - UI_FS / 2


def test_phase_error_has_the_right_sign(tables):
    # Later data means an earlier sampling phase
    base = training.sampling_phases(tables, SKEWS, [40] * 8, 20, 7)
    later = training.sampling_phases(tables, [1000] + [0] * 7, [40] * 8, 20, 7)
    assert fold(later[0, 0] - base[0, 0]) == pytest.approx(-1000)
    assert fold(later[0, 1] - base[0, 1]) == pytest.approx(-1000)
    assert later[1, 0] == pytest.approx(base[1, 0])


def test_trim_moves_the_samplers_apart(tables):
    # The synthetic trim moves the rising edge later and the falling edge earlier by 0.5 ps a step
    low = training.sampling_phases(tables, SKEWS, [40] * 8, 20, 7)
    high = training.sampling_phases(tables, SKEWS, [40] * 8, 20, 8)
    assert fold(high[3, 0] - low[3, 0]) == pytest.approx(500)
    assert fold(high[3, 1] - low[3, 1]) == pytest.approx(-500)


def test_skew_for_centre_puts_both_samplers_about_the_centre(tables):
    for bit, code in ((1, 0), (6, 127), (2, 64)):
        skews = [0] * 8
        skews[bit] = training.skew_for_centre(tables, bit, code, 20, 26)
        assert abs(skews[bit]) <= UI_FS / 2
        codes = [0] * 8
        codes[bit] = code
        error = training.sampling_phases(tables, skews, codes, 20, 26)[bit]
        assert error[0] == pytest.approx(-error[1], abs=1)
        assert training.residuals(tables, skews, codes, 20, 26)[bit] == pytest.approx(3000 / UI_FS, abs=1e-4)


def test_residual_is_the_worse_sampler_in_both_orders(tables):
    skews = [0] * 8
    skews[4] = training.skew_for_centre(tables, 4, 30, 20, 31)
    codes = [30] * 8
    centred = training.residuals(tables, skews, codes, 20, 31)[4]
    assert centred == pytest.approx(500 / UI_FS, abs=1e-4)

    # Moving either sampler's eye by 10 ps makes that sampler the worse one
    error = training.sampling_phases(tables, skews, codes, 20, 31)[4]
    for edge in (0, 1):
        moved = training.Tables(tables.data_delay, tables.strobe_rise, tables.strobe_fall, tables.eye.copy())
        moved.eye[4, edge, 0] += 10_000
        worst = training.residuals(moved, skews, codes, 20, 31)[4]
        assert worst == pytest.approx(abs(error[edge] - 10_000) / UI_FS, abs=1e-4)
        assert worst > 0.12


def test_residual_folds_about_half_a_ui(tables):
    skews = [0] * 8
    skews[0] = training.skew_for_centre(tables, 0, 50, 30, 31) + 39_000
    worst = training.residuals(tables, skews, [50] * 8, 30, 31)[0]
    assert 0.49 < worst <= 0.5


def test_random_skews_are_fixed_and_within_half_a_ui():
    first = training.random_skews(3)
    assert first == training.random_skews(3)
    assert first != training.random_skews(4)
    spread = np.array([training.random_skews(seed) for seed in range(50)])
    assert np.all(np.abs(spread) <= UI_FS / 2)
    assert spread.max() > 0.4 * UI_FS and spread.min() < -0.4 * UI_FS


def test_skews_must_be_eight_whole_femtoseconds():
    with pytest.raises(ValueError):
        training.residuals(training.synthetic_tables(), [0] * 7, [0] * 8, 0, 0)
    with pytest.raises(ValueError):
        training.residuals(training.synthetic_tables(), [0.5] + [0] * 7, [0] * 8, 0, 0)


def test_result_without_end_fails():
    with pytest.raises(training.BenchError, match="end"):
        training.parse_result("state 7\ncause 0\n")


def test_result_collects_misses_and_table_errors():
    values = training.parse_result("miss one\nmiss two\ntable_error eye 32\nend 0\n")
    assert values["miss"] == ["one", "two"]
    assert values["table_error"] == ["eye 32"]


def test_garbled_trace_fails():
    with pytest.raises(training.BenchError, match="trace"):
        training.parse_trace("1 4 20 7")


def test_trace_fields():
    step = training.parse_trace("5 5 20 7 " + "0" * 13 + "3 88888888 20 01 " + "0" * 23 + "7")
    assert step["state"] == "deskew"
    assert step["codes"][0] == 3 and step["codes"][1] == 0
    assert step["slips"] == [8] * 8
    assert step["even_error"][5] == 1 and step["odd_error"][0] == 1
    assert step["errors"][0] == 7
