"""Deskew cell bench"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ranzel import measure, prbs, spice  # noqa: E402
from ranzel.spice import cpu_seconds  # noqa: E402, F401

CODES = 128
FINE = 8
COARSE = CODES // FINE
BITS = 7
UI = 78.125e-12
SOURCE_EDGE = 15e-12
CODE_EDGE = 15e-12
STEP = 1e-12
# Against a 1 ps limit, a 2 ps limit reads the coarse boundary steps 0.19 to 0.25 ps high and
# the fine steps within 0.09 ps at ff_cold, where the chain's stages are shortest.
MAX_STEP = 2e-12
RETRY_STEPS = (1.0, 0.9, 0.8)
BENCH_CELLS = ROOT / "benches" / "bench_cells.sp"

# Sweep timing
# The input toggles once for each code, in a Gray order inside each coarse value, so that a fine
# step switches one bit. That bit changes once the last edge has left the stages it loads at the
# slowest corner, and the next edge enters them a settling time after the change at the fastest.
# At the end of a coarse value the fine bits go back to the first code as soon as the last
# measured edge has left them. The coarse step waits until that edge has set the output at the
# slowest corner, and the next measured edge reaches the old and new taps after their enables
# have moved. Edges run every UI in between, so that every boundary is crossed upwards with a
# clock running.
START = 250e-12
LEAD_EDGES = 2
FINE_ORDER = (0, 1, 3, 2, 6, 4, 5, 7)

# Times from the source edge at which an edge starts to move the nodes that each fine bit
# loads (10 %, ff_cold, code 0) and has finished them (90 %, ss_hot, code 7)
FINE_WINDOWS = {0: (45e-12, 104e-12), 1: (41e-12, 101e-12), 2: (32e-12, 82e-12)}

# Edge arrival at tap s from the source edge, at ff_cold with fine code 0 (10 %), and the
# output's crossing at ss_hot with fine code 7 for coarse value c: base and slope. Tap -1 is
# the last fine stage and tap s the end of the coarse chain's segment s.
TAP_EARLIEST = (54e-12, 10.8e-12)
OUTPUT_LATEST = (195e-12, 23e-12)

# Enables on (80 %) and off (0.3 V) after a code change, at ss_hot
ENABLE_ON = 150e-12
ENABLE_OFF = 150e-12
MARGIN = 10e-12

# A switched load pulls its node by charge sharing when it turns on, and the stage restores the
# node within this time after the change, counted to the next edge's earliest entry, to 0.1 ps
# of delay at ss_hot. A shorter wait read code 6 there 1.6 ps early.
FINE_SETTLE = {0: 10e-12, 1: 30e-12, 2: 50e-12}

# After the sweep, each boundary from the top is crossed down; the fine bits then move to the
# next boundary's upper side while the enables settle. The last code is then 7, whose edges
# have left the cell 0.2 ns after they start.
BOUNDARY_SPACING = 2 * UI
BOUNDARY_PHASE = UI / 2
TAIL = 0.35e-9

# Coarse changes move the enables, and the legs pass slow and partial edges while they ramp;
# stage edges are read outside this long after each.
COARSE_SETTLE = 0.25e-9

# A code's rising and falling delays agree by the cell's mirror symmetry; a gap beyond this
# shows an edge that met a code change, an error of the schedule rather than a figure.
PAIR_TOLERANCE = 0.5e-12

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

def linear(index, bounds):
    base, slope = bounds
    return base + slope * index


def fine_spacing(bit):
    """Time from an edge to a change of one fine bit, and from that edge to the next."""
    enter, leave = FINE_WINDOWS[bit]
    change = leave + MARGIN
    return change, max(UI, change + CODE_EDGE + FINE_SETTLE[bit] - enter)


def fine_clear():
    """Time from an edge to the moment that every fine bit may change behind it."""
    return max(leave for _, leave in FINE_WINDOWS.values()) + MARGIN


def coarse_gap(coarse):
    """Time from the last edge of coarse value coarse to the coarse step, and on to the next measured edge.

    The fine bits return to the first code at fine_clear() and the coarse bits step after that.
    One selection moves from tap coarse - 1 to tap coarse + 1. It must hold the old tap until
    the last edge has set the output; the next measured edge must find the old tap's enable off
    and the new one on when it reaches them, and the fine loads settled when it enters the cell.
    """
    step = max(linear(coarse, OUTPUT_LATEST), fine_clear() + CODE_EDGE) + MARGIN
    enter = min(enter for enter, _ in FINE_WINDOWS.values())
    launch = max(step + ENABLE_OFF + MARGIN - linear(coarse - 1, TAP_EARLIEST),
                 step + ENABLE_ON + MARGIN - linear(coarse + 1, TAP_EARLIEST),
                 step + CODE_EDGE + MARGIN - enter,
                 fine_clear() + CODE_EDGE + max(FINE_SETTLE.values()) - enter)
    return step, max(launch, UI)


def sweep_schedule():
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
            change, spacing = fine_spacing(bit)
            changes.append((launches[-1] + change, coarse * FINE + fine))
            launches.append(launches[-1] + spacing)
            measured[coarse * FINE + fine] = [len(launches) - 1]
        launches.append(launches[-1] + UI)
        measured[coarse * FINE + FINE_ORDER[-1]].append(len(launches) - 1)
        if coarse == COARSE - 1:
            break

        # Fine bits back, then the coarse step, with edges every UI up to the two that measure the new code
        step, launch = coarse_gap(coarse)
        last = launches[-1]
        changes.append((last + fine_clear(), coarse * FINE + FINE_ORDER[0]))
        changes.append((last + step, (coarse + 1) * FINE + FINE_ORDER[0]))
        running = int((launch - UI) // UI)
        launches += [last + launch - k * UI for k in range(running, -1, -1)]
        launches.append(launches[-1] + UI)
        measured[(coarse + 1) * FINE + FINE_ORDER[0]] = [len(launches) - 2, len(launches) - 1]

    # Down across every boundary from the top once the last measured edge has left, the fine
    # bits moving to the next boundary's upper side in between
    last = launches[-1]
    while launches[-1] + BOUNDARY_PHASE < last + linear(COARSE - 1, OUTPUT_LATEST) + MARGIN:
        launches.append(launches[-1] + UI)
    for boundary in range(CODES - FINE, 0, -FINE):
        for code in (boundary, boundary - 1):
            if code != changes[-1][1]:
                changes.append((launches[-1] + BOUNDARY_PHASE, code))
                for _ in range(round(BOUNDARY_SPACING / UI / 2)):
                    launches.append(launches[-1] + UI)
    for _ in range(3):
        launches.append(launches[-1] + UI)
    coarse_changes = [time for (time, code), (_, before) in zip(changes[1:], changes) if code // FINE != before // FINE]
    return launches, changes, measured, coarse_changes, launches[-1] + TAIL


def code_sources(changes, vdd):
    """PWL code pins from (time, code) changes; the first code holds from time 0."""
    lines = []
    for bit in range(BITS):
        level = vdd if (changes[0][1] >> bit) & 1 else 0.0
        points = [(0.0, level)]
        for time, code in changes[1:]:
            new = vdd if (code >> bit) & 1 else 0.0
            if new != level:
                points += [(time, level), (time + CODE_EDGE, new)]
                level = new
        lines.append(f"Vc{bit} c{bit} 0 {prbs.pwl_text(points)}")
    return "\n".join(lines)


def edge_points(launches, vdd):
    """A source that toggles at every launch time, starting low."""
    points = [(0.0, 0.0)]
    level = 0.0
    for time in launches:
        points += [(time, level), (time + SOURCE_EDGE, vdd - level)]
        level = vdd - level
    return points


def deck(corner, launches, changes, stop, max_step, raw, vectors, levels):
    vdd = corner["vdd"]
    points = edge_points(launches, vdd)
    complement = [(time, vdd - level) for time, level in points]
    start = " ".join(f"v(xdut.{net})={level:.4g}" for net, level in sorted(levels.items()))
    return "\n".join([
        f"* Deskew sweep at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {BENCH_CELLS}",
        f"Vsupply vdd 0 {vdd}",
        f"Vsrcp srcp 0 {prbs.pwl_text(points)}",
        f"Vsrcn srcn 0 {prbs.pwl_text(complement)}",
        code_sources(changes, vdd),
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


def simulate(corner, launches, changes, stop, vectors, levels):
    """Run the sweep, again with a shorter step limit if ngspice stalls; returns the vectors."""
    folder = corner["folder"]
    for attempt, scale in enumerate(RETRY_STEPS):
        try:
            spice.run(deck(corner, launches, changes, stop, MAX_STEP * scale, "sweep.raw", vectors, levels),
                      folder, "sweep", outputs=["sweep.raw"])
            break
        except spice.SimulationError:
            log = Path(folder) / "sweep.log"
            if attempt + 1 == len(RETRY_STEPS) or "timestep too small" not in log.read_text().lower():
                raise
            spice.progress(f"deskew: the sweep stalled, running it again with steps up to "
                           f"{MAX_STEP * RETRY_STEPS[attempt + 1] * 1e12:g} ps")
    table = read_raw(Path(folder) / "sweep.raw")
    if "time" not in table or table["time"][-1] < stop - 1e-12:
        raise spice.SimulationError("the sweep ended early")
    return table


# Measurements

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

    # Sweep every code, then step down across every boundary
    nets = data_nets(text)
    levels = chain_levels(text, vdd)
    launches, changes, measured, coarse_changes, stop = sweep_schedule()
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
    spice.progress(f"deskew: CPU {cpu_seconds() - started:.0f} s, of which sdly {strobe['cpu_s']:.0f} s and trim "
                   f"{trim['cpu_s']:.0f} s")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.progress(f"deskew: {error}")
        sys.exit(1)
