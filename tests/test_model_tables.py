"""Model table tests"""

import numpy as np
import pytest

from model import tables
from model.figures import UI, UI_FS
from model.tables import TableError

PS = 1e-12


def linear_case(**changes):
    values = dict(data_delay=200 * PS + np.arange(128) * 3 * PS, strobe_rise=650 * PS, strobe_fall=651 * PS,
                  eye_start=10 * PS, eye_width=50 * PS)
    values.update(changes)
    return tables.case(**values)


def test_tables_round_trip_in_femtoseconds(tmp_path):
    written = linear_case()
    tables.write(tmp_path, written, "made by a test")
    found = tables.read(tmp_path)
    for name in tables.FILES:
        assert np.array_equal(found[name], written[name])
    assert found["data_delay"][5, 1] == 203000
    assert found["strobe_fall"][63, 63] == 651000
    assert found["eye"][7, 1].tolist() == [10000, 50000]


def test_file_layout_is_one_hex_entry_a_line_under_one_comment(tmp_path):
    tables.write(tmp_path, linear_case(), "made by a test")
    lines = (tmp_path / "data_delay.hex").read_text().splitlines()
    assert lines[0] == "// made by a test"
    assert len(lines) == 1 + 1024
    assert lines[1] == f"{200000:08x}" and lines[1 + 129] == f"{203000:08x}"
    eye = (tmp_path / "eye.hex").read_text().splitlines()[1:]
    assert len(eye) == 32 and eye[2] == f"{10000:08x}" and eye[3] == f"{50000:08x}"


def test_strobe_index_is_code_times_64_plus_trim(tmp_path):
    rise = 600 * PS + np.arange(64)[:, None] * 2 * PS + np.arange(64)[None, :] * 0.5 * PS
    tables.write(tmp_path, linear_case(strobe_rise=rise), "made by a test")
    lines = (tmp_path / "strobe_rise.hex").read_text().splitlines()[1:]
    assert len(lines) == 64 * 64
    assert int(lines[3 * 64 + 5], 16) == 600000 + 3 * 2000 + 5 * 500
    assert int(lines[3 * 64 + 45], 16) == 600000 + 3 * 2000 + 45 * 500


@pytest.mark.parametrize("damage", ["missing", "short", "unknown", "comment inside", "long digits"])
def test_damaged_tables_fail_to_read(tmp_path, damage):
    tables.write(tmp_path, linear_case(), "made by a test")
    path = tmp_path / "strobe_fall.hex"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "short":
        path.write_text("\n".join(lines[:-1]) + "\n")
    elif damage == "unknown":
        lines[40] = "xxxxxxxx"
        path.write_text("\n".join(lines) + "\n")
    elif damage == "comment inside":
        lines.insert(20, "// late")
        path.write_text("\n".join(lines) + "\n")
    else:
        lines[40] = "0000000a0"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError):
        tables.read(tmp_path)


def test_bad_figures_fail_to_write(tmp_path):
    with pytest.raises(TableError):
        linear_case(eye_width=90 * PS)
    with pytest.raises(TableError):
        linear_case(data_delay=np.zeros(100))
    with pytest.raises(TableError):
        linear_case(strobe_rise=-1 * PS)
    with pytest.raises(TableError):
        tables.write(tmp_path, linear_case(), "two\nlines")


def test_eye_that_never_opens_and_per_bit_eyes():
    closed = linear_case(eye_width=0.0)
    assert np.all(closed["eye"][..., 1] == 0)
    starts = np.arange(8) * 5 * PS
    per_bit = linear_case(eye_start=starts)
    assert per_bit["eye"][6, 1, 0] == 30000
    per_edge = linear_case(eye_start=np.array([[0.0, 20 * PS]] * 8))
    assert per_edge["eye"][2, :, 0].tolist() == [0, 20000]


def test_eye_start_folds_into_the_ui():
    found = linear_case(eye_start=-5 * PS)
    assert found["eye"][0, 0, 0] == UI_FS - 5000


@pytest.mark.parametrize("code", [0, 127])
def test_skew_for_centre_puts_the_centre_on_the_code(code):
    made = linear_case(strobe_fall=650 * PS)
    skew = tables.skew_for_centre(made, 3, code, 10, 4)
    codes = np.full(8, 64)
    codes[3] = code
    skews = np.zeros(8)
    skews[3] = skew
    assert tables.residual_ui(made, codes, 10, 4, skews)[3] == pytest.approx(0.0, abs=1e-5)
    assert -UI_FS // 2 <= skew < UI_FS // 2


@pytest.mark.parametrize("worse", [0, 1])
def test_residual_takes_the_worse_sampler(worse):
    fall = 651 * PS + (7 * PS if worse else -7 * PS)
    made = linear_case(strobe_fall=fall)
    codes = np.full(8, 64)
    skews = np.array([tables.skew_for_centre(made, bit, 64, 0, 0, edge=0) for bit in range(8)])
    # the rise sampler is centred, the fall sampler lands 1 ps or 8 ps late or 6 ps early
    found = tables.residual_ui(made, codes, 0, 0, skews)
    assert found == pytest.approx(np.full(8, (8000 if worse else 6000) / UI_FS), abs=1e-6)


def test_edge_case_writer_names_its_generator(tmp_path):
    tables.write_case(tmp_path, "edge case: an eye that never opens", data_delay=300 * PS, strobe_rise=600 * PS,
                      strobe_fall=600 * PS, eye_start=0.0, eye_width=0.0)
    assert (tmp_path / "eye.hex").read_text().startswith("// edge case: an eye that never opens\n")
    assert tables.read(tmp_path)["eye"].sum() == 0
    assert UI == pytest.approx(UI_FS * 1e-15, abs=1e-20)
