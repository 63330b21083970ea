"""Strobe path parts for the deskew and mismatch benches"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ranzel import measure, mismatch, prbs, spice  # noqa: E402
from ranzel.spice import cpu_seconds  # noqa: E402, F401

UI = 78.125e-12
PERIOD = 2 * UI
STEP = 1e-12
SOURCE_EDGE = 15e-12
CODE_EDGE = 15e-12
BENCH_CELLS = ROOT / "benches" / "bench_cells.sp"
CLOCK_LINE = ROOT / "spice" / "lane" / "clockline.sp"
OTHER_BITS = 7

# Trim of clkbuf: six bits, where code 32 loads both sides alike
TRIM_BITS = 6
TRIM_CODES = 2 ** TRIM_BITS
TRIM_NOMINAL = TRIM_CODES // 2

# Step limits, tried in turn while a run stops with "timestep too small"
STEP_LIMITS = (2e-12, 1.7e-12, 1.3e-12)

# Delay cell run
# The edge waits until the cells' plates have settled from their start, and the run stops
# once the slowest cell at code 63 (about 0.48 ns at ss_hot) has passed it.
DELAY_CHECK = 31
DELAY_LAUNCH = 120e-12
DELAY_STOP = DELAY_LAUNCH + 0.52e-9

# Duty-cycle run
# The gate opens within 0.2 ns of the start, the path takes up to 0.6 ns, and it reaches its
# steady state a period after its regular train of edges reaches the pins, its crossings a UI
# apart within REGULAR_SPREAD. The run then reads two periods from there, which hold four whole
# sampling intervals. The intervals repeat over two periods (-3.50, +3.36, -3.31 and +3.42 ps at
# ss_hot with seed 6), most likely through the first stage of the gate's counter, which the
# strobe toggles, and a shorter reading can miss the worst of them.
DUTY_CODE = 63
STROBE_START = 20e-12
DUTY_SKIP = 1
DUTY_CYCLES = 2
PATH_LONGEST = 0.6e-9
GATE_OPENS = 0.2e-9
REGULAR_SPREAD = 20e-12

# Each seed stops once it has read its periods after the clean run's regular train began, with
# READ_MARGIN on either side of the reading for the few ps by which mismatch moves the path.
READ_MARGIN = 20e-12

# Trim run
# A trim load that switches starts from the level that its plate had, and after a step of many
# bits the delays settle within 0.05 ps only in the third period at the slow corners, so each trim
# is held for four and read over its last two less half a UI.
TRIM_PERIODS = 4
TRIM_SKIP = 2


# Netlist structure

def read_subckts(text):
    """Subcircuits of a netlist: name -> (ports, [(instance, nets, model, parameters)])."""
    lines = spice.netlist_lines(text)
    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subckts[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            plain = [word.lower() for word in words[1:] if "=" not in word]
            parameters = " ".join(word for word in words[1:] if "=" in word)
            subckts[current][1].append((keyword, plain[:-1], plain[-1], parameters))
    return subckts


def delay_units(text):
    """The chain of sdly from its input stage on, cut into one unit for each code bit.

    A segment is an instance of a subcircuit with ports inp, inn, outp and outn; a loaded
    segment also has en, driven by an instance that touches code port c<bit>. A unit runs
    from the input of the first loaded segment of a bit to the input of the next unit, so it
    holds that bit's loaded segments and the unloaded ones behind them. Returns the units as
    [(bit, (net_p, net_n))] in chain order, the chain's nets from the input stage's outputs
    on (the cell's outputs left out), and the enable net of each bit.
    """
    subckts = read_subckts(text)
    if "sdly" not in subckts:
        raise spice.SimulationError("the netlist holds no sdly")
    ports, body = subckts["sdly"]
    codes = {port: int(port[1:]) for port in ports if re.fullmatch(r"c\d", port)}
    if sorted(codes.values()) != list(range(6)):
        raise spice.SimulationError(f"sdly has code ports {sorted(codes)}, expected c0 to c5")

    # Map each enable net to the code bit that drives it
    driven = {}
    for _, nets, model, _ in body:
        model_ports = subckts.get(model, ([], []))[0]
        bits = [codes[net] for net in nets if net in codes]
        if bits and "en" in model_ports:
            driven[nets[model_ports.index("en")]] = bits[0]

    segments = []
    for name, nets, model, _ in body:
        model_ports = subckts.get(model, ([], []))[0]
        if not {"inp", "inn", "outp", "outn"} <= set(model_ports):
            continue
        bit = None
        if "en" in model_ports:
            enable = nets[model_ports.index("en")]
            if enable not in driven:
                raise spice.SimulationError(f"sdly: no code bit drives {enable} of {name}")
            bit = driven[enable]
        inputs = (nets[model_ports.index("inp")], nets[model_ports.index("inn")])
        outputs = (nets[model_ports.index("outp")], nets[model_ports.index("outn")])
        segments.append((name, inputs, outputs, bit))
    if not any(segment[3] is not None for segment in segments):
        raise spice.SimulationError("sdly: no switched segments found")

    # Walk the chain from the segment that no other one feeds
    outputs = {segment[2][0] for segment in segments}
    heads = [segment for segment in segments if segment[1][0] not in outputs]
    if len(heads) != 1:
        raise spice.SimulationError("sdly: the segments do not form one chain")
    chain = heads
    while len(chain) < len(segments):
        following = [segment for segment in segments if segment[1][0] == chain[-1][2][0]]
        if len(following) != 1:
            raise spice.SimulationError("sdly: the segments do not form one chain")
        chain += following
    if set(chain[-1][2]) != {"outp", "outn"}:
        raise spice.SimulationError("sdly: the chain does not end at the outputs")

    # Cut the chain into one unit for each bit
    units = []
    for index, (_, inputs, _, bit) in enumerate(chain):
        if bit is None:
            continue
        if not units or units[-1][0] != bit or chain[index - 1][3] is None:
            if any(unit[0] == bit for unit in units):
                raise spice.SimulationError(f"sdly: the stages of bit {bit} are not in one run")
            units.append((bit, inputs))
    if sorted(unit[0] for unit in units) != list(range(6)):
        raise spice.SimulationError(f"sdly: runs for bits {[unit[0] for unit in units]}, expected one for each bit")
    nodes = [net for segment in chain for net in segment[2] if net not in ports]
    return units, [*chain[0][1], *nodes], {bit: net for net, bit in driven.items()}


def chain_levels(nodes, vdd):
    """Settled node voltages of the chain with the cell's true input low.

    nodes holds each stage's true and complement outputs in chain order, starting with the
    input stage's; every stage inverts.
    """
    if len(nodes) % 2:
        raise ValueError("need a true and a complement net for every stage")
    levels = {}
    for stage in range(len(nodes) // 2):
        high = stage % 2 == 0
        levels[nodes[2 * stage]] = vdd if high else 0.0
        levels[nodes[2 * stage + 1]] = 0.0 if high else vdd
    return levels


# Decks

def header(corner, title, netlist=None, seed=None):
    # ngspice keeps the first seed option in a deck, and the corner header holds one already,
    # so a mismatch seed goes ahead of the header.
    lines = [f"* {title} at {corner['name']}"]
    if seed is not None:
        lines.append(mismatch.seed_option(seed))
    lines += [
        f".include {corner['header']}",
        f".include {netlist or corner['netlist']}",
        f".include {CLOCK_LINE}",
        f".include {BENCH_CELLS}",
    ]
    return "\n".join(lines)


def control(vectors, stop, probes, longest_step):
    # Start from the initial conditions instead of an operating point, which takes longer
    # than the transient on these latches and chains and often needs source stepping.
    return "\n".join([
        ".options method=trap rshunt=1e9",
        f".tran {STEP:g} {stop:.6e} 0 {longest_step:g} uic",
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        *[f"let {name} = {expression}" for name, expression in probes.items()],
        "wrdata wave.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ])


def simulate(deck, folder, name, vectors, stop, probes=None, limits=STEP_LIMITS):
    """Run a deck and read its vectors, retrying a stalled run with a shorter step limit.

    Returns the table and the CPU seconds of the runs.
    """
    before = cpu_seconds()
    folder = Path(folder) / name
    for attempt, limit in enumerate(limits):
        try:
            spice.run(deck + "\n" + control(vectors, stop, probes or {}, limit), folder, name,
                      outputs=["wave.txt"])
            break
        except spice.SimulationError:
            log = folder / f"{name}.log"
            stalled = log.is_file() and "timestep too small" in log.read_text().lower()
            if not stalled or attempt + 1 == len(limits):
                raise
            spice.progress(f"  {name} stalled, running it again with steps up to {limits[attempt + 1] * 1e12:g} ps")
    table = spice.load_wrdata(folder / "wave.txt", [name_of(vector) for vector in vectors], stop)
    return table, cpu_seconds() - before


def name_of(vector):
    match = re.fullmatch(r"v\((.*)\)", vector)
    return match[1] if match else vector


def breakless(points):
    """A behavioural source's PWL of time from (time, value) points, which sets no breakpoints.

    A PWL source sets a breakpoint at every corner, and ngspice cuts the step to a tenth after
    each one. The function carries its last slope on past its last point, so the last value is
    repeated a second later to hold it.
    """
    times = [time for time, _ in points]
    if not points or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("need points at rising times")
    points = list(points) + [(points[-1][0] + 1.0, points[-1][1])]
    pairs = [f"{time:.10g}, {value:.10g}" for time, value in points]
    rows = [", ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "pwl(time,\n+ " + ",\n+ ".join(rows) + ")"


def toggles(launches, vdd, first=0.0):
    """A source that toggles at every launch time, starting at first."""
    points = [(0.0, first)]
    level = first
    for time in launches:
        points += [(time, level), (time + SOURCE_EDGE, vdd - level)]
        level = vdd - level
    return points


def complement(points, vdd):
    return [(time, vdd - level) for time, level in points]


def code_sources(name, bits, changes, vdd):
    """PWL sources name0.. from (time, code) changes; the first code holds from time 0."""
    lines = []
    for bit in range(bits):
        level = vdd if (changes[0][1] >> bit) & 1 else 0.0
        points = [(0.0, level)]
        for time, code in changes[1:]:
            new = vdd if (code >> bit) & 1 else 0.0
            if new != level:
                points += [(time, level), (time + CODE_EDGE, new)]
                level = new
        lines.append(f"V{name}{bit} {name}{bit} 0 {prbs.pwl_text(points)}")
    return "\n".join(lines)


def trim_nets(trim):
    return " ".join("vdd" if (trim >> bit) & 1 else "0" for bit in range(TRIM_BITS))


def trim_ports(text):
    """The trim ports of clkbuf in a netlist, which must be t0 up to the bench's last trim bit."""
    subckts = read_subckts(text)
    if "clkbuf" not in subckts:
        raise spice.SimulationError("the netlist holds no clkbuf")
    ports = [port for port in subckts["clkbuf"][0] if re.fullmatch(r"t\d+", port)]
    expected = [f"t{bit}" for bit in range(TRIM_BITS)]
    if ports != expected:
        raise spice.SimulationError(f"clkbuf has trim ports {', '.join(ports) or 'none'}, expected t0 to "
                                    f"t{TRIM_BITS - 1}")
    return ports


# Measurements

def code_figures(delays):
    """Range, largest and smallest step of a delay table in code order."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("need a finite delay for at least two codes")
    steps = np.diff(delays)
    return {
        "range": float(delays[-1] - delays[0]),
        "step_max": float(steps.max()),
        "step_min": float(steps.min()),
        "step_max_code": int(np.argmax(steps)),
        "step_min_code": int(np.argmin(steps)),
    }


def slowest_edge(time, waves, vdd):
    """The slowest 20-80 % edge over several nodes, and the node that has it."""
    worst, where = 0.0, None
    for name, wave in waves.items():
        rises, falls = measure.edges(time, wave, 0.0, vdd)
        both = np.concatenate([rises, falls])
        if both.size == 0:
            raise spice.SimulationError(f"{name} made no complete edge")
        if both.max() > worst:
            worst, where = float(both.max()), name
    return worst, where


def duty_errors(time, clock, clockb, level, after):
    """Errors against one UI of the sampling intervals and of the high phases, after a moment.

    The rising-edge samplers take clk's rising edges and the falling-edge samplers clkb's, so
    the sampling intervals run from a rising clk to the next rising clkb and back; they are
    the strobe's duty cycle as the samplers see it. Returns the worst sampling-interval error
    and the worst high-phase error (signed, largest magnitude), and the mean error of each of
    the four kinds.
    """
    rise, rise_senses = measure.crossings(time, clock, level)
    fall, fall_senses = measure.crossings(time, clockb, level)
    rise, rise_senses = rise[rise > after], rise_senses[rise > after]
    fall, fall_senses = fall[fall > after], fall_senses[fall > after]
    clock_up, clockb_up = rise[rise_senses > 0], fall[fall_senses > 0]
    if clock_up.size == 0 or clockb_up.size == 0:
        raise spice.SimulationError("a sampler clock made no rising edge")
    kinds = {
        "clk_to_clkb": following(clock_up, clockb_up, PERIOD),
        "clkb_to_clk": following(clockb_up, clock_up, PERIOD),
        "clk_high": high_phases(rise, rise_senses),
        "clkb_high": high_phases(fall, fall_senses),
    }
    means = {}
    worst = {"interval": 0.0, "high": 0.0}
    for kind, values in kinds.items():
        if values.size == 0:
            raise spice.SimulationError(f"no {kind.replace('_', ' ')} interval was measured")
        errors = values - UI
        means[kind] = float(errors.mean())
        largest = float(errors[np.argmax(np.abs(errors))])
        group = "high" if kind.endswith("high") else "interval"
        if abs(largest) > abs(worst[group]):
            worst[group] = largest
    return worst["interval"], worst["high"], means


def following(starts, ends, limit):
    """Time from each start to the first end after it, where one lies within limit."""
    found = []
    for start in starts:
        index = np.searchsorted(ends, start, side="right")
        if index < ends.size and ends[index] - start < limit:
            found.append(ends[index] - start)
    return np.array(found)


def high_phases(times, senses):
    return np.array([end - start for start, end, sense in zip(times[:-1], times[1:], senses[:-1]) if sense > 0])


def clock_skew(time, clock, clockb, level, start, stop):
    """Mean time of clk's crossings less that of the nearest opposite crossings of clkb, in a window.

    The rising and the falling crossings are averaged apart and then together, so a window that
    holds more of one sense than the other gives both the same weight.
    """
    rise, rise_senses = measure.crossings(time, clock, level)
    fall, fall_senses = measure.crossings(time, clockb, level)
    skews = {1: [], -1: []}
    for moment, sense in zip(rise, rise_senses):
        if not start < moment <= stop:
            continue
        partners = fall[fall_senses == -sense]
        if partners.size == 0:
            continue
        nearest = partners[np.argmin(np.abs(partners - moment))]
        if abs(nearest - moment) < UI / 2:
            skews[int(np.sign(sense))].append(moment - nearest)
    if not skews[1] or not skews[-1]:
        raise spice.SimulationError(f"no rising or no falling clk edge with a clkb partner between "
                                    f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float((np.mean(skews[1]) + np.mean(skews[-1])) / 2)


def sampling_skew(time, clock, clockb, level, start, stop):
    """How much later clk's rising edges come than halfway between clkb's, in a window.

    The samplers fire on the rising edges of clk and of clkb. Each pair of rising edges in
    the window less than a period apart gives the trim as the samplers see it, clk late by d
    when clkb follows it by UI - d or leads it by UI + d. The pairs where clkb follows and
    those where it leads are averaged apart and then together, so that a window that holds
    more of one kind does not tilt the figure by the duty-cycle error.
    """
    rise, rise_senses = measure.crossings(time, clock, level)
    fall, fall_senses = measure.crossings(time, clockb, level)
    clock_up = rise[(rise > start) & (rise <= stop) & (rise_senses > 0)]
    clockb_up = fall[(fall > start) & (fall <= stop) & (fall_senses > 0)]
    following, leading = [], []
    for moment in clock_up:
        apart = clockb_up - moment
        apart = apart[np.abs(apart) < PERIOD * 0.75]
        following += [UI - gap for gap in apart if gap > 0]
        leading += [-gap - UI for gap in apart if gap <= 0]
    if not following or not leading:
        raise spice.SimulationError(f"no rising clkb edge both after and before a rising clk edge between "
                                    f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float((np.mean(following) + np.mean(leading)) / 2)


# Strobe delay cell

def delay_deck(corner, title, cells, sources):
    """Header, supply and the lines that every strobe delay run shares."""
    return "\n".join([
        header(corner, title),
        f"Vsupply vdd 0 {corner['vdd']}",
        sources,
        cells,
    ])


def delay_cell(name, inputs, outputs, codes):
    """One sdly driven by the bench buffers as by the strobe gate's 8-fin outputs, loaded by clkbuf."""
    source_p, source_n = inputs
    out_p, out_n = outputs
    return "\n".join([
        f"X{name}p {source_p} {name}_ip vdd 0 bench_buffer first=3 second=8",
        f"X{name}n {source_n} {name}_in vdd 0 bench_buffer first=3 second=8",
        f"X{name} {name}_ip {name}_in {codes} {out_p} {out_n} vdd 0 sdly",
        f"X{name}_buffer {out_p} {out_n} {trim_nets(TRIM_NOMINAL)} {name}_clk {name}_clkb vdd 0 clkbuf",
        f"X{name}_line_clk {name}_clk {name}_clk_tap {name}_clk_far 0 clockline cfar={{3.5f*cscale}}",
        f"X{name}_line_clkb {name}_clkb {name}_clkb_tap {name}_clkb_far 0 clockline cfar={{3.5f*cscale}}",
        f"C{name}_tap_clk {name}_clk_tap 0 {{0.5f*cscale}}",
        f"C{name}_tap_clkb {name}_clkb_tap 0 {{0.5f*cscale}}",
        f"C{name}_ip {name}_ip 0 {{cwire*cscale}}",
        f"C{name}_in {name}_in 0 {{cwire*cscale}}",
    ])


def alternating_codes(bits):
    """The two codes that turn every other run on, in chain order."""
    first = sum(1 << int(bit) for index, bit in enumerate(bits) if index % 2 == 0)
    return first, (2 ** len(bits) - 1) ^ first


def sdly_figures(corner, folder):
    """Range, steps and the slowest stage edge of sdly over all 64 codes.

    One edge runs through five cells, each driven as by the strobe gate's outputs and loaded
    by clkbuf, from their settled levels: at code 0, at code 63, at the two codes that turn
    every other run on, and at code 31. A run's delay (its loaded stages and the unloaded
    stage behind them) depends on its own loads and, through the edge that it receives, a
    little on the run ahead, so the first four cells time every run in all four states of
    itself and the run ahead. The delay of every code is composed from those, and the cell at
    code 31 checks the composition. The slowest edge is that of every stage at code 63, where
    every load is on.
    """
    started = cpu_seconds()
    vdd = corner["vdd"]
    folder = Path(folder)
    units, nodes, enables = delay_units(Path(corner["netlist"]).read_text())
    bits = np.array([bit for bit, _ in units])
    codes = (0, 63, *alternating_codes(bits), DELAY_CHECK)

    # One edge through five cells
    points = toggles([DELAY_LAUNCH], vdd)
    sources = "\n".join([f"Vsp src_p 0 {prbs.pwl_text(points)}",
                         f"Vsn src_n 0 {prbs.pwl_text(complement(points, vdd))}"])
    cells, probes = [], {}
    for code in codes:
        name = f"c{code}"
        code_nets = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(6))
        cells.append(delay_cell(name, ("src_p", "src_n"), (f"{name}_op", f"{name}_on"), code_nets))

        # Start every stage at its settled level, because a chain started from 0 V settles
        # only as slowly as an edge runs through it.
        levels = {f"x{name}.{net}": level for net, level in chain_levels(nodes, vdd).items()}
        levels.update({f"x{name}.{net}": vdd * ((code >> bit) & 1) for bit, net in enables.items()})
        levels.update({f"x{name}p.m": vdd, f"x{name}n.m": 0.0, f"{name}_ip": 0.0, f"{name}_in": vdd})
        cells.append(".ic " + " ".join(f"v({net})={level:g}" for net, level in levels.items()))
        probes[f"{name}_in"] = f"v({name}_ip)-v({name}_in)"
        for index, (_, (net_p, net_n)) in enumerate(units):
            probes[f"{name}_unit{index}"] = f"v(x{name}.{net_p})-v(x{name}.{net_n})"
        probes[f"{name}_out"] = f"v({name}_op)-v({name}_on)"
    edges = [f"v(xc63.{node})" for node in nodes] + ["v(c63_op)", "v(c63_on)"]
    spice.progress(f"sdly at {corner['name']}: one edge through cells at codes "
                   f"{', '.join(map(str, codes))}, {len(units)} runs and {len(edges)} stage nodes")
    deck = delay_deck(corner, "strobe delay codes", "\n".join(cells), sources)
    table, cpu = simulate(deck, folder, "sdly_codes", list(probes) + edges, DELAY_STOP, probes)
    time = table["time"]

    # Crossing times of the edge at every run of every cell
    crossed = {}
    for code in codes:
        names = [f"c{code}_in"] + [f"c{code}_unit{index}" for index in range(len(units))] + [f"c{code}_out"]
        crossed[code] = np.array([single_crossing(time, table[name], DELAY_LAUNCH, name) for name in names])
    delays = compose_delays({code: crossed[code] for code in codes[:4]}, bits)
    direct = crossed[DELAY_CHECK][-1] - crossed[DELAY_CHECK][0]
    error = delays[DELAY_CHECK] - direct

    figures = code_figures(delays)
    edge, node = slowest_edge(time, {name_of(vector): table[name_of(vector)] for vector in edges}, vdd)
    weights = {int(bit): delays[1 << int(bit)] - delays[0] for bit in bits}
    spice.progress(f"  delay {delays[0] * 1e12:.1f} ps at code 0 and {delays[-1] * 1e12:.1f} ps at code 63, "
                   f"composed against direct at code {DELAY_CHECK} {error * 1e12:+.2f} ps, {cpu:.1f} s")
    spice.progress("  weight of each bit: " + ", ".join(f"{bit} {weights[bit] * 1e12:.2f}" for bit in sorted(weights))
                   + " ps")
    spice.progress(f"  largest step {figures['step_max'] * 1e12:.2f} ps from code {figures['step_max_code']}, "
                   f"smallest {figures['step_min'] * 1e12:.2f} ps from code {figures['step_min_code']}, "
                   f"slowest edge {edge * 1e12:.1f} ps at {node}")
    (folder / "sdly_delays.csv").write_text("code,delay_ps\n" + "".join(
        f"{code},{delay * 1e12:.3f}\n" for code, delay in enumerate(delays)))
    return {
        "range_ps": figures["range"] * 1e12,
        "step_max_ps": figures["step_max"] * 1e12,
        "step_min_ps": figures["step_min"] * 1e12,
        "sdly_edge_ps": edge * 1e12,
        "delay_min_ps": float(delays[0]) * 1e12,
        "composition_error_ps": abs(float(error)) * 1e12,
        "cpu_s": cpu_seconds() - started,
    }


def single_crossing(time, wave, after, name):
    """The one zero crossing of a differential node after a moment."""
    times, _ = measure.crossings(time, wave, 0.0)
    times = times[times > after]
    if times.size != 1:
        raise spice.SimulationError(f"{name} crossed {times.size} times after the launch, expected once")
    return float(times[0])


def compose_delays(crossed, bits):
    """Delay of every code from one edge's crossing times at each run, in four cells.

    crossed maps a code to the crossings at the cell's input, every run's input and the
    cell's output, in chain order; bits holds the code bit of each run. Among the codes, every
    run after the first must appear in all four states of itself and the run ahead, and the
    first in both of its own. Each run's delay is taken from the cell whose states match.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or len(set(bits.tolist())) != bits.size:
        raise ValueError("need one run for each of distinct bits")
    runs = {}
    leads = []
    for code, times in crossed.items():
        times = np.asarray(times, dtype=float)
        if times.shape != (bits.size + 2,):
            raise ValueError(f"code {code}: need the input, one crossing for each run and the output")
        if np.any(np.diff(times) <= 0):
            raise ValueError(f"code {code}: crossings must follow the chain order")
        leads.append(times[1] - times[0])
        states = (code >> bits) & 1
        for index in range(bits.size):
            ahead = int(states[index - 1]) if index else 0
            runs.setdefault((index, int(states[index]), ahead), []).append(times[index + 2] - times[index + 1])
    if np.ptp(leads) > 0.5e-12:
        raise ValueError("the stage ahead of the runs must not depend on the code")
    for index in range(bits.size):
        for state in (0, 1):
            for ahead in ((0, 1) if index else (0,)):
                if (index, state, ahead) not in runs:
                    raise ValueError(f"run {index} is never timed {'on' if state else 'off'} behind a run "
                                     f"{'on' if ahead else 'off'}")
    table = {key: float(np.mean(values)) for key, values in runs.items()}
    codes = np.arange(2 ** (int(bits.max()) + 1))
    delays = np.full(codes.size, float(np.mean(leads)))
    for code in codes:
        states = (code >> bits) & 1
        for index in range(bits.size):
            ahead = int(states[index - 1]) if index else 0
            delays[code] += table[index, int(states[index]), ahead]
    return delays


# Clock-pin loads

PIN_SETTLE = 0.25e-9
PIN_CYCLES = 3
pin_cache = {}


def pin_charges(corner, folder):
    """Charge per strobe cycle into one bit's clk and clkb pins and into the divider's, at the corner.

    Both samplers and a deser take PRBS7 data and the bench's clocks, and the divider runs.
    The figures stand in for the 16 sampler pins and the divider as the lane loads the buffer.
    Returns {"bit": charge, "divider": charge} and CPU seconds; a second call at the same
    corner and folder returns the first result at no cost.
    """
    key = (corner["name"], str(folder))
    if key in pin_cache:
        return pin_cache[key], 0.0
    vdd = corner["vdd"]
    stop = PIN_SETTLE + PIN_CYCLES * PERIOD
    count = int(np.ceil(stop / UI)) + 2
    strobe = prbs.clock_bits(count)
    data = prbs.prbs7(count)

    def wave(bits):
        return prbs.pwl_text(prbs.pwl(bits, UI, SOURCE_EDGE, 0.0, vdd))

    deck = "\n".join([
        header(corner, "clock-pin charge"),
        f"Vsupply vdd 0 {vdd}",
        f"Vclk clk_src 0 {wave(strobe)}",
        f"Vclkb clkb_src 0 {wave(1 - strobe)}",
        "Xclk clk_src clk vdd 0 bench_buffer second=16",
        "Xclkb clkb_src clkb vdd 0 bench_buffer second=16",
        f"Vdp dp_src 0 {wave(data)}",
        f"Vdn dn_src 0 {wave(1 - data)}",
        "Xdp dp_src dp vdd 0 bench_buffer",
        "Xdn dn_src dn vdd 0 bench_buffer",
        "Vbit_clk clk bit_clk 0",
        "Vbit_clkb clkb bit_clkb 0",
        "Vdiv_clk clk div_clk 0",
        "Vdiv_clkb clkb div_clkb 0",
        "Vrst rst 0 0",
        "Xdiv div_clk div_clkb rst c2 c2b c4 c4b c8 vdd 0 clkdiv",
        "Xrise dp dn bit_clk qe qeb vdd 0 sampler",
        "Xfall dp dn bit_clkb qo qob vdd 0 sampler",
        "Xdes qe qo bit_clk bit_clkb c2 c2b c4 c4b d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 deser",
        *[f"Xd{k} d{k} vdd 0 bench_flop_input" for k in range(8)],
        "Cc8 c8 0 {cline*cscale}",  # rdclk: one slice of line to the logic
    ])
    names = ["i(vbit_clk)", "i(vbit_clkb)", "i(vdiv_clk)", "i(vdiv_clkb)"]
    table, cpu = simulate(deck, folder, "pin_charge", names, stop, limits=(4e-12, 3e-12, 2e-12))
    charge = {
        "bit": max(positive_charge(table, "i(vbit_clk)", PIN_SETTLE, stop, PIN_CYCLES),
                   positive_charge(table, "i(vbit_clkb)", PIN_SETTLE, stop, PIN_CYCLES)),
        "divider": max(positive_charge(table, "i(vdiv_clk)", PIN_SETTLE, stop, PIN_CYCLES),
                       positive_charge(table, "i(vdiv_clkb)", PIN_SETTLE, stop, PIN_CYCLES)),
    }
    if not all(value > 0 for value in charge.values()):
        raise spice.SimulationError(f"clock-pin charge run: no charge flowed ({charge})")
    pin_cache[key] = charge
    return charge, cpu


def positive_charge(table, name, start, stop, cycles):
    """Charge per strobe cycle that flows through an ammeter into its pins while the line rises."""
    keep = (table["time"] >= start) & (table["time"] <= stop)
    current = np.clip(table[name][keep], 0.0, None)
    return float(np.trapezoid(current, table["time"][keep]) / cycles)


def clock_loads(charge, vdd):
    """The buffer's loads: the clock lines with seven bits' pins at the far end and D3's at the tap."""
    far = OTHER_BITS * charge["bit"] / vdd
    tap = charge["bit"] / vdd
    divider = charge["divider"] / vdd
    return "\n".join([
        f"Xline_clk clk clk_tap clk_far 0 clockline cfar={far:.5g}",
        f"Xline_clkb clkb clkb_tap clkb_far 0 clockline cfar={far:.5g}",
        f"Ctap_clk clk_tap 0 {tap:.5g}",
        f"Ctap_clkb clkb_tap 0 {tap:.5g}",
        f"Cdivider_clk clk 0 {divider:.5g}",
        f"Cdivider_clkb clkb 0 {divider:.5g}",
    ])


# Trim

def trim_spans(sampling, nominal=TRIM_NOMINAL):
    """How far the trim moves clk's rising edge earlier and later than at the nominal code.

    sampling holds, in code order, how much later clk rises than halfway between clkb's rising
    edges. A higher code delays clk, so the early span runs from the nominal code down to code 0
    and the late span up to the last code; a trim that runs the other way gives negative spans.
    """
    sampling = np.asarray(sampling, dtype=float)
    if (sampling.ndim != 1 or nominal != int(nominal) or not 0 < nominal < sampling.size - 1
            or not np.all(np.isfinite(sampling))):
        raise ValueError(f"need a finite figure for every code on both sides of code {nominal}")
    nominal = int(nominal)
    return float(sampling[nominal] - sampling[0]), float(sampling[-1] - sampling[nominal])


def largest_step(*tables):
    """The largest change between adjacent codes, in either direction, over several tables in code order."""
    steps = []
    for table in tables:
        table = np.asarray(table, dtype=float)
        if table.ndim != 1 or table.size < 2 or not np.all(np.isfinite(table)):
            raise ValueError("need a finite figure for at least two codes")
        steps.append(np.abs(np.diff(table)))
    if not steps:
        raise ValueError("no table given")
    return float(max(step.max() for step in steps))


def trim_figures(corner, folder):
    """Span and steps of the clkbuf trim: clk's edges against clkb's at the sampler pins, over every code.

    A 6.4 GHz clock runs through the buffer, from the bench buffers as from the strobe delay
    cell's 32-fin outputs, while the trim steps every TRIM_PERIODS periods, and each trim is read once
    its step has reached the pins. The skew is the mean of clk's crossings less clkb's
    opposite crossings, so it grows as the trim delays clk; the sampling figures take the
    rising edges alone, on which the samplers fire. Both are against the nominal code.
    """
    started = cpu_seconds()
    vdd = corner["vdd"]
    folder = Path(folder)
    ports = trim_ports(Path(corner["netlist"]).read_text())
    charge, cpu_pins = pin_charges(corner, folder)
    hold = TRIM_PERIODS * PERIOD
    start = 0.3e-9
    stop = start + TRIM_CODES * hold
    count = int(np.ceil(stop / UI)) + 2
    clock = prbs.clock_bits(count)
    changes = [(0.0, 0)] + [(start + trim * hold - UI / 2, trim) for trim in range(1, TRIM_CODES)]
    deck = "\n".join([
        header(corner, "clkbuf trim"),
        f"Vsupply vdd 0 {vdd}",
        f"Vsp src_p 0 {prbs.pwl_text(prbs.pwl(clock, UI, SOURCE_EDGE, 0.0, vdd))}",
        f"Vsn src_n 0 {prbs.pwl_text(prbs.pwl(1 - clock, UI, SOURCE_EDGE, 0.0, vdd))}",
        "Xsp src_p inp vdd 0 bench_buffer first=8 second=32",
        "Xsn src_n inn vdd 0 bench_buffer first=8 second=32",
        code_sources("t", TRIM_BITS, changes, vdd),
        f"Xbuffer inp inn {' '.join(ports)} clk clkb vdd 0 clkbuf",
        clock_loads(charge, vdd),
    ])
    spice.progress(f"trim at {corner['name']}: {TRIM_CODES} codes, {TRIM_PERIODS} strobe periods each")
    table, cpu = simulate(deck, folder, "trim", ["v(clk_tap)", "v(clkb_tap)"], stop)
    time = table["time"]

    # Read each trim once it has settled
    windows = [(start + trim * hold + TRIM_SKIP * PERIOD, start + (trim + 1) * hold - UI / 2)
               for trim in range(TRIM_CODES)]
    skews = np.array([clock_skew(time, table["clk_tap"], table["clkb_tap"], vdd / 2, *window) for window in windows])
    sampling = np.array([sampling_skew(time, table["clk_tap"], table["clkb_tap"], vdd / 2, *window)
                         for window in windows])
    nominal = skews[TRIM_NOMINAL]
    skews = skews - nominal
    steps = np.diff(skews)
    sampling_nominal = sampling[TRIM_NOMINAL]
    sampling = sampling - sampling_nominal
    sampling_steps = np.diff(sampling)
    early, late = trim_spans(sampling, TRIM_NOMINAL)
    (folder / "trim.csv").write_text("code,skew_ps,sampling_ps\n" + "".join(
        f"{code},{skew * 1e12:.3f},{rising * 1e12:.3f}\n" for code, (skew, rising) in enumerate(zip(skews, sampling))))
    spice.progress(f"  clk less clkb at each trim, against trim {TRIM_NOMINAL}: " +
                   " ".join(f"{skew * 1e12:+.2f}" for skew in skews) + " ps")
    spice.progress(f"  steps {steps.min() * 1e12:.2f} to {steps.max() * 1e12:.2f} ps, clk less clkb at trim "
                   f"{TRIM_NOMINAL} {nominal * 1e12:+.2f} ps, {cpu + cpu_pins:.1f} s")
    spice.progress(f"  rising clk against rising clkb at each trim, against trim {TRIM_NOMINAL}: " +
                   " ".join(f"{skew * 1e12:+.2f}" for skew in sampling) + " ps")
    spice.progress(f"  rising edges: {early * 1e12:.2f} ps earlier and {late * 1e12:.2f} ps later than at trim "
                   f"{TRIM_NOMINAL}, steps {sampling_steps.min() * 1e12:.2f} to {sampling_steps.max() * 1e12:.2f} ps")
    return {
        "trim_range_ps": float(skews[-1] - skews[0]) * 1e12,
        "trim_low_ps": float(skews[0]) * 1e12,
        "trim_high_ps": float(skews[-1]) * 1e12,
        "trim_step_max_ps": largest_step(skews, sampling) * 1e12,
        "trim_step_min_ps": float(min(steps.min(), sampling_steps.min())) * 1e12,
        "trim_nominal_skew_ps": float(nominal) * 1e12,
        "trim_span_early_ps": early * 1e12,
        "trim_span_late_ps": late * 1e12,
        "sampling_range_ps": float(sampling[-1] - sampling[0]) * 1e12,
        "sampling_step_max_ps": float(sampling_steps.max()) * 1e12,
        "sampling_step_min_ps": float(sampling_steps.min()) * 1e12,
        "sampling_nominal_ps": float(sampling_nominal) * 1e12,
        "cpu_s": cpu_seconds() - started,
    }


# Duty cycle at the sampler pins

def path_deck(corner, title, netlist, seed, charge, stop):
    """The strobe path from c2c to the sampler pins with the gate open, sdly at its last code."""
    vdd = corner["vdd"]
    count = int(np.ceil(stop / UI)) + 2
    strobe = prbs.clock_bits(count)
    codes = " ".join("vdd" if (DUTY_CODE >> bit) & 1 else "0" for bit in range(6))
    true = prbs.pwl(strobe, UI, SOURCE_EDGE, 0.0, vdd, start=STROBE_START)
    return "\n".join([
        header(corner, title, netlist, seed),
        f"Vsupply vdd 0 {vdd}",
        f"Bsp src_p 0 v = {breakless([(0.0, true[0][1])] + true)}",
        f"Bsn src_n 0 v = {breakless([(0.0, vdd - true[0][1])] + complement(true, vdd))}",
        "Xsp src_p ip vdd 0 bench_buffer",
        "Xsn src_n in vdd 0 bench_buffer",
        "Xc2c ip in cp cn vdd 0 c2c",
        "Xgate cp cn vdd gp gn alive vdd 0 stbgate",
        f"Xdly gp gn {codes} sp sn vdd 0 sdly",
        f"Xbuffer sp sn {trim_nets(TRIM_NOMINAL)} clk clkb vdd 0 clkbuf",
        clock_loads(charge, vdd),
        "Xalive alive vdd 0 bench_flop_input",
        *[f"C{net} {net} 0 {{cwire*cscale}}" for net in ("cp", "cn", "gp", "gn", "sp", "sn")],
    ])


def regular_start(times):
    """The first of a clock's crossings from which every crossing follows the last by a UI, within REGULAR_SPREAD."""
    times = np.asarray(times, dtype=float)
    irregular = np.flatnonzero(np.abs(np.diff(times) - UI) > REGULAR_SPREAD)
    first = irregular[-1] + 1 if irregular.size else 0
    if times.size - first < 3:
        raise spice.SimulationError("the strobe at the pins never settled into a train a UI apart")
    return float(times[first])


def read_window(train, stop):
    """Start of the reading: a period after the regular train began, less READ_MARGIN.

    The run must have gone on for the whole reading after that.
    """
    window = train + DUTY_SKIP * PERIOD - READ_MARGIN
    if stop < window + DUTY_CYCLES * PERIOD + 2 * READ_MARGIN:
        raise spice.SimulationError(f"the strobe's regular train began at {train * 1e9:.3f} ns, too late to read "
                                    f"{DUTY_CYCLES} periods by {stop * 1e9:.3f} ns")
    return window


def strobe_duty_cycle(corner, folder, seeds=(), steady=None):
    """Duty-cycle error at the sampler clock pins through c2c, stbgate, sdly and clkbuf.

    The error is the largest deviation from one UI of the sampling intervals (rising clk to
    rising clkb and back) in the path's steady state, with sdly at code 63 and the trim at its
    nominal code; the high phases of clk and clkb are reported beside it. With no seeds the
    path has no mismatch; otherwise every transistor carries a threshold shift drawn by the
    mismatch writer at each seed, and the worst seed counts. A run stops once the path has had
    time to pass its first edge and read its periods, or, given steady (where a clean run's
    regular train began at the pins), once it has read them after that. Returns both worst
    errors in ps, the error of each seed, where the last run's regular train began, and CPU
    seconds.
    """
    started = cpu_seconds()
    vdd = corner["vdd"]
    folder = Path(folder)
    charge, _ = pin_charges(corner, folder)
    start = STROBE_START + GATE_OPENS + PATH_LONGEST if steady is None else steady
    stop = start + (DUTY_SKIP + DUTY_CYCLES) * PERIOD + 2 * READ_MARGIN
    text = Path(corner["netlist"]).read_text()
    errors, highs = {}, {}
    for seed in list(seeds) or [None]:
        if seed is None:
            netlist, label = None, "no mismatch"
        else:
            shifted, count = mismatch.with_mismatch(text)
            netlist = folder / f"cells_seed{seed}.spice"
            netlist.write_text(shifted)
            label = f"seed {seed}, {count} transistors shifted"
        name = "duty" if seed is None else f"duty_seed{seed}"
        deck = path_deck(corner, f"strobe duty cycle, {label}", netlist, seed, charge, stop)
        table, cpu = simulate(deck, folder, name, ["v(clk_tap)", "v(clkb_tap)"], stop)
        time = table["time"]

        # Read from a period after the regular train reached the pins
        crossed = measure.crossings(time, table["clk_tap"], vdd / 2)[0]
        train = regular_start(crossed[crossed > STROBE_START])
        window = read_window(train, stop)
        interval, high, means = duty_errors(time, table["clk_tap"], table["clkb_tap"], vdd / 2, window)
        errors[seed], highs[seed] = interval, high
        spice.progress(f"duty cycle at {corner['name']}, {label}: sampling interval {interval * 1e12:+.2f} ps "
                       f"(clk to clkb {means['clk_to_clkb'] * 1e12:+.2f}, clkb to clk "
                       f"{means['clkb_to_clk'] * 1e12:+.2f}), high phase {high * 1e12:+.2f} ps (clk "
                       f"{means['clk_high'] * 1e12:+.2f}, clkb {means['clkb_high'] * 1e12:+.2f}), regular from "
                       f"{train * 1e9:.3f} ns, {cpu:.1f} s")
    seed, worst = worst_seed(errors)
    _, worst_high = worst_seed(highs)
    if seeds:
        spice.progress(f"duty cycle at {corner['name']}: worst seed {seed}, {worst * 1e12:+.2f} ps")
    return {
        "duty_error_ps": abs(worst) * 1e12,
        "high_phase_error_ps": abs(worst_high) * 1e12,
        "errors_ps": {key: value * 1e12 for key, value in errors.items()},
        "steady": train,
        "cpu_s": cpu_seconds() - started,
    }


def worst_seed(errors):
    """The seed whose error has the largest magnitude, and that error."""
    if not errors:
        raise ValueError("no seed was run")
    for seed, value in errors.items():
        if value is None or not np.isfinite(value):
            raise ValueError(f"seed {seed} has no error")
    seed = max(errors, key=lambda key: abs(errors[key]))
    return seed, errors[seed]
