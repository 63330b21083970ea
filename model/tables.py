"""Delay and eye tables for the logic bench"""

import re
from pathlib import Path

import numpy as np

from model.figures import DESKEW_CODES, STROBE_CODES, TRIM_CODES, UI, UI_FS, FigureError
from model.timing import sampling_phases

BITS = 8
EDGES = 2
FILES = {
    "data_delay": ("data_delay.hex", (BITS, DESKEW_CODES)),
    "strobe_rise": ("strobe_rise.hex", (STROBE_CODES, TRIM_CODES)),
    "strobe_fall": ("strobe_fall.hex", (STROBE_CODES, TRIM_CODES)),
    "eye": ("eye.hex", (BITS, EDGES, 2)),
}
LARGEST = 2**32 - 1
ENTRY = re.compile(r"^[0-9a-fA-F]{8}$")


class TableError(ValueError):
    pass


def femtoseconds(seconds):
    """Seconds rounded to whole femtoseconds."""
    return np.rint(np.asarray(seconds, dtype=float) * 1e15).astype(np.int64)


def check(tables):
    """Shapes, the 32-bit range, and eye starts inside a UI; returns int64 arrays."""
    checked = {}
    for name, (_, shape) in FILES.items():
        if name not in tables:
            raise TableError(f"no {name} table")
        values = np.asarray(tables[name])
        if values.shape != shape:
            raise TableError(f"{name} must have shape {shape}, got {values.shape}")
        if not np.issubdtype(values.dtype, np.integer):
            raise TableError(f"{name} must hold integers (femtoseconds)")
        if values.min() < 0 or values.max() > LARGEST:
            raise TableError(f"{name} holds a value outside 0 to {LARGEST}")
        checked[name] = values.astype(np.int64)
    start, width = checked["eye"][..., 0], checked["eye"][..., 1]
    if start.max() >= UI_FS or width.max() > UI_FS:
        raise TableError(f"eye starts must lie in [0, {UI_FS}) fs and widths be at most {UI_FS} fs")
    return checked


def write(folder, tables, comment):
    """Write the four tables, one 8-digit hex entry a line, under one // comment line."""
    tables = check(tables)
    if not comment or "\n" in comment:
        raise TableError("give a one-line comment naming the generator")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (file, _) in FILES.items():
        lines = [f"// {comment}"] + [f"{value:08x}" for value in tables[name].reshape(-1)]
        (folder / file).write_text("\n".join(lines) + "\n")
    return folder


def read(folder):
    """Read the four tables; a missing file, a short one or an entry that is not 8 hex digits fails."""
    folder = Path(folder)
    tables = {}
    for name, (file, shape) in FILES.items():
        path = folder / file
        if not path.is_file():
            raise TableError(f"{path} is missing")
        entries = []
        comments_done = False
        for number, line in enumerate(path.read_text().splitlines(), 1):
            text = line.strip()
            if text.startswith("//") and not comments_done:
                continue
            comments_done = True
            if not ENTRY.match(text):
                raise TableError(f"{path}:{number}: {text!r} is not 8 hex digits")
            entries.append(int(text, 16))
        if len(entries) != int(np.prod(shape)):
            raise TableError(f"{path} holds {len(entries)} entries, expected {int(np.prod(shape))}")
        tables[name] = np.array(entries, dtype=np.int64).reshape(shape)
    return check(tables)


def from_model(figures, timing):
    """The model's tables at a corner: the same data path for every bit, strobe at its limits."""
    return check({
        "data_delay": femtoseconds(np.broadcast_to(figures.data_delay, (BITS, DESKEW_CODES))),
        "strobe_rise": femtoseconds(timing.strobe.rise),
        "strobe_fall": femtoseconds(timing.strobe.fall),
        "eye": femtoseconds(timing.windows),
    })


def case(data_delay, strobe_rise, strobe_fall, eye_start, eye_width):
    """Tables of an edge case from given figures in seconds, each broadcast to its table's shape.

    data_delay may be one value, a row of 128 codes or one row a bit; the strobe figures one
    value or a 64 x 64 table; eye_start and eye_width one value, one a bit, or [bit, edge].
    A width of 0 is an eye that never opens.
    """
    def spread(name, value, shape):
        value = np.asarray(value, dtype=float)
        try:
            return np.broadcast_to(value, shape)
        except ValueError:
            raise TableError(f"{name} of shape {value.shape} does not fit {shape}") from None

    eye_start = np.asarray(eye_start, dtype=float)
    eye_width = np.asarray(eye_width, dtype=float)
    if eye_start.ndim == 1:
        eye_start = eye_start[:, None]
    if eye_width.ndim == 1:
        eye_width = eye_width[:, None]
    eye = np.stack([spread("eye_start", eye_start, (BITS, EDGES)) % UI,
                    spread("eye_width", eye_width, (BITS, EDGES))], axis=-1)
    if np.any(eye[..., 1] < 0) or np.any(eye[..., 1] > UI):
        raise TableError("eye widths must lie between 0 and one UI")
    return check({
        "data_delay": femtoseconds(spread("data_delay", data_delay, (BITS, DESKEW_CODES))),
        "strobe_rise": femtoseconds(spread("strobe_rise", strobe_rise, (STROBE_CODES, TRIM_CODES))),
        "strobe_fall": femtoseconds(spread("strobe_fall", strobe_fall, (STROBE_CODES, TRIM_CODES))),
        "eye": femtoseconds(eye),
    })


def write_case(folder, comment, **figures):
    """Write the tables of an edge case; takes the arguments of case()."""
    return write(folder, case(**figures), comment)


def skew_for_centre(tables, bit, code, strobe_code, trim, edge=0):
    """The skew (fs, in [-UI/2, UI/2)) that puts a bit's eye centre on its sampler at a deskew code."""
    tables = check(tables)
    strobe = tables["strobe_rise" if edge == 0 else "strobe_fall"][strobe_code, trim]
    start, width = tables["eye"][bit, edge]
    centre = start + width / 2
    skew = strobe - tables["data_delay"][bit, code] - centre
    return int((skew + UI_FS // 2) % UI_FS - UI_FS // 2)


def residual_ui(tables, codes, strobe_code, trim, skews_fs):
    """Each bit's worst distance over its two samplers from its eye centre, in UI, from the tables alone."""
    tables = check(tables)
    phases = sampling_phases(tables["data_delay"], tables["strobe_rise"], tables["strobe_fall"],
                             codes, strobe_code, trim, np.asarray(skews_fs, dtype=float), ui=UI_FS)
    start, width = tables["eye"][..., 0], tables["eye"][..., 1]
    offset = phases - (start + width / 2)
    folded = (offset + UI_FS / 2) % UI_FS - UI_FS / 2
    return np.abs(folded).max(axis=1) / UI_FS
