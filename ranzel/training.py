"""Training harness: the RTL in Icarus around the link model's tables"""

import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "benches" / "logic_tb.sv"

UI_FS = 78125
BITS = 8
DESKEW_CODES = 128
STROBE_CODES = 64
TRIMS = 64
TRIM_NOMINAL = TRIMS // 2
TABLES = {"data_delay": BITS * DESKEW_CODES, "strobe_rise": STROBE_CODES * TRIMS, "strobe_fall": STROBE_CODES * TRIMS,
          "eye": BITS * 4}
LIMIT = 0xFFFFFFFF

STATES = {0: "idle", 1: "bias", 2: "alive", 3: "open", 4: "centre", 5: "deskew", 6: "align", 7: "run",
          8: "error"}
CAUSES = {0: "none", 1: "strobe absent", 2: "word clock stopped", 3: "no strobe eye", 4: "no deskew eye",
          5: "lanes not aligned", 6: "centre not error-free"}


class TableError(ValueError):
    pass


class BenchError(RuntimeError):
    pass


@dataclass
class Tables:
    """Delays and eye windows in femtoseconds."""
    data_delay: np.ndarray   # [bit, deskew code]
    strobe_rise: np.ndarray  # [strobe code, trim]
    strobe_fall: np.ndarray  # [strobe code, trim]
    eye: np.ndarray          # [bit, edge, (start, width)], edge 0 the rising-edge sampler


@dataclass
class TrainingResult:
    complete: bool
    state: str
    cause: str
    lane: int
    strobe_code: int
    trim: int
    codes: list
    slips: list
    checks: dict
    trace: list = field(default_factory=list)
    values: dict = field(default_factory=dict)

    @property
    def trained(self):
        return self.complete and self.state == "run"


# Table files

def read_table_file(path, count):
    """Entries of one table file: 8 hex digits a line, // comments only at the top."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing table")
    values = []
    header = True
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if header and text.startswith("//"):
            continue
        header = False
        if len(text) != 8 or any(char not in "0123456789abcdefABCDEF" for char in text):
            raise TableError(f"{path}:{number}: unknown value {text!r}")
        values.append(int(text, 16))
    if len(values) != count:
        raise TableError(f"{path}: {len(values)} entries, expected {count}")
    return np.array(values, dtype=np.int64)


def read_tables(folder):
    """The four tables of one corner, checked for size and range."""
    folder = Path(folder)
    entries = {name: read_table_file(folder / f"{name}.hex", count) for name, count in TABLES.items()}
    eye = entries["eye"].reshape(BITS, 2, 2)
    if np.any(eye[:, :, 0] >= UI_FS):
        raise TableError(f"{folder}: an eye starts at or after one UI")
    if np.any(eye[:, :, 1] > UI_FS):
        raise TableError(f"{folder}: an eye is wider than one UI")
    return Tables(entries["data_delay"].reshape(BITS, DESKEW_CODES),
                  entries["strobe_rise"].reshape(STROBE_CODES, TRIMS),
                  entries["strobe_fall"].reshape(STROBE_CODES, TRIMS), eye)


def write_tables(folder, tables, comment=None):
    """Write the four files; comment lines go at the top of each."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    arrays = {"data_delay": tables.data_delay, "strobe_rise": tables.strobe_rise,
              "strobe_fall": tables.strobe_fall, "eye": tables.eye}
    for name, array in arrays.items():
        flat = np.rint(np.asarray(array, dtype=float)).astype(np.int64).ravel()
        if flat.size != TABLES[name]:
            raise TableError(f"{name}: {flat.size} entries, expected {TABLES[name]}")
        if np.any(flat < 0) or np.any(flat > LIMIT):
            raise TableError(f"{name}: a value is outside 32 bits")
        lines = [f"// {text}" for text in (comment or "").splitlines() if text]
        lines += [f"{int(value):08x}" for value in flat]
        (folder / f"{name}.hex").write_text("\n".join(lines) + "\n")
    return folder


def synthetic_tables(data_base=250e-12, data_step=2.2e-12, strobe_base=600e-12, strobe_step=2.5e-12,
                     trim_step=0.5e-12, eye_start=15e-12, eye_width=47e-12, rise_fall_offset=0.0,
                     closed_bits=(), bit_offsets=None):
    """Linear delays against code and one eye window for every bit and edge (times in seconds).

    rise_fall_offset delays the falling-edge sampler's eye against the rising one's, which the
    trim must take out. The trim moves the rising edge later and the falling edge earlier.
    """
    femto = 1e15
    codes = np.arange(DESKEW_CODES)
    offsets = np.zeros(BITS) if bit_offsets is None else np.asarray(bit_offsets, dtype=float)
    data = (data_base + offsets[:, None] + data_step * codes[None, :]) * femto
    strobe = strobe_base + strobe_step * np.arange(STROBE_CODES)[:, None]
    trim = trim_step * (np.arange(TRIMS)[None, :] - TRIM_NOMINAL)
    rise = (strobe + trim) * femto
    fall = (strobe - trim) * femto
    eye = np.zeros((BITS, 2, 2))
    eye[:, 0, 0] = (eye_start * femto) % UI_FS
    eye[:, 1, 0] = ((eye_start + rise_fall_offset) * femto) % UI_FS
    eye[:, :, 1] = eye_width * femto
    for bit in closed_bits:
        eye[bit, :, 1] = 0
    return Tables(data, rise, fall, eye)


def as_tables(tables):
    """Tables from a folder, a Tables object or a mapping of the four arrays."""
    if isinstance(tables, Tables):
        return tables
    if isinstance(tables, (str, Path)):
        return read_tables(tables)
    try:
        arrays = {name: np.asarray(tables[name], dtype=np.int64) for name in TABLES}
    except (KeyError, TypeError) as error:
        raise TableError(f"tables must be a folder, a Tables object or a mapping of {list(TABLES)}: {error}") from None
    return Tables(arrays["data_delay"].reshape(BITS, DESKEW_CODES),
                  arrays["strobe_rise"].reshape(STROBE_CODES, TRIMS),
                  arrays["strobe_fall"].reshape(STROBE_CODES, TRIMS), arrays["eye"].reshape(BITS, 2, 2))


# Phases

def sampling_phases(tables, skews, codes, strobe_code, trim):
    """Each bit's phase error against its eye centre for both samplers, in fs: [bit, edge]."""
    tables = as_tables(tables)
    skews = _skews(skews)
    errors = np.zeros((BITS, 2))
    fire = (tables.strobe_rise[strobe_code, trim], UI_FS + tables.strobe_fall[strobe_code, trim])
    for bit in range(BITS):
        for edge in range(2):
            phase = (fire[edge] - skews[bit] - tables.data_delay[bit, codes[bit]]) % UI_FS
            centre = tables.eye[bit, edge, 0] + tables.eye[bit, edge, 1] / 2
            errors[bit, edge] = (phase - centre + UI_FS / 2) % UI_FS - UI_FS / 2
    return errors


def residuals(tables, skews, codes, strobe_code, trim):
    """Each bit's worse sampler distance from its eye centre, in UI."""
    return np.max(np.abs(sampling_phases(tables, skews, codes, strobe_code, trim)), axis=1) / UI_FS


def skew_for_centre(tables, bit, code, strobe_code, trim):
    """The skew (fs, within half a UI) that puts the middle of a bit's two eye centres at a deskew code."""
    tables = as_tables(tables)
    codes = [0] * BITS
    codes[bit] = code
    error = sampling_phases(tables, [0] * BITS, codes, strobe_code, trim)[bit]
    middle = error[0] + ((error[1] - error[0] + UI_FS / 2) % UI_FS - UI_FS / 2) / 2
    return int(round((middle + UI_FS / 2) % UI_FS - UI_FS / 2))


def random_skews(seed, spread=0.5):
    """Skews of up to +-spread UI per bit from a fixed seed, in fs."""
    generator = np.random.default_rng(seed)
    return [int(value) for value in np.rint(generator.uniform(-spread, spread, BITS) * UI_FS)]


# Icarus runs

def progress(message):
    print(message, file=sys.stderr, flush=True)


def rtl_files():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise BenchError(f"no RTL in {RTL}")
    return files


def compile_bench(folder, testbench=TESTBENCH):
    """Compile the RTL and a testbench into folder; return the image."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{Path(testbench).stem}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), str(testbench), *map(str, rtl_files())]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not on PATH") from None
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def run_bench(image, folder, tables_folder, scenario="train", skews=None, seed=1, options=None, name="run"):
    """Run one scenario; return the result file as a dict and the trace lines."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / f"{name}.result"
    trace = folder / f"{name}.trace"
    result.unlink(missing_ok=True)
    trace.unlink(missing_ok=True)
    arguments = [f"+result={result}", f"+trace={trace}", f"+tables={Path(tables_folder).resolve()}",
                 f"+scenario={scenario}", f"+seed={int(seed)}"]
    for bit, skew in enumerate(_skews(skews)):
        arguments.append(f"+skew{bit}={skew}")
    for key, value in (options or {}).items():
        arguments.append(f"+{key}={int(value)}")
    try:
        done = subprocess.run(["vvp", "-n", str(Path(image).resolve()), *arguments], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("vvp is not on PATH") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    if not result.is_file():
        raise BenchError(f"{result}: no result file")
    values = parse_result(result.read_text())
    for bit, skew in enumerate(_skews(skews)):
        if values.get(f"skew{bit}") != str(skew):
            raise BenchError(f"the bench read skew{bit} as {values.get(f'skew{bit}')}, not {skew}")
    lines = trace.read_text().splitlines() if trace.is_file() else []
    return values, [parse_trace(line) for line in lines]


def parse_result(text):
    """Result lines are 'key value'; misses and table errors collect in lists."""
    values = {"miss": [], "table_error": []}
    for line in text.splitlines():
        if not line.strip():
            continue
        key, _, value = line.partition(" ")
        if key in ("miss", "table_error"):
            values[key].append(value)
        else:
            values[key] = value
    if "end" not in values:
        raise BenchError("result file has no end line")
    return values


def parse_trace(line):
    fields = line.split()
    if len(fields) != 9:
        raise BenchError(f"trace line not understood: {line!r}")
    codes = int(fields[4], 16)
    slips = int(fields[5], 16)
    errors = int(fields[8], 16)
    return {"step": int(fields[0]), "state": STATES.get(int(fields[1]), fields[1]),
            "strobe_code": int(fields[2]), "trim": int(fields[3]),
            "codes": [(codes >> (7 * bit)) & 0x7F for bit in range(BITS)],
            "slips": [(slips >> (4 * bit)) & 0xF for bit in range(BITS)],
            "even_error": [(int(fields[6], 16) >> bit) & 1 for bit in range(BITS)],
            "odd_error": [(int(fields[7], 16) >> bit) & 1 for bit in range(BITS)],
            "errors": [(errors >> (12 * bit)) & 0xFFF for bit in range(BITS)]}


def link_result(values, trace, prefix=""):
    """Collect the link's state, codes and the bench's checks."""
    try:
        complete = values["end"] == "1"
        state = int(values[f"{prefix}state"])
        return TrainingResult(
            complete=complete, state=STATES.get(state, str(state)),
            cause=CAUSES.get(int(values[f"{prefix}cause"]), values[f"{prefix}cause"]),
            lane=int(values[f"{prefix}lane"]), strobe_code=int(values[f"{prefix}strobe_code"]),
            trim=int(values[f"{prefix}trim"]),
            codes=[int(values[f"{prefix}code{bit}"]) for bit in range(BITS)],
            slips=[int(values[f"{prefix}slip{bit}"]) for bit in range(BITS)],
            checks={key: int(values[key]) for key in
                    ("gate_violations", "stale_handshakes", "handshakes", "strobe_steps", "steps", "cycles",
                     "misses", "lanes_apart", "word_errors", "words") if key in values},
            trace=trace, values=values)
    except KeyError as missing:
        raise BenchError(f"result has no {missing} line") from None


def prepare_tables(tables, folder):
    """A folder of checked tables: the given folder read back, or the tables written into folder."""
    if isinstance(tables, (str, Path)):
        return Path(tables), read_tables(tables)
    tables = as_tables(tables)
    write_tables(Path(folder) / "tables", tables)
    return Path(folder) / "tables", tables


def train(tables, skews, seed, folder, image=None, reference=None):
    """Bring the link up on the tables with the given skews (fs, one per bit) and return what it found."""
    folder = Path(folder)
    tables_folder, _ = prepare_tables(tables, folder)
    if image is None:
        image = compile_bench(folder)
    options = {} if reference is None else {"reference": reference}
    values, trace = run_bench(image, folder, tables_folder, "train", skews, seed, options, name="train")
    if values["table_error"]:
        raise TableError("; ".join(values["table_error"]))
    return link_result(values, trace)


def _skews(skews):
    if skews is None:
        return [0] * BITS
    values = list(skews)
    if len(values) != BITS:
        raise ValueError(f"need {BITS} skews, got {len(values)}")
    result = []
    for value in values:
        if isinstance(value, (bool, np.bool_)) or int(value) != value:
            raise ValueError(f"skews are whole femtoseconds, got {value!r}")
        result.append(int(value))
    return result
