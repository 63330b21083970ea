"""Latency from the pads to the word"""

import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from ranzel import measure

ROOT = Path(__file__).resolve().parent.parent
WORD_DESER = ROOT / "rtl" / "word_deser.sv"
TESTBENCH = ROOT / "benches" / "latency_tb.sv"
SLIPS = 16
PROBE_LINE = re.compile(r"^slip (\d+) mark (\d+) group (\d+) loaded (\d+)$", re.M)


class LatencyError(ValueError):
    pass


class Start(NamedTuple):
    """Where a word starts: bit `position` of a group taken on a falling (rising False) or rising
    rdclk edge, and how many rdclk edges after that group's own edge the word register holds it."""

    rising: bool
    position: int
    edges: int


class Latency(NamedTuple):
    worst: float
    slip: int
    per_slip: dict
    to_output: float
    to_take: float


def logic_starts(folder, rtl=WORD_DESER, testbench=TESTBENCH):
    """For every bit-slip, where word_deser's word starts, from a run of the RTL in Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (rtl, testbench):
        if not Path(path).is_file():
            raise LatencyError(f"{path} is missing")

    # Compile and run the probe
    image = folder / "latency_tb.vvp"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(testbench), str(rtl)],
                               capture_output=True, text=True)
        if built.returncode != 0 or not image.is_file():
            raise LatencyError(f"iverilog failed on {rtl}:\n{built.stdout}{built.stderr}")
        done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as missing:
        raise LatencyError(f"{missing.filename} is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "latency_tb.log").write_text(log)
    if done.returncode != 0 or "latency_tb: done" not in log:
        raise LatencyError(f"the latency probe did not finish; see {folder / 'latency_tb.log'}")
    if "unknown" in log:
        raise LatencyError(f"word_deser's word was unknown after reset; see {folder / 'latency_tb.log'}")
    return parse_starts(log)


def parse_starts(log):
    """Starts of the word at every slip from the probe's lines; each slip must agree with itself."""
    starts = {}
    for slip, mark, group, loaded in (tuple(map(int, found)) for found in PROBE_LINE.findall(log)):
        start = Start(rising=bool(group % 2), position=mark % 8, edges=loaded - group)
        if start.edges <= 0:
            raise LatencyError(f"slip {slip}: the word is loaded {start.edges} edges after its first bit")
        if starts.setdefault(slip, start) != start:
            raise LatencyError(f"slip {slip}: the word starts at {starts[slip]} and at {start}")
    missing = sorted(set(range(SLIPS)) - set(starts))
    if missing:
        raise LatencyError(f"no word start found for slips {missing}")
    return starts


def pad_origin(time, pad, sent, ui, coarse):
    """The time at which bit 0 of sent starts at the pads, from the crossings between unequal bits.

    coarse must lie within a third of a UI of the answer, as the eye's correlation gives it.
    """
    sent = np.asarray(sent)
    crossings, _ = measure.crossings(time, pad, 0.0)
    index = np.rint((crossings - coarse) / ui).astype(int)
    inside = (index >= 1) & (index < sent.size)
    crossings, index = crossings[inside], index[inside]
    changed = sent[index] != sent[index - 1]
    offsets = crossings[changed] - coarse - index[changed] * ui
    offsets = offsets[np.abs(offsets) < ui / 3]
    if offsets.size < 4:
        raise LatencyError(f"only {offsets.size} pad crossings lie on bit boundaries")
    return coarse + float(np.median(offsets))


def group_changes(time, outputs, edges, level):
    """For each taking edge after the first, the last deser output crossing since the edge before it."""
    changes = np.full(len(edges), np.nan)
    crossings = np.concatenate([measure.crossings(time, wave, level)[0] for wave in outputs])
    for j in range(1, len(edges)):
        inside = crossings[(crossings > edges[j - 1]) & (crossings <= edges[j])]
        if inside.size:
            changes[j] = inside.max()
    return changes


def word_latency(edges, rising, first_bits, origin, ui, starts, changes=None):
    """Worst latency over every slip from the start of a word's first bit at the pads to the rdclk
    edge that loads the word.

    edges are the rdclk edges in time order and rising their senses. first_bits maps the index of
    each compared group's taking edge to the sent index of its first bit, which starts at the pads
    at origin + index * ui. starts comes from logic_starts. changes, when given, are the deser
    output change times at each edge, for the transistor part.
    """
    edges = np.asarray(edges, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    if edges.ndim != 1 or edges.size != rising.size or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise LatencyError("rdclk edges must rise in time with one sense each")
    if not first_bits:
        raise LatencyError("no compared group")
    if sorted(starts) != list(range(SLIPS)):
        raise LatencyError(f"starts must cover slips 0 to {SLIPS - 1}")

    # Transistor part of every compared group
    takes = np.array([edges[j] - origin - k * ui for j, k in first_bits.items()])
    if np.any(takes <= 0):
        raise LatencyError("a group is taken before its first bit reaches the pads")
    outputs = np.array([changes[j] - origin - k * ui for j, k in first_bits.items()
                        if changes is not None and np.isfinite(changes[j])])

    # Each slip on every group of the right sense whose loading edge was simulated
    per_slip = {}
    for slip, start in starts.items():
        values = [edges[j + start.edges] - origin - (k + start.position) * ui
                  for j, k in first_bits.items()
                  if rising[j] == start.rising and j + start.edges < edges.size]
        if not values:
            raise LatencyError(f"slip {slip}: no compared group has its loading edge in the run")
        per_slip[slip] = float(np.median(values))
    slip = max(per_slip, key=per_slip.get)
    return Latency(per_slip[slip], slip, per_slip, float(np.median(outputs)) if outputs.size else float("nan"),
                   float(np.median(takes)))
