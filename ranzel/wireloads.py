"""Wire-load margin report"""

import argparse
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "ranzel.toml"
DOCUMENT = ROOT / "doc" / "wire_loads.rst"
PLOT = ROOT / "doc" / "img" / "wire_loads.png"

TABLE_FACTORS = (Decimal("1"), Decimal("2"))
PLOT_FACTORS = (Decimal("1"), Decimal("1.5"), Decimal("2"))
PLOT_CORNERS = ("tt", "ss_hot")
PLOT_PANELS = (("eye_height_slow", "Eye height"), ("energy_long", "Energy"), ("deskew_step", "Deskew step"))

RUNS_NAME = re.compile(r"wireload_(?P<factor>\d+(?:\.\d+)?)(?P<part>_\w+)?\.txt")
FIGURE_LINE = re.compile(r"(?P<bench>\w+) (?P<corner>\w+)(?: \((?P<folder>[^()]*)\))?:\s*(?P<body>.*)")
FIGURE_START = re.compile(r"[a-z]\w*=")
FIGURE = re.compile(r"(?P<name>[a-z]\w*)=(?P<value>\S+?)(?: and (?P<more>\d+) more)?")
NUMBER = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"(?P<first>{NUMBER})(?:\.\.(?P<last>{NUMBER}))?")
RUN_FOLDER = re.compile(r"runs in (\S+?)/spec\b")
UNMEASURED = re.compile(r"row (?P<row>\w+)[^,]*, not measured\b:?\s*(?P<reason>.*)")
WIDTH = 105

# Figure words for the sentences
PHRASES = {
    "lane_long.errors": "the error count",
    "lane_long.bits": "the count of bits compared",
    "lane_short.errors": "the error count",
    "lane_short.bits": "the count of bits compared",
    "lane_long.eye_height_mv": "the eye height",
    "lane_long.eye_width_ui": "the eye width",
    "lane_long.latency_ns": "the latency",
    "lane_long.energy_pj_per_bit": "the energy per bit",
    "lane_long.agreement_pct": "the model's eye-height difference",
    "driver.edge_fast_ps": "the fast edge",
    "driver.edge_slow_ps": "the slow edge",
    "driver.swing_mvppd": "the swing",
    "driver.cm_v": "the common mode",
    "driver_cm.cm_phase_margin_deg": "the phase margin",
    "driver_cm.cm_overshoot_pct": "the overshoot",
    "deskew.step_max_ps": "the largest step",
    "deskew.step_min_ps": "the smallest step",
    "deskew.range_ps": "the range",
    "deskew.dly_edge_ps": "the slowest edge of dly",
    "deskew.sdly_edge_ps": "the slowest edge of sdly",
    "deskew.boundary_glitches": "the count of bad pulses",
    "capture.errors": "the error count",
    "capture.bits": "the count of bits compared",
    "clocking.divider_errors": "the divider error count",
    "clocking.runt_pulses": "the runt pulse count",
    "clocking.alive_ok": "the alive flag",
    "mismatch.data_pwd_ps": "the pulse-width distortion",
    "mismatch.strobe_dce_ps": "the duty-cycle error",
    "offset.offset_mv": "the worst offset",
    "model.residual_skew_ui": "the residual skew",
    "model.timing_margin_ui": "the timing margin",
    "model_short.residual_skew_ui": "the residual skew",
}


class WireLoadError(ValueError):
    pass


def progress(message):
    print(f"wireloads: {message}", file=sys.stderr, flush=True)


def number(value):
    return format(value, "f")


def move_text(value):
    return "0" if value == 0 else format(value, "+f")


def listing(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# Configuration

@dataclass
class Row:
    name: str
    figure: str
    minimum: Decimal | None
    maximum: Decimal | None
    unit: str
    corners: list
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def measure(self):
        return self.figure.split(".", 1)[1]

    def margin(self, value):
        """Distance of a value inside its limit, negative outside it."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)} {self.unit}"
        if self.minimum is not None:
            return f"at least {number(self.minimum)} {self.unit}"
        return f"at most {number(self.maximum)} {self.unit}"

    def limit_phrase(self):
        if self.minimum is not None and self.maximum is not None:
            return f"the nearer of its {number(self.minimum)} and {number(self.maximum)} {self.unit} limits"
        bound = self.minimum if self.minimum is not None else self.maximum
        return f"the {number(bound)} {self.unit} limit"


@dataclass
class Config:
    corners: list
    benches: dict
    rows: list

    def row(self, name):
        return next((row for row in self.rows if row.name == name), None)

    def left_out(self, row):
        """Why a row has no place in the report, or an empty string when it has."""
        bench = self.benches.get(row.bench)
        if bench is None:
            return f"the configuration has no bench named {row.bench}"
        if "no_corners" in bench:
            return f"its bench {row.bench} runs no circuit, being {bench['no_corners']}"
        return ""


def load_tables(path, root):
    """A configuration file and the files it includes, included ones first."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise WireLoadError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise WireLoadError(f"{path} is not readable TOML: {error}") from None
    include = table.get("include", [])
    tables = []
    for name in [include] if isinstance(include, str) else include:
        tables += load_tables(Path(root) / name, root)
    return tables + [table]


def limit(entry, key):
    value = entry.get(key)
    return None if value is None else Decimal(str(value))


def read_config(path=CONFIG, root=ROOT):
    """Corners, benches and rows of the sign-off configuration."""
    tables = load_tables(path, root)
    corners = [corner["name"] for table in tables for corner in table.get("corner", [])]
    benches = {bench["name"]: bench for table in tables for bench in table.get("bench", [])}
    rows = []
    for entry in (spec for table in tables for spec in table.get("spec", [])):
        if "." not in entry.get("figure", "") or ("min" not in entry and "max" not in entry):
            raise WireLoadError(f"row {entry.get('name')} has no BENCH.NAME figure or no limit")
        rows.append(Row(name=entry["name"], figure=entry["figure"], minimum=limit(entry, "min"),
                        maximum=limit(entry, "max"), unit=entry.get("unit", ""),
                        corners=list(entry.get("corners", corners)), stretch=bool(entry.get("stretch"))))
    if not corners or not rows:
        raise WireLoadError(f"{path} names no corner or no row")
    return Config(corners, benches, rows)


# Runs files

@dataclass
class Run:
    source: str
    factor: Decimal
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    left_off: int = 0
    failure: str = ""
    unparsed: str = ""


@dataclass
class RunsFile:
    name: str
    factor: Decimal | None = None
    folders: list = field(default_factory=list)
    runs: list = field(default_factory=list)
    other: list = field(default_factory=list)
    unmeasured: list = field(default_factory=list)
    problem: str = ""


def parse_body(body):
    """Figures of one printed line as {name: [values]}, and how many the line left off.

    A range a..b gives both ends, and a figure printed twice gives every value. A body that opens
    with no figure is a failed run's message, returned as None.
    """
    if not FIGURE_START.match(body):
        return None
    figures, left_off = {}, 0
    items = body.split(", ")
    for position, item in enumerate(items):
        found = FIGURE.fullmatch(item.strip())
        value = found and VALUE.fullmatch(found["value"])
        if not value or (found["more"] and position != len(items) - 1):
            raise WireLoadError(f"unparsed figure '{item.strip()}'")
        ends = [value["first"]] + ([value["last"]] if value["last"] else [])
        figures.setdefault(found["name"], []).extend(Decimal(end) for end in ends)
        left_off = int(found["more"] or 0)
    return figures, left_off


def read_runs(path, benches):
    """Every bench run printed in one runs file, with its factor taken from the file's name."""
    runs_file = RunsFile(shown(path))
    named = RUNS_NAME.fullmatch(Path(path).name)
    if not named:
        runs_file.problem = "its name gives no wire-load factor (wireload_FACTOR.txt or wireload_FACTOR_PART.txt)"
        return runs_file
    runs_file.factor = Decimal(named["factor"])
    runs_file.folders = [f"build/signoff/wireload-{named['factor']}{named['part'] or ''}"]
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        runs_file.problem = "the file is missing"
        return runs_file
    except OSError as error:
        runs_file.problem = f"the file could not be read: {error}"
        return runs_file

    printed_folders = []
    for line in (line.rstrip() for line in text.splitlines()):
        unmeasured = UNMEASURED.fullmatch(line)
        if unmeasured:
            runs_file.unmeasured.append(f"row {unmeasured['row']} not measured: {unmeasured['reason']}")
            continue
        if not line.strip() or line.startswith(("#", "row ", "$ ")):
            continue
        if line.startswith("Not a sign-off"):
            printed_folders += RUN_FOLDER.findall(line)
            continue
        match = FIGURE_LINE.fullmatch(line)
        if not match or match["bench"] not in benches:
            runs_file.other.append(line)
            continue

        # Read one bench's line at one corner
        run = Run(runs_file.name, runs_file.factor, match["bench"], match["corner"])
        if match["folder"]:
            printed_folders.append(match["folder"])
        try:
            parsed = parse_body(match["body"])
        except WireLoadError as error:
            run.unparsed = str(error)
        else:
            if parsed is None:
                run.failure = match["body"] or "the line holds nothing after the corner"
            else:
                run.figures, run.left_off = parsed
        runs_file.runs.append(run)

    if printed_folders:
        runs_file.folders = list(dict.fromkeys(printed_folders))
    return runs_file


@dataclass
class Runs:
    files: list
    by_key: dict

    def factors(self):
        return {runs_file.factor for runs_file in self.files if not runs_file.problem}


def collect(paths, benches):
    """Runs files read in order, each file once, and every run keyed by factor, bench and corner."""
    files, seen = [], set()
    for path in paths:
        key = Path(path).resolve()
        if key in seen:
            continue
        seen.add(key)
        runs_file = read_runs(path, benches)
        files.append(runs_file)
        if runs_file.problem:
            progress(f"{runs_file.name}: {runs_file.problem}")
        else:
            failed = sum(1 for run in runs_file.runs if run.failure or run.unparsed)
            progress(f"read {runs_file.name}: factor {number(runs_file.factor)}, "
                     f"{len(runs_file.runs)} bench runs, {failed} failed or unparsed")
    by_key = {}
    for run in (run for runs_file in files for run in runs_file.runs):
        by_key.setdefault((run.factor, run.bench, run.corner), []).append(run)
    return Runs(files, by_key)


# Margins

@dataclass
class Cell:
    value: Decimal | None = None
    margin: Decimal | None = None
    source: str = ""
    failure: str = ""
    short: str = ""


def evaluate(row, corner, factor, runs):
    """The row's worst figure at one corner and factor, and its margin, or the reason there is none."""
    def failed(short, reason):
        return Cell(failure=reason, short=short)

    where = f"{row.bench} at {corner}, factor {number(factor)}"
    if factor not in runs.factors():
        return failed("no runs file", f"no runs file at factor {number(factor)} was given or could be read")
    found = runs.by_key.get((factor, row.bench, corner), [])
    if not found:
        return failed("not run", f"no line of {where} in the runs files")
    if len(found) > 1:
        sources = listing(sorted({run.source for run in found}))
        return failed("printed twice", f"{where} is printed {len(found)} times, in {sources}")
    run = found[0]
    if run.failure:
        return failed("run failed", f"the run of {where} failed in {run.source}: {run.failure}")
    if run.unparsed:
        return failed("unparsed line", f"the line of {where} in {run.source} has an {run.unparsed}")
    values = run.figures.get(row.measure)
    if not values:
        cut = f", which left off {run.left_off} more figures" if run.left_off else ""
        return failed("not printed", f"no {row.measure} in the line of {where} in {run.source}{cut}")
    worst = min(values, key=row.margin)
    return Cell(value=worst, margin=row.margin(worst), source=run.source)


@dataclass
class Report:
    config: Config
    runs: Runs
    table: list = field(default_factory=list)
    panels: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def build(paths, config):
    """Every margin of the table and the plot, with the failures among them."""
    runs = collect(paths, config.benches)
    report = Report(config, runs)

    # Files and runs that failed whatever row they serve
    for runs_file in runs.files:
        if runs_file.problem:
            report.failures.append(f"{runs_file.name}: {runs_file.problem}")
        elif not runs_file.runs:
            report.failures.append(f"{runs_file.name}: the file holds no bench run")
        report.failures += [f"{runs_file.name}: {line}" for line in runs_file.unmeasured]
        for run in runs_file.runs:
            if run.failure:
                report.failures.append(f"{runs_file.name}: {run.bench} at {run.corner} failed: {run.failure}")
            if run.unparsed:
                report.failures.append(f"{runs_file.name}: {run.bench} at {run.corner} has an {run.unparsed}")
    for (factor, bench, corner), found in runs.by_key.items():
        if len(found) > 1:
            sources = listing(sorted({run.source for run in found}))
            report.failures.append(f"{bench} at {corner}, factor {number(factor)}, is printed {len(found)} "
                                   f"times, in {sources}")

    # Table rows
    for row in (row for row in config.rows if not config.left_out(row)):
        for corner in (corner for corner in config.corners if corner in row.corners):
            cells = [evaluate(row, corner, factor, runs) for factor in TABLE_FACTORS]
            report.table.append((row, corner, cells))
        for corner in (corner for corner in row.corners if corner not in config.corners):
            report.failures.append(f"{row.name}: corner {corner} is not a corner of the configuration")

    # Plot points
    for name, title in PLOT_PANELS:
        row = config.row(name)
        if row is None:
            report.failures.append(f"plot: no row {name} in the configuration")
            report.panels.append((name, title, None, {}))
            continue
        lines = {corner: [(factor, evaluate(row, corner, factor, runs)) for factor in PLOT_FACTORS]
                 for corner in PLOT_CORNERS}
        report.panels.append((name, title, row, lines))

    for row, corner, cells in report.table:
        for factor, cell in zip(TABLE_FACTORS, cells):
            if cell.failure:
                report.failures.append(f"{row.name} at {corner}, factor {number(factor)}: {cell.failure}")
    for name, _, row, lines in report.panels:
        for corner, points in lines.items():
            in_table = corner in row.corners and corner in config.corners
            for factor, cell in points:
                if cell.failure and not (in_table and factor in TABLE_FACTORS):
                    report.failures.append(f"plot point {name} at {corner}, factor {number(factor)}: "
                                           f"{cell.failure}")
    return report


# Document

def simple_table(header, rows):
    """A reStructuredText simple table, which stays readable as text."""
    widths = [max(len(cells[column]) for cells in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(cells) for cells in rows] + [rule, ""]


def cell_texts(row, cells):
    figures, margins = [], []
    for cell in cells:
        if cell.failure:
            figures.append(f"failed, {cell.short}")
            margins.append("failed")
        else:
            figures.append(number(cell.value))
            margins.append(number(cell.margin))
    good = all(not cell.failure for cell in cells)
    move = move_text(cells[1].margin - cells[0].margin) if good else "failed"
    sources = ", ".join(dict.fromkeys(Path(cell.source).name for cell in cells if cell.source)) or "none"
    return figures, margins, move, sources


def row_sentence(row, entries):
    """One sentence on where a row's margin moves most, from its (corner, cells) entries."""
    moves = [(corner, cells, cells[1].margin - cells[0].margin) for corner, cells in entries
             if not any(cell.failure for cell in cells)]
    failed = [corner for corner, cells in entries if any(cell.failure for cell in cells)]
    if not moves:
        return f"{row.name} has no corner with a figure at both factors (see the failures below)."
    corner, cells, move = min(moves, key=lambda entry: entry[2])
    unit = f" {row.unit}" if row.unit else ""
    how = (f"where {PHRASES.get(row.figure, '``' + row.figure + '``')} goes from {number(cells[0].value)}{unit} "
           f"to {number(cells[1].value)}{unit} and the margin to {row.limit_phrase()} from "
           f"{number(cells[0].margin)}{unit} to {number(cells[1].margin)}{unit}")
    if move < 0:
        sentence = f"{row.name} loses most at {corner}, {how}."
    elif all(entry[2] == 0 for entry in moves):
        least = min(moves, key=lambda entry: entry[1][1].margin)
        sentence = (f"{row.name} keeps its margin at every corner, and its least margin is "
                    f"{number(least[1][1].margin)}{unit} at {least[0]}.")
    else:
        sentence = f"{row.name} loses no margin at any corner and gains least at {corner}, {how}."
    if failed:
        sentence += f" No move is given at {listing(failed)}, where a figure failed (see the failures below)."
    return sentence


def bits_sentence(runs):
    counts = {"bits_simulated": [], "bits": []}
    for run in (run for key, found in runs.by_key.items() if key[1].startswith("lane") for run in found):
        for name, values in counts.items():
            values += run.figures.get(name, [])

    def span(values):
        low, high = min(values), max(values)
        return number(low) if low == high else f"{number(low)} to {number(high)}"

    simulated, compared = counts["bits_simulated"], counts["bits"]
    if simulated and compared:
        return f"Each lane run simulated {span(simulated)} PRBS7 bits and compared {span(compared)} of them."
    if compared:
        return f"Each lane run compared {span(compared)} PRBS7 bits, and the runs do not say how many it simulated."
    return "The runs files give no bit counts for the lanes."


def runs_rows(runs):
    """One line a bench of each runs file, with the corners it ran and those that failed."""
    rows = []
    for runs_file in sorted(runs.files, key=lambda runs_file: (runs_file.factor or 0, runs_file.name)):
        factor = number(runs_file.factor) if runs_file.factor is not None else "none"
        folders = ", ".join(f"``{folder}``" for folder in runs_file.folders) or "none"
        if runs_file.problem or not runs_file.runs:
            rows.append([f"``{runs_file.name}``", factor, folders, "none", "none",
                         runs_file.problem or "no bench run in the file"])
            continue
        benches = {}
        for run in runs_file.runs:
            benches.setdefault(run.bench, []).append(run)
        for bench, bench_runs in benches.items():
            bad = [run.corner for run in bench_runs if run.failure or run.unparsed]
            rows.append([f"``{runs_file.name}``", factor, folders, bench,
                         ", ".join(run.corner for run in bench_runs), ", ".join(bad) or "none"])
    return rows


def other_lines(runs, shown_lines=5):
    lines = []
    for runs_file in (runs_file for runs_file in runs.files if runs_file.other):
        lines += [f"* ``{runs_file.name}`` has {len(runs_file.other)} such lines, and the first are these.", ""]
        lines += [f"  * {plain(line.strip()[:100])}" for line in runs_file.other[:shown_lines]] + [""]
    return lines


def paragraph(text, indent=""):
    return textwrap.wrap(text, WIDTH, initial_indent=indent, subsequent_indent=" " * len(indent),
                         break_on_hyphens=False, break_long_words=False) + ([""] if not indent else [])


def plain(text):
    """Printed text made safe for a reStructuredText paragraph."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(?<=\w)_(?!\w)", r"\\_", text)


def heading(title, underline="-"):
    return [title, underline * len(title), ""]


def corner_label(row, corner):
    if corner in row.corners:
        return corner
    if all(name.startswith("ss") for name in row.corners):
        return f"{corner}, slow-corner limit"
    return f"{corner}, {listing(row.corners)} limit"


def plot_section(report, document, plot):
    lines = heading("Eye, energy and step against the wire load")
    panels = [(name, row, corners) for name, _, row, corners in report.panels if row is not None]
    text = ("The plot shows you the margins of three rows at tt and ss_hot against the wire-load factor, "
            "with a point at one and a half times the first estimate between the two.")
    for name, row, _ in panels:
        outside = [corner for corner in PLOT_CORNERS if corner not in row.corners]
        if outside:
            text += (f" The row {name} holds at {listing(row.corners)} only, so its line at {listing(outside)} "
                     f"is the margin to that row's limit of {row.limit_text()}.")
    lines += paragraph(text)
    image = os.path.relpath(Path(plot).resolve(), Path(document).resolve().parent)
    lines += [f".. image:: {image}",
              "   :alt: Margins of the eye height, energy and deskew step against the wire-load factor", ""]

    table = []
    for name, row, corners in panels:
        for corner, points in corners.items():
            texts = [number(cell.margin) if not cell.failure else f"failed, {cell.short}" for _, cell in points]
            sources = ", ".join(dict.fromkeys(Path(cell.source).name for _, cell in points if cell.source))
            table.append([name, corner, row.limit_text()] + texts + [sources or "none"])
    lines += paragraph("These are the margins plotted, each at the worst figure of its corner, and the runs "
                       "files that they come from.")
    lines += simple_table(["Row", "Corner", "Limit"] + [f"Margin at {number(factor)}x" for factor in PLOT_FACTORS]
                          + ["Runs files"], table)
    return lines


def write_document(report, paths, document, plot):
    config, runs = report.config, report.runs
    names = listing([shown(path) for path in paths]) if paths else "no runs file"
    lines = [".."]
    lines += paragraph(f"Written by python3 -m ranzel.wireloads from {names}. Do not edit this file by hand, "
                       "but run the generator again on the runs files.", indent="   ")
    lines += [""] + heading("Margins with doubled wire loads", "=")
    lines += paragraph(
        "Every estimated wire load of Ranzel is signed off at twice its first estimate. This report shows you "
        "how the margin of each transistor and model row moves between the two. Each bench ran the schematic "
        "netlists of the blocks on the kit's models, with no layout, once at the first estimate (factor 1) "
        "and once at twice it (factor 2). The first estimate puts 0.15 fF on each local net and 5 fF on each "
        "25 µm section of a clock line, and twice it puts 0.3 fF and 10 fF there. The benches' own wire "
        "stand-ins scale with the same factor. " + bits_sentence(runs) + " The model rows come from the link "
        "model built on each run's own transistor runs of the blocks, and a rate from it is an estimate.")

    # Runs files
    lines += heading("Runs")
    lines += paragraph("Each runs file holds the printed output of one leg of ``make wireloads``. Each bench run "
                       "in it left its decks and logs in the build folder named beside it.")
    lines += simple_table(["Runs file", "Factor", "Build folder", "Bench", "Corners", "Failed or unparsed"],
                          runs_rows(runs))
    if any(runs_file.other for runs_file in runs.files):
        lines += paragraph("Some lines of the runs files are neither a bench's figures nor a row's verdict, and "
                           "the report takes nothing from them.")
        lines += other_lines(runs)

    # Margin table
    lines += heading("Margins")
    lines += paragraph(
        "At each corner that a row names, the table takes the row's worst figure over every value that its "
        "bench printed there, both ends of a range included. The worst is the smallest figure for a lower "
        "limit, the largest for an upper limit, and the one nearer its limit for a row with both. The margin "
        "is the figure less the lower limit or the upper limit less the figure, and the smaller of the two "
        "for a row with both. The move is the margin at 2x less the margin at 1x, so a negative move is "
        "margin lost. Figures and margins are in the unit of the row's limit, and the last column names the "
        "runs files that the figures come from.")
    table = []
    for row, corner, cells in report.table:
        figures, margins, move, sources = cell_texts(row, cells)
        name = f"{row.name} (stretch)" if row.stretch else row.name
        table.append([name, corner, row.limit_text()] + figures + margins + [move, sources])
    lines += simple_table(["Row", "Corner", "Limit", "Figure at 1x", "Figure at 2x", "Margin at 1x",
                           "Margin at 2x", "Move", "Runs files"], table)

    lines += heading("Where each margin moves most")
    entries = {}
    for row, corner, cells in report.table:
        entries.setdefault(row.name, (row, []))[1].append((corner, cells))
    for row, corner_cells in entries.values():
        lines += paragraph(row_sentence(row, corner_cells), indent="* ")
    lines += [""]

    lines += plot_section(report, document, plot)

    lines += heading("Rows left out")
    left_out = [[row.name, row.figure, config.left_out(row)] for row in config.rows if config.left_out(row)]
    if left_out:
        lines += paragraph("These rows have no circuit that a wire load reaches, so the report leaves them out.")
        lines += simple_table(["Row", "Figure", "Reason"], left_out)
    else:
        lines += paragraph("The report leaves no row of the configuration out.")

    lines += heading("Failures")
    if report.failures:
        lines += paragraph("Each of these is a figure that the report needed and could not take, or a run that "
                           "failed. None of them is taken as a zero.")
        for failure in report.failures:
            lines += paragraph(plain(failure), indent="* ")
    else:
        lines += paragraph("Every figure that the report needed was printed, and no run failed.")

    Path(document).parent.mkdir(parents=True, exist_ok=True)
    Path(document).write_text("\n".join(lines).rstrip() + "\n")


# Plot

def draw(report, plot):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(report.panels), figsize=(7, 3))
    for axis, (name, title, row, lines) in zip(axes, report.panels):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("Wire-load factor", fontsize=8)
        axis.set_xticks([float(factor) for factor in PLOT_FACTORS])
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
        if row is None:
            axis.text(0.5, 0.5, f"no row {name}", ha="center", transform=axis.transAxes, fontsize=8)
            continue
        axis.set_ylabel(f"Margin ({row.unit})", fontsize=8)
        for corner, points in lines.items():
            kept = [(float(factor), float(cell.margin)) for factor, cell in points if not cell.failure]
            label = corner_label(row, corner)
            if len(kept) < len(points):
                label += ", points missing"
            if kept:
                axis.plot(*zip(*kept), marker="o", label=label)
        if axis.lines:
            axis.legend(fontsize=6)
        else:
            axis.text(0.5, 0.5, "no point", ha="center", transform=axis.transAxes, fontsize=8)
    figure.tight_layout()
    Path(plot).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(plot, dpi=80)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ranzel.wireloads")
    parser.add_argument("runs", nargs="*", help="runs files named wireload_FACTOR[_PART].txt")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--root", default=str(ROOT), help="folder that the configuration's includes are under")
    parser.add_argument("--document", default=str(DOCUMENT))
    parser.add_argument("--plot", default=str(PLOT))
    options = parser.parse_args(argv)

    try:
        config = read_config(options.config, options.root)
    except WireLoadError as error:
        progress(f"failed: {error}")
        return 2
    progress(f"{len(config.rows)} rows and {len(config.corners)} corners in {shown(options.config)}")

    report = build(options.runs, config)
    if not options.runs:
        report.failures.insert(0, "no runs file was given")
    draw(report, options.plot)
    progress(f"wrote {shown(options.plot)}")
    write_document(report, options.runs, options.document, options.plot)
    progress(f"wrote {shown(options.document)}")

    if report.failures:
        for failure in report.failures:
            progress(f"failed: {failure}")
        progress(f"{len(report.failures)} failures")
        return 1
    progress(f"{len(report.table)} margins, no failure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
