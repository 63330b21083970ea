"""Deskew cell bench"""

import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from strobe_parts import breakless  # noqa: E402
from ranzel import measure, prbs, spice  # noqa: E402
from ranzel.spice import cpu_seconds  # noqa: E402, F401

CODES = 128
FINE = 8
COARSE = CODES // FINE
BITS = 7
FINE_BITS = 3
UI = 78.125e-12
SOURCE_EDGE = 15e-12
CODE_EDGE = 15e-12
STEP = 1e-12
# Against a 1 ps limit, a 2 ps limit reads the coarse boundary steps 0.12 to 0.23 ps high and
# the fine steps within 0.08 ps at ff_cold, where the chain's stages are shortest, and 0.07 to
# 0.10 ps high and within 0.03 ps at ss_hot. 2.5 ps read a boundary step 0.36 ps high at ff_cold
# and 3 ps 0.31 ps high at tt.
MAX_STEP = 2e-12
RETRY_STEPS = (1.0, 0.9, 0.8)
BENCH_CELLS = ROOT / "benches" / "bench_cells.sp"

# Sweep timing
# The input toggles once for each code, in a Gray order inside each coarse value, so that a fine
# step switches one bit. That bit changes once the last edge has left the stages it loads, and
# the next edge enters them a settling time after the change. At the end of a coarse value the
# fine bits go back to the first code as soon as the last measured edge has left them. The
# coarse step waits until that edge has set the output, and the next measured edge reaches the
# old and new taps after their enables have moved. Edges run every UI in between, so that every
# boundary is crossed upwards with a clock running. Every wait comes from the corner's own
# timing run (timing_from_run), because tables shared by all corners go stale as the cell changes
# and cost the fast corners the waits of the slow ones.
START = 250e-12
LEAD_EDGES = 2
FINE_ORDER = (0, 1, 3, 2, 6, 4, 5, 7)
MARGIN = 5e-12

# A switched load pulls its node by charge sharing when it turns on, and the stage restores the
# node within this time after the change, counted to the next edge's entry at the same corner.
# With these waits the sweep reads codes 0 to 23 at ss_hot within 0.37 ps of runs that hold each
# code for 250 ps, and every step within 0.23 ps. Waits of 20, 30 and 40 ps read code 3 there
# 0.9 ps early (doc/failures/deskew-corner-waits.rst).
FINE_SETTLE = {0: 30e-12, 1: 45e-12, 2: 55e-12}

# An enable counts as on at 90 % of the supply and off at 10 %. An old enable at 0.3 V, 45 % of
# the supply at ss_hot, still passes part of its tap and moved the next edge by up to 0.5 ps.
ENABLE_ON_LEVEL = 0.9
ENABLE_OFF_LEVEL = 0.1

# After the sweep, each boundary from the top is crossed down; the fine bits then move to the
# next boundary's upper side while the enables settle.
BOUNDARY_SPACING = 2 * UI
BOUNDARY_PHASE = UI / 2

# Coarse changes move the enables, and the legs pass slow and partial edges while they ramp;
# stage edges are read outside this long after each.
COARSE_SETTLE = 0.25e-9

# A code's rising and falling delays agree by the cell's mirror symmetry; a gap beyond this
# shows an edge that met a code change, an error of the schedule rather than a figure.
PAIR_TOLERANCE = 0.5e-12

# Timing run
# One edge at code 0 and one at code 15, with the odd selection moving between them and the
# even one after the second. The waits are long enough for ss_cold and are checked against the
# run. A 3 ps step limit places its edges within about 1 ps of a 1 ps run.
TIMING_CODES = (0, FINE + FINE - 1, 2 * FINE + FINE - 1)
TIMING_CHANGE = 0.2e-9
TIMING_SECOND = 0.4e-9
TIMING_OUTPUT = 0.35e-9
TIMING_TAIL = 0.3e-9
TIMING_STEP = 3e-12


class Timing(NamedTuple):
    """Times from a source edge, at one corner, that the sweep schedule keeps to.

    enter and leave map each fine bit to the earliest start of an edge at the nodes it loads
    (fine code 0) and the latest end (fine code 7); taps holds the earliest arrival at each tap
    from tap -1 on; output the latest output crossing at fine code 7 for each coarse value;
    enable_on and enable_off the longest time from a coarse change to a new enable at
    ENABLE_ON_LEVEL and an old one at ENABLE_OFF_LEVEL, as fractions of the supply.
    """
    enter: dict
    leave: dict
    taps: tuple
    output: tuple
    enable_on: float
    enable_off: float

    def tap(self, index):
        return self.taps[index + 1]

BENCH = """
Xsourcep srcp ap vdd 0 bench_buffer
Xsourcen srcn an vdd 0 bench_buffer
Xc2c ap an dinp dinn vdd 0 c2c
Xdut dinp dinn c0 c1 c2 c3 c4 c5 c6 doutp doutn vdd 0 dly

* Load with both samplers, held in precharge
Xrise doutp doutn 0 qr qrb vdd 0 sampler
Xfall doutp doutn 0 qf qfb vdd 0 sampler
Cdinp dinp 0 {cwire*cscale}
Cdinn dinn 0 {cwire*cscale}
Cdoutp doutp 0 {cwire*cscale}
Cdoutn doutn 0 {cwire*cscale}
"""


# Netlist structure

def read_subckts(text):
    """Subcircuits as name -> (ports, [words of each element line]), comments and parameters removed."""
    lines = spice.netlist_lines(text)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subckts[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            subckts[current][1].append([word.lower() for word in words if "=" not in word])
    return subckts


def transistors(subckts, name, prefix="", nets=None):
    """Every transistor of a subcircuit, flattened, as (drain, gate, source, model) with full net names."""
    if name not in subckts:
        raise spice.SimulationError(f"the netlist holds no subcircuit {name}")
    ports, body = subckts[name]
    mapping = dict(zip(ports, nets or ports))

    def net(node):
        return mapping.get(node, f"{prefix}{node}")

    found = []
    for words in body:
        kind = words[0][0]
        if kind == "x":
            found += transistors(subckts, words[-1], f"{prefix}{words[0]}.", [net(node) for node in words[1:-1]])
        elif kind == "n":
            found.append((net(words[1]), net(words[2]), net(words[3]), words[5]))
    return found


def data_nets(text, cell="dly", inputs=("inp", "inn"), rails=("vdd", "vss")):
    """Nets of a cell that its inputs drive through gates and that a PMOS and an NMOS both pull.

    These are the outputs of the cell's stages; nets inside a stack and the nets of the code
    decoder are left out. Names are as seen from the cell's ports.
    """
    devices = transistors(read_subckts(text), cell)
    reached = set(inputs)
    changed = True
    while changed:
        changed = False
        for drain, gate, source, _ in devices:
            if gate in reached:
                for node in (drain, source):
                    if node not in reached and node not in rails:
                        reached.add(node)
                        changed = True
    pulled = {}
    for drain, _, source, model in devices:
        for node in (drain, source):
            pulled.setdefault(node, set()).add(model[0])
    return sorted(node for node in reached - set(inputs) if pulled.get(node, set()) >= {"n", "p"})


def cell_instances(text, cell="dly"):
    """Instances of a cell's own body as (nets, ports of their subcircuit), names lower-case."""
    subckts = read_subckts(text)
    if cell not in subckts:
        raise spice.SimulationError(f"the netlist holds no subcircuit {cell}")
    found = []
    for words in subckts[cell][1]:
        if words[0][0] == "x":
            ports = subckts.get(words[-1], ([], []))[0]
            found.append((words[1:-1], ports))
    return found


def stage_depths(text, cell="dly", inputs=("inp", "inn"), rails=("vdd", "vss")):
    """The fewest gates between the cell's inputs and every net that they reach."""
    devices = transistors(read_subckts(text), cell)
    depths = {net: 0 for net in inputs}
    changed = True
    while changed:
        changed = False
        for drain, gate, source, _ in devices:
            if gate not in depths:
                continue
            for node in (drain, source):
                if node not in rails and depths.get(node, depths[gate] + 2) > depths[gate] + 1:
                    depths[node] = depths[gate] + 1
                    changed = True
    return depths


def fine_loads(text, cell="dly"):
    """The nets that each fine code bit loads: every net beside c<bit> on an instance that takes it."""
    loads = {}
    for bit in range(FINE_BITS):
        pin = f"c{bit}"
        loads[bit] = sorted({net for nets, _ in cell_instances(text, cell) if pin in nets
                             for net in nets if net not in (pin, "vdd", "vss")})
        if not loads[bit]:
            raise spice.SimulationError(f"{cell}: no load is switched by {pin}")
    return loads


def selections(text, cell="dly", positions=COARSE + 1):
    """Tap nets in chain order, both chains of each tap together, and the enable nets of the selections.

    A selection is an instance whose subcircuit has tap ports t<k> with enable ports e<k>; a tap
    tied to a rail is unused. Taps are ordered by their depth from the inputs, and there must be
    as many depths as positions.
    """
    taps, enables = set(), set()
    for nets, ports in cell_instances(text, cell):
        if "t0" not in ports or "e0" not in ports:
            continue
        for port, net in zip(ports, nets):
            if net in ("vdd", "vss"):
                continue
            if re.fullmatch(r"t\d+", port):
                taps.add(net)
            elif re.fullmatch(r"e\d+", port):
                enables.add(net)
    if not taps:
        raise spice.SimulationError(f"{cell}: no tap selection found")
    depths = stage_depths(text, cell)
    missing = sorted(net for net in taps if net not in depths)
    if missing:
        raise spice.SimulationError(f"{cell}: the inputs do not reach taps {', '.join(missing)}")
    levels = sorted({depths[net] for net in taps})
    ordered = [sorted(net for net in taps if depths[net] == level) for level in levels]
    if len(ordered) != positions:
        raise spice.SimulationError(f"{cell}: {len(ordered)} tap positions, expected {positions}")
    return ordered, sorted(enables)


def probe_name(node):
    """The ngspice vector of a cell net in the bench, whose cell instance is Xdut."""
    return f"v(xdut.{node})" if node not in ("outp", "outn") else f"v(dout{node[-1]})"


def chain_levels(text, vdd, cell="dly", inputs={"inp": 0.0, "inn": 1.0}):
    """Settled levels of every net that the inputs reach through inverters alone, for the start.

    Follows complementary pairs (a PMOS and an NMOS with the same gate and drain) from the
    inputs; inputs maps each input to its level as a fraction of the supply.
    """
    devices = transistors(read_subckts(text), cell)
    gates = {}
    for drain, gate, source, model in devices:
        if model[0] == "p" and source == "vdd" or model[0] == "n" and source == "vss":
            gates.setdefault((gate, drain), set()).add(model[0])
    inverters = {}
    for (gate, drain), kinds in gates.items():
        if kinds == {"n", "p"}:
            inverters.setdefault(gate, []).append(drain)

    # A net with another pull-up or pull-down is not a plain inverter output
    pulls = {}
    for drain, gate, source, model in devices:
        if source in ("vdd", "vss"):
            pulls[drain] = pulls.get(drain, 0) + 1
    levels = dict(inputs)
    pending = list(inputs)
    while pending:
        net = pending.pop()
        for drain in inverters.get(net, []):
            if pulls.get(drain) == 2 and drain not in levels:
                levels[drain] = 1.0 - levels[net]
                pending.append(drain)
    return {net: level * vdd for net, level in levels.items() if net not in inputs}


# Raw files

def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, as {name: array}."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimulationError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            reading = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise spice.SimulationError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("flags", "").lower():
        raise spice.SimulationError(f"{path}: complex data")
    if len(names) != count:
        raise spice.SimulationError(f"{path}: {len(names)} variables listed, {count} counted")
    body = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if body.size != count * points:
        raise spice.SimulationError(f"{path}: {body.size} values, expected {count * points}")
    body = body.reshape(points, count)
    return {name: body[:, index] for index, name in enumerate(names)}


# Schedule

def fine_spacing(bit, timing):
    """Time from an edge to a change of one fine bit, and from that edge to the next."""
    change = timing.leave[bit] + MARGIN
    return change, max(UI, change + CODE_EDGE + FINE_SETTLE[bit] - timing.enter[bit])


def fine_clear(timing):
    """Time from an edge to the moment that every fine bit may change behind it."""
    return max(timing.leave.values()) + MARGIN


def coarse_gap(coarse, timing):
    """Time from the last edge of coarse value coarse to the coarse step, and on to the next measured edge.

    The fine bits return to the first code at fine_clear() and the coarse bits step after that.
    One selection moves from tap coarse - 1 to tap coarse + 1. It must hold the old tap until
    the last edge has set the output; the next measured edge must find the old tap's enable off
    and the new one on when it reaches them, and the fine loads settled when it enters the cell.
    The coarse bits reach the chain only through the enables, so that edge may enter the cell
    while they change, as long as they have changed when it reaches the first tap.
    """
    step = max(timing.output[coarse], fine_clear(timing) + CODE_EDGE) + MARGIN
    launch = max(step + timing.enable_off + MARGIN - timing.tap(coarse - 1),
                 step + timing.enable_on + MARGIN - timing.tap(coarse + 1),
                 step + CODE_EDGE - timing.tap(-1),
                 fine_clear(timing) + CODE_EDGE + max(FINE_SETTLE.values()) - min(timing.enter.values()))
    return step, max(launch, UI)


def sweep_schedule(timing):
    """Input edges, code changes and the edges that measure each code.

    Returns (launches, changes, measured, coarse_changes, stop): launch times alternate rising
    and falling from a rising first edge, changes are (time, code), measured maps each code to
    the indices of the edges that measure it, and coarse_changes lists the times of the changes
    that move the enables.
    """
    # Two edges to settle, then both edges of code 0
    launches = [START + k * UI for k in range(LEAD_EDGES + 2)]
    changes = [(0.0, 0)]
    measured = {0: [LEAD_EDGES, LEAD_EDGES + 1]}
    for coarse in range(COARSE):
        for previous, fine in zip(FINE_ORDER, FINE_ORDER[1:]):
            bit = (previous ^ fine).bit_length() - 1
            if previous ^ fine != 1 << bit:
                raise ValueError(f"fine codes {previous} and {fine} differ in more than one bit")
            change, spacing = fine_spacing(bit, timing)
            changes.append((launches[-1] + change, coarse * FINE + fine))
            launches.append(launches[-1] + spacing)
            measured[coarse * FINE + fine] = [len(launches) - 1]
        launches.append(launches[-1] + UI)
        measured[coarse * FINE + FINE_ORDER[-1]].append(len(launches) - 1)
        if coarse == COARSE - 1:
            break

        # Fine bits back, then the coarse step, with edges every UI up to the two that measure the new code
        step, launch = coarse_gap(coarse, timing)
        last = launches[-1]
        changes.append((last + fine_clear(timing), coarse * FINE + FINE_ORDER[0]))
        changes.append((last + step, (coarse + 1) * FINE + FINE_ORDER[0]))
        running = int((launch - UI) // UI)

        # A step later than a UI that would fall before the first running edge gets edges every UI from the last one
        if UI < step < launch - running * UI:
            running = int(np.ceil(launch / UI - 1e-9)) - 1
            launch = (running + 1) * UI
        launches += [last + launch - k * UI for k in range(running, -1, -1)]
        launches.append(launches[-1] + UI)
        measured[(coarse + 1) * FINE + FINE_ORDER[0]] = [len(launches) - 2, len(launches) - 1]

    # Down across every boundary from the top once the last measured edge has left, the fine
    # bits moving to the next boundary's upper side in between
    last = launches[-1]
    while launches[-1] + BOUNDARY_PHASE < last + timing.output[COARSE - 1] + MARGIN:
        launches.append(launches[-1] + UI)
    for boundary in range(CODES - FINE, 0, -FINE):
        for code in (boundary, boundary - 1):
            if code != changes[-1][1]:
                changes.append((launches[-1] + BOUNDARY_PHASE, code))
                for _ in range(round(BOUNDARY_SPACING / UI / 2)):
                    launches.append(launches[-1] + UI)
    for _ in range(3):
        launches.append(launches[-1] + UI)

    # The last code is 7, so the last edges leave as fast as the output at coarse value 0
    coarse_changes = [time for (time, code), (_, before) in zip(changes[1:], changes) if code // FINE != before // FINE]
    return launches, changes, measured, coarse_changes, launches[-1] + timing.output[0] + MARGIN


def timing_schedule():
    """Edges and code changes of the timing run: (launches, changes, stop)."""
    first = START
    second = first + TIMING_SECOND
    changes = [(0.0, TIMING_CODES[0]), (first + TIMING_CHANGE, TIMING_CODES[1]),
               (second + TIMING_OUTPUT, TIMING_CODES[2])]
    return [first, second], changes, changes[-1][0] + TIMING_TAIL


def code_points(changes, vdd):
    """Each code pin's (time, level) corners from (time, code) changes; the first code holds from time 0."""
    pins = []
    for bit in range(BITS):
        level = vdd if (changes[0][1] >> bit) & 1 else 0.0
        points = [(0.0, level)]
        for time, code in changes[1:]:
            new = vdd if (code >> bit) & 1 else 0.0
            if new != level:
                points += [(time, level), (time + CODE_EDGE, new)]
                level = new
        pins.append(points)
    return pins


def code_sources(changes, vdd):
    """PWL code pins from (time, code) changes; the first code holds from time 0."""
    return "\n".join(f"Vc{bit} c{bit} 0 {prbs.pwl_text(points)}" for bit, points in enumerate(code_points(changes, vdd)))


def code_functions(changes, vdd):
    """Code pins as behavioural sources that set no breakpoints; a pin that holds is a plain source."""
    lines = []
    for bit, points in enumerate(code_points(changes, vdd)):
        if len(points) == 1:
            lines.append(f"Vc{bit} c{bit} 0 {points[0][1]:g}")
        else:
            lines.append(f"Bc{bit} c{bit} 0 v = {breakless(points)}")
    return "\n".join(lines)


def edge_points(launches, vdd):
    """A source that toggles at every launch time, starting low."""
    points = [(0.0, 0.0)]
    level = 0.0
    for time in launches:
        points += [(time, level), (time + SOURCE_EDGE, vdd - level)]
        level = vdd - level
    return points


def deck(corner, launches, changes, stop, max_step, raw, vectors, levels, title="Deskew sweep"):
    vdd = corner["vdd"]
    points = edge_points(launches, vdd)
    complement = [(time, vdd - level) for time, level in points]
    start = " ".join(f"v(xdut.{net})={level:.4g}" for net, level in sorted(levels.items()))
    return "\n".join([
        f"* {title} at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {BENCH_CELLS}",
        f"Vsupply vdd 0 {vdd}",

        # Behavioural sources set no breakpoints, where a PWL source's corners each cut the step
        # to a tenth and added a sixth to the sweep's time points.
        f"Bsrcp srcp 0 v = {breakless(points)}",
        f"Bsrcn srcn 0 v = {breakless(complement)}",
        code_functions(changes, vdd),
        BENCH,
        # Start the chains at their settled levels and skip the operating point, which does not
        # converge at ss_cold with the samplers' latches held.
        f".ic v(ap)=0 v(an)={vdd:g} v(dinp)=0 v(dinn)={vdd:g} {start}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "option klu",
        "set filetype=binary",
        f"tran {STEP:g} {stop:.6e} 0 {max_step:g} uic",
        f"write {raw} {' '.join(vectors)}",
        "rusage time",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(corner, launches, changes, stop, vectors, levels, name="sweep", max_step=MAX_STEP,
             title="Deskew sweep"):
    """Run a deck, again with a shorter step limit if ngspice stalls; returns the vectors."""
    folder = corner["folder"]
    for attempt, scale in enumerate(RETRY_STEPS):
        try:
            spice.run(deck(corner, launches, changes, stop, max_step * scale, f"{name}.raw", vectors, levels, title),
                      folder, name, outputs=[f"{name}.raw"])
            break
        except spice.SimulationError:
            log = Path(folder) / f"{name}.log"
            if attempt + 1 == len(RETRY_STEPS) or "timestep too small" not in log.read_text().lower():
                raise
            spice.progress(f"deskew: the {name} run stalled, running it again with steps up to "
                           f"{max_step * RETRY_STEPS[attempt + 1] * 1e12:g} ps")
    table = read_raw(Path(folder) / f"{name}.raw")
    if "time" not in table or table["time"][-1] < stop - 1e-12:
        raise spice.SimulationError(f"the {name} run ended early")
    return table


# Measurements

def corner_timing(corner, text, levels):
    """Run the timing run at the corner and return its Timing."""
    loads = fine_loads(text)
    taps, enables = selections(text)
    nets = sorted({net for group in loads.values() for net in group} | {net for group in taps for net in group})
    probes = {net: probe_name(net) for net in nets + enables}
    probes.update({"dinp": "v(dinp)", "dinn": "v(dinn)", "doutp": "v(doutp)", "doutn": "v(doutn)"})
    launches, changes, stop = timing_schedule()
    table = simulate(corner, launches, changes, stop, list(probes.values()), levels, name="timing",
                     max_step=TIMING_STEP, title="Deskew timing")
    table = {net: table[vector.lower()] for net, vector in probes.items()} | {"time": table["time"]}
    return timing_from_run(table["time"], table, launches, changes, loads, taps, enables, corner["vdd"])


def differential_crossings(time, positive, negative, after):
    times, directions = measure.crossings(time, positive - negative, 0.0)
    keep = times > after
    return times[keep], directions[keep]


def edge_delays(time, table, launches):
    """Delay of every edge from the cell's input to its output, differentially, and its direction."""
    first = launches[0] - SOURCE_EDGE
    inputs, in_senses = differential_crossings(time, table["dinp"], table["dinn"], first)
    outputs, out_senses = differential_crossings(time, table["doutp"], table["doutn"], first)
    if inputs.size != len(launches):
        raise spice.SimulationError(f"the cell's input crossed {inputs.size} times for {len(launches)} edges")
    if outputs.size != inputs.size or np.any(out_senses != in_senses):
        raise spice.SimulationError(f"the cell's output crossed {outputs.size} times for {inputs.size} edges")
    delays = outputs - inputs
    if np.any(delays <= 0):
        raise spice.SimulationError("an edge left the cell before it entered")
    return delays, in_senses


def edge_spans(time, wave, vdd, after, count):
    """Start, end and mid-rail time of a node's first count swings through mid-rail after a moment.

    The start is the last crossing of 10 % or 90 % of the supply that the swing leaves before
    mid-rail and the end the first crossing of the level it reaches after, so a charge-sharing
    dip before the swing does not count as its start.
    """
    middles, senses = measure.crossings(time, wave, vdd / 2)
    keep = middles > after
    middles, senses = middles[keep], senses[keep]
    if middles.size < count:
        raise spice.SimulationError(f"{middles.size} swings after {after * 1e9:.3f} ns, expected {count}")
    low, _ = measure.crossings(time, wave, 0.1 * vdd)
    high, _ = measure.crossings(time, wave, 0.9 * vdd)
    spans = []
    for middle, sense in zip(middles[:count], senses[:count]):
        leaving, reaching = (low, high) if sense > 0 else (high, low)
        before, beyond = leaving[leaving <= middle], reaching[reaching >= middle]
        if before.size == 0 or beyond.size == 0:
            raise spice.SimulationError(f"the swing at {middle * 1e9:.3f} ns is not complete")
        spans.append((float(before[-1]), float(beyond[0]), float(middle)))
    return spans


def level_crossing(time, wave, level, after, rising):
    """The first crossing of a level in one direction after a moment."""
    times, senses = measure.crossings(time, wave, level)
    keep = (times > after) & (senses == (1 if rising else -1))
    if not np.any(keep):
        raise spice.SimulationError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after "
                                    f"{after * 1e9:.3f} ns")
    return float(times[keep][0])


def timing_from_run(time, table, launches, changes, loads, taps, enables, vdd):
    """The corner's Timing from the timing run, checked against the run's own waits.

    The first edge runs at fine code 0 and gives the earliest entries and tap arrivals; the
    second runs at fine code 7 and coarse value 1 and gives the latest exits and the output,
    which at coarse value c follows tap c by as much as it follows tap 1. The two code changes
    move the odd and then the even selection; every enable that ends on or off gives its time.
    """
    first, second = launches
    spans = {net: edge_spans(time, table[net], vdd, first - SOURCE_EDGE, 2)
             for net in {net for nets in loads.values() for net in nets} | {net for nets in taps for net in nets}}
    enter = {bit: min(spans[net][0][0] for net in nets) - first for bit, nets in loads.items()}
    leave = {bit: max(spans[net][1][1] for net in nets) - second for bit, nets in loads.items()}
    arrival = tuple(min(spans[net][0][0] for net in nets) - first for nets in taps)
    passing = [max(spans[net][1][2] for net in nets) - second for nets in taps]

    # Output of the second edge, differentially
    outputs, _ = differential_crossings(time, table["doutp"], table["doutn"], second)
    inputs, _ = differential_crossings(time, table["dinp"], table["dinn"], second - SOURCE_EDGE)
    if outputs.size == 0 or inputs.size == 0:
        raise spice.SimulationError("the timing run's second edge did not pass the cell")
    output = tuple(outputs[0] - second + passing[coarse + 1] - passing[2] for coarse in range(len(taps) - 1))

    # The run's own waits must have held
    if max(spans[net][0][1] for nets in loads.values() for net in nets) > changes[1][0]:
        raise spice.SimulationError("the timing run changed the fine code before its first edge had left")
    if outputs[0] > changes[2][0]:
        raise spice.SimulationError("the timing run moved a selection before its second edge had set the output")

    # Enables that turn on or off at each coarse change
    enable_on = enable_off = 0.0
    ends = [change for change, _ in changes[2:]] + [time[-1]]
    on, off = ENABLE_ON_LEVEL * vdd, ENABLE_OFF_LEVEL * vdd
    for (change, _), end in zip(changes[1:], ends):
        rose = fell = 0
        for net in enables:
            before = np.interp(change, time, table[net])
            after = np.interp(end, time, table[net])
            if before < off and after > on:
                enable_on = max(enable_on, level_crossing(time, table[net], on, change, True) - change)
                rose += 1
            elif before > on and after < off:
                enable_off = max(enable_off, level_crossing(time, table[net], off, change, False) - change)
                fell += 1
        if not rose or not fell:
            raise spice.SimulationError(f"the code change at {change * 1e9:.3f} ns turned {rose} enables on and "
                                        f"{fell} off, expected at least one of each")
    timing = Timing(enter, leave, arrival, output, enable_on, enable_off)
    settled = [changes[1][0] + enable_off + MARGIN - timing.tap(-1), changes[1][0] + enable_on + MARGIN - timing.tap(1)]
    settled += [changes[1][0] + CODE_EDGE + FINE_SETTLE[bit] - enter[bit] for bit in loads]
    if second < max(settled):
        raise spice.SimulationError("the timing run's second edge came before the code change had settled")
    return timing


def code_delays(delays, senses, measured):
    """Each code's delay, the mean of its measuring edges, and the largest rising-falling gap of a code."""
    mean = np.array([np.mean([delays[index] for index in measured[code]]) for code in range(CODES)])
    gap = 0.0
    for code, indices in measured.items():
        if len(indices) > 1:
            if len({int(senses[index]) for index in indices}) != 2:
                raise spice.SimulationError(f"code {code} is not measured by a rising and a falling edge")
            gap = max(gap, float(np.ptp([delays[index] for index in indices])))
    return mean, gap


def code_figures(mean):
    """Figures of the delay over all codes, with the codes of the largest and smallest step."""
    mean = np.asarray(mean, dtype=float)
    if mean.shape != (CODES,) or not np.all(np.isfinite(mean)):
        raise ValueError(f"need {CODES} finite delays")
    steps = np.diff(mean)
    return {
        "step_max": float(steps.max()),
        "step_max_code": int(np.argmax(steps)),
        "step_min": float(steps.min()),
        "step_min_code": int(np.argmin(steps)),
        "range": float(mean[-1] - mean[0]),
    }


def pulses(time, wave, vdd, after):
    """Mid-rail crossings of a pin after a moment, and the swings between them that miss 20 % or 80 %."""
    times, directions = measure.crossings(time, wave, vdd / 2)
    keep = times > after
    times, directions = times[keep], directions[keep]
    runts = 0
    for left, right, direction in zip(times[:-1], times[1:], directions[:-1]):
        span = wave[(time > left) & (time < right)]
        if span.size == 0:
            continue
        if direction > 0 and span.max() < 0.8 * vdd or direction < 0 and span.min() > 0.2 * vdd:
            runts += 1
    return times.size, runts


def glitch_count(time, table, launches, vdd):
    """Extra, missing and runt pulses at both outputs over the run, against the edges sent.

    The outputs must have settled apart before the first edge, which cannot reach them sooner.
    """
    after = launches[0]
    settled = np.interp(after, time, table["doutn"]) - np.interp(after, time, table["doutp"])
    if settled < 0.8 * vdd:
        raise spice.SimulationError(f"the outputs had not settled apart before the first edge ({settled:.3f} V)")
    total = 0
    for pin in ("doutp", "doutn"):
        count, runts = pulses(time, table[pin], vdd, after)
        total += abs(count - len(launches)) + runts
    return total


def quiet_spans(start, stop, coarse_changes):
    """Spans of the run outside the settling time after each coarse change."""
    spans, begin = [], start
    for change in sorted(coarse_changes):
        if change > begin:
            spans.append((begin, change))
        begin = max(begin, change + COARSE_SETTLE)
    if stop > begin:
        spans.append((begin, stop))
    return spans


def slowest_edge(time, table, nets, vdd, spans):
    """The slowest complete 20-80 % edge over the given nets inside the spans, and its net."""
    worst, where = 0.0, None
    for begin, end in spans:
        keep = (time >= begin) & (time <= end)
        for net in nets:
            rises, falls = measure.edges(time[keep], table[net][keep], 0.0, vdd)
            both = np.concatenate([rises, falls])
            if both.size and both.max() > worst:
                worst, where = float(both.max()), net
    if where is None:
        raise spice.SimulationError("no stage of the cell switched")
    return worst, where


def incomplete_swings(time, table, nets, vdd, spans):
    """Nets whose swings inside the spans cross mid-rail without reaching 20 % or 80 % of the supply."""
    found = []
    for net in nets:
        for begin, end in spans:
            keep = (time >= begin) & (time <= end)
            _, runts = pulses(time[keep], table[net][keep], vdd, begin)
            if runts:
                found.append(net)
                break
    return found


def strobe_parts():
    """The strobe path's figure functions, written beside this bench."""
    import strobe_parts as parts
    return parts.sdly_figures, parts.trim_figures


def main():
    started = cpu_seconds()
    corner = spice.corner()
    name = corner["name"]
    vdd = corner["vdd"]
    text = Path(corner["netlist"]).read_text()
    for cell in ("dly", "c2c", "sampler"):
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            raise spice.SimulationError(f"the netlist holds no {cell}")

    # The corner's own timing, then every code and every boundary down
    nets = data_nets(text)
    levels = chain_levels(text, vdd)
    before = cpu_seconds()
    timing = corner_timing(corner, text, levels)
    spice.progress(f"deskew: timing run took {cpu_seconds() - before:.1f} s; fine bits 0, 1, 2 enter from "
                   + ", ".join(f"{timing.enter[bit] * 1e12:.1f}" for bit in range(FINE_BITS)) + " ps and leave by "
                   + ", ".join(f"{timing.leave[bit] * 1e12:.1f}" for bit in range(FINE_BITS)) + " ps, taps from "
                   f"{timing.tap(-1) * 1e12:.1f} to {timing.tap(COARSE - 1) * 1e12:.1f} ps, output at fine code 7 from "
                   f"{timing.output[0] * 1e12:.1f} to {timing.output[-1] * 1e12:.1f} ps, enables on within "
                   f"{timing.enable_on * 1e12:.1f} ps and off within {timing.enable_off * 1e12:.1f} ps")
    launches, changes, measured, coarse_changes, stop = sweep_schedule(timing)
    ports = {"dinp": "v(dinp)", "dinn": "v(dinn)", "doutp": "v(doutp)", "doutn": "v(doutn)"}
    inner = {net: probe_name(net) for net in nets if net not in ("outp", "outn")}
    spice.progress(f"deskew: {CODES} codes at {name}, {len(launches)} edges, {len(changes) - 1} code changes, "
                   f"{len(inner)} stage nets probed, {stop * 1e9:.2f} ns")
    before = cpu_seconds()
    table = simulate(corner, launches, changes, stop, list(ports.values()) + list(inner.values()), levels)
    table = {key: table[vector.lower()] for key, vector in {**ports, **inner}.items()} | {"time": table["time"]}
    time = table["time"]
    spice.progress(f"deskew: sweep took {cpu_seconds() - before:.1f} s")

    glitches = glitch_count(time, table, launches, vdd)
    spice.progress(f"deskew: {glitches} extra, missing or runt pulses at the outputs over {len(launches)} edges, "
                   f"with {COARSE - 1} steps up and {COARSE - 1} down across the coarse boundaries")
    print(f"boundary_glitches = {glitches}")

    delays, senses = edge_delays(time, table, launches)
    mean, gap = code_delays(delays, senses, measured)
    if gap > PAIR_TOLERANCE:
        raise spice.SimulationError(f"a code's rising and falling delays differ by {gap * 1e12:.2f} ps, so a code "
                                    "change met an edge")
    figures = code_figures(mean)
    steps = np.diff(mean)
    (corner["folder"] / "delays.csv").write_text("code,delay_ps\n" + "".join(
        f"{code},{mean[code] * 1e12:.3f}\n" for code in range(CODES)))
    boundary = steps[FINE - 1::FINE]
    fine = np.delete(steps, np.arange(FINE - 1, CODES - 1, FINE))
    spice.progress(f"deskew: delay {mean[0] * 1e12:.1f} ps at code 0 and {mean[-1] * 1e12:.1f} ps at code "
                   f"{CODES - 1}; rising and falling agree within {gap * 1e12:.2f} ps at the checked codes")
    spice.progress(f"deskew: fine steps {fine.min() * 1e12:.2f} to {fine.max() * 1e12:.2f} ps, coarse boundary steps "
                   f"{boundary.min() * 1e12:.2f} to {boundary.max() * 1e12:.2f} ps")
    spice.progress(f"deskew: largest step {figures['step_max'] * 1e12:.2f} ps from code {figures['step_max_code']}, "
                   f"smallest {figures['step_min'] * 1e12:.2f} ps from code {figures['step_min_code']}")
    print(f"step_max_ps = {figures['step_max'] * 1e12:.3f}")
    print(f"step_min_ps = {figures['step_min'] * 1e12:.3f}")
    print(f"range_ps = {figures['range'] * 1e12:.2f}")
    print(f"delay_min_ps = {mean[0] * 1e12:.2f}")

    # Slowest stage edge of the cell over the run, every stage at its largest load somewhere in it
    stage_nets = list(inner) + ["doutp", "doutn"]
    spans = quiet_spans(launches[0], stop, coarse_changes)
    edge, where = slowest_edge(time, table, stage_nets, vdd, spans)
    partial = incomplete_swings(time, table, stage_nets, vdd, spans)
    spice.progress(f"deskew: slowest 20-80 % edge {edge * 1e12:.1f} ps at {where}; "
                   f"{len(partial)} nets with swings short of the rails" + (f": {', '.join(partial)}" if partial else ""))
    print(f"dly_edge_ps = {edge * 1e12:.2f}")
    print(f"dly_short_swings = {len(partial)}")

    # Strobe delay and the clock buffer's trim
    sdly_figures, trim_figures = strobe_parts()
    strobe = sdly_figures(corner, corner["folder"] / "sdly")
    print(f"sdly_range_ps = {strobe['range_ps']:.2f}")
    print(f"sdly_step_max_ps = {strobe['step_max_ps']:.3f}")
    print(f"sdly_step_min_ps = {strobe['step_min_ps']:.3f}")
    print(f"sdly_edge_ps = {strobe['sdly_edge_ps']:.2f}")
    trim = trim_figures(corner, corner["folder"] / "trim")
    print(f"trim_range_ps = {trim['trim_range_ps']:.2f}")
    print(f"trim_step_max_ps = {trim['trim_step_max_ps']:.3f}")
    print(f"trim_step_min_ps = {trim['trim_step_min_ps']:.3f}")
    print(f"trim_span_early_ps = {trim['trim_span_early_ps']:.2f}")
    print(f"trim_span_late_ps = {trim['trim_span_late_ps']:.2f}")

    # Narrowest single pulse through dly
    import dly_pulse
    pulse = dly_pulse.pulse_figures(corner, corner["folder"] / "pulse")
    print(f"dly_min_pulse_ps = {pulse['dly_min_pulse_ps']:.2f}")
    print(f"dly_min_pulse_pwd_ps = {pulse['dly_min_pulse_pwd_ps']:.2f}")
    print(f"dly_min_pulse_cpu_s = {pulse['cpu_s']:.1f}")
    spice.progress(f"deskew: CPU {cpu_seconds() - started:.0f} s, of which sdly {strobe['cpu_s']:.0f} s and trim "
                   f"{trim['cpu_s']:.0f} s")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.progress(f"deskew: {error}")
        sys.exit(1)
