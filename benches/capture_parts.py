"""Capture and clocking bench parts"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from driver import cpu_seconds  # noqa: E402, F401
from ranzel import measure, prbs, spice  # noqa: E402

UI = 78.125e-12
PERIOD = 2 * UI
STEP = 1e-12
SOURCE_EDGE = 10e-12
OTHER_BITS = 7
STROBE_START = 50e-12

BENCH_CELLS = ROOT / "benches" / "bench_cells.sp"

CLOCK_LINES = ("clk", "clkb", "c2", "c2b", "c4", "c4b")

# clkbuf trim code at which both sides carry equal loads
TRIM_BITS = 6
NOMINAL_TRIM = 2 ** TRIM_BITS // 2


def trim_pins(code, supply):
    """clkbuf trim pins t0 to t5 for a code, t0 first."""
    return " ".join(supply if (code >> bit) & 1 else "0" for bit in range(TRIM_BITS))


def header(corner, title):
    return "\n".join([
        f"* {title} at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/spice/lane/clockline.sp",
        f".include {BENCH_CELLS}",
    ])


def supplies(*names):
    return "\n".join(f"V{name} vdd{name} 0 {{vdd}}" for name in names)


# Solver settings, tried in turn while a run stops with "timestep too small". On these decks
# the stall comes and goes with small changes of step, tolerance and matrix solver at the fast
# corners, so the cheapest setting is tried first and each retry is reported.
SOLVER_SETTINGS = (
    {"longest_step": 5e-12, "reltol": 1e-3, "klu": True},
    {"longest_step": 5e-12, "reltol": 1e-4, "klu": False},
    {"longest_step": 2.5e-12, "reltol": 1e-3, "klu": True},
    {"longest_step": 1e-12, "reltol": 1e-3, "klu": False},
)


def describe(settings):
    solver = "KLU" if settings["klu"] else "the sparse solver"
    return f"steps up to {settings['longest_step'] * 1e12:g} ps, reltol {settings['reltol']:g} and {solver}"


def control(vectors, stop, settings, data="wave.txt"):
    # Start from 0 V on every node but the supplies instead of an operating point, which costs
    # as much as several nanoseconds of transient on this many latches.
    return "\n".join([
        f".tran {STEP:g} {stop:g} 0 {settings['longest_step']:g} uic",
        f".option reltol={settings['reltol']:g}",
        ".control",
        "set num_threads=1",
        *(["option klu"] if settings["klu"] else []),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"wrdata {data} " + " ".join(vectors),
        ".endc",
        ".end",
    ])


# Start each run at the setting that the previous run of this corner needed.
first_setting = 0


def simulate(deck, folder, name, vectors, stop, longest_step=None):
    """Run a deck, retrying a stall with the next solver setting; longest_step replaces the first one's."""
    global first_setting
    choices = list(SOLVER_SETTINGS)
    if longest_step is not None:
        choices[0] = {**choices[0], "longest_step": longest_step}
    for attempt in range(first_setting, len(choices)):
        settings = choices[attempt]
        try:
            spice.run(deck + "\n" + control(vectors, stop, settings), folder, name, outputs=["wave.txt"])
            first_setting = attempt
            break
        except spice.SimulationError:
            log = Path(folder) / f"{name}.log"
            stalled = log.is_file() and "timestep too small" in log.read_text().lower()
            if not stalled or attempt + 1 == len(choices):
                raise
            spice.progress(f"  {name} stalled, retrying with {describe(choices[attempt + 1])}")
    return spice.load_wrdata(Path(folder) / "wave.txt", vectors, stop)


def strobe_sources(vdd, positive="inp", negative="inn"):
    """6.4 GHz strobe as complementary CMOS, each side through 50 ohm and two inverters."""
    width = UI - SOURCE_EDGE
    return "\n".join([
        f"Vstrobep strobep_src 0 pulse(0 {vdd} {STROBE_START:g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} {width:g} {PERIOD:g})",
        f"Vstroben stroben_src 0 pulse({vdd} 0 {STROBE_START:g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} {width:g} {PERIOD:g})",
        f"Xstrobep strobep_src {positive} vddbench 0 bench_buffer",
        f"Xstroben stroben_src {negative} vddbench 0 bench_buffer",
    ])


def strobe_rise(cycle):
    """Time at which the strobe source crosses mid-rail rising in the given cycle."""
    return STROBE_START + SOURCE_EDGE / 2 + cycle * PERIOD


def step_source(name, node, vdd, times, first):
    """A control level that toggles at each of times, through 50 ohm and two inverters."""
    points = [(0.0, first * vdd)]
    level = first
    for time in times:
        points += [(time - SOURCE_EDGE / 2, level * vdd), (time + SOURCE_EDGE / 2, (1 - level) * vdd)]
        level = 1 - level
    text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return "\n".join([
        f"V{name} {name}_src 0 pwl({text})",
        f"X{name} {name}_src {node} vddbench 0 bench_buffer",
        f"C{name}_wire {node} 0 {{1f*wireload*cscale}}",
    ])


def data_sources(vdd, bits, start):
    """Pseudo-differential CMOS data at dp and dn, each through 50 ohm and two inverters."""
    positive = prbs.pwl_text(prbs.pwl(bits, UI, SOURCE_EDGE, 0.0, vdd, start))
    negative = prbs.pwl_text(prbs.pwl(1 - bits, UI, SOURCE_EDGE, 0.0, vdd, start))
    return "\n".join([
        f"Vdatap datap_src 0 {positive}",
        f"Vdatan datan_src 0 {negative}",
        "Xdatap datap_src dp vddbench 0 bench_buffer",
        "Xdatan datan_src dn vddbench 0 bench_buffer",
    ])


def line_instances(cfar, suffix="tap"):
    """One clockline per sampler and deser clock net, with the other bits' pins at the far end."""
    lines = []
    for net in CLOCK_LINES:
        load = cfar[net.rstrip("b")]
        lines.append(f"Xline_{net} {net} {net}_{suffix} {net}_far 0 clockline cfar={load:.5g}")
    return "\n".join(lines)


def bit_slice(supply, suffix="tap", prefix=""):
    """A bit's two samplers and deser on the line nodes named by suffix, with ammeters on every clock pin.

    prefix names the slice's own nets, instances and ammeters; the slice without one is D3 on the tap.
    Every slice samples dp and dn.
    """
    pins = [("clk", "clk"), ("clkb", "clkb"), ("deser_clk", "clk"), ("deser_clkb", "clkb"),
            ("c2", "c2"), ("c2b", "c2b"), ("c4", "c4"), ("c4b", "c4b")]
    pin = {name: f"{prefix}{name}_pin" for name, _ in pins}
    pin["deser_clk"], pin["deser_clkb"] = f"{prefix}deser_clk", f"{prefix}deser_clkb"
    qe, qeb, qo, qob = (f"{prefix}{name}" for name in ("qe", "qeb", "qo", "qob"))
    outputs = [f"{prefix}d{k}" for k in range(8)]
    return "\n".join([
        *[f"V{prefix}pin_{name} {line}_{suffix} {pin[name]} 0" for name, line in pins],
        f"X{prefix}rise dp dn {pin['clk']} {qe} {qeb} {supply} 0 sampler",
        f"X{prefix}fall dp dn {pin['clkb']} {qo} {qob} {supply} 0 sampler",
        f"X{prefix}deser {qe} {qo} {pin['deser_clk']} {pin['deser_clkb']} {pin['c2']} {pin['c2b']} "
        f"{pin['c4']} {pin['c4b']} {' '.join(outputs)} {supply} 0 deser",
        *[f"X{prefix}next{k} {output} vddbench 0 bench_flop_input" for k, output in enumerate(outputs)],
    ])


PIN_AMMETERS = ["i(vpin_clk)", "i(vpin_clkb)", "i(vpin_deser_clk)", "i(vpin_deser_clkb)",
                "i(vpin_c2)", "i(vpin_c2b)", "i(vpin_c4)", "i(vpin_c4b)"]


def positive_charge(table, name, start, stop, cycles, every=1):
    """Charge that flows into a pin while its line rises, per strobe period.

    every is the line's period in strobe periods. Each of its periods contributes the swing of the
    running integral of the pin current.
    """
    time = table["time"]
    keep = (time >= start) & (time <= stop)
    time, current = time[keep], table[name][keep]
    if not np.all(np.isfinite(current)):
        raise ValueError(f"{name} holds NaN or infinity")

    # Take the swing of the integral, not the positive part of the current. At steps of 5 ps and
    # more the trapezoidal rule rings on a pin current, and clipping counted the ringing as inflow
    # (18 % too much at ff_cold against a 1 ps run).
    charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
    swings = []
    for k in range(cycles // every):
        window = (time >= start + k * every * PERIOD) & (time <= start + (k + 1) * every * PERIOD)
        if np.count_nonzero(window) < 2:
            raise ValueError(f"{name} has no samples in line period {k}")
        swings.append(np.ptp(charge[window]))
    return float(np.sum(swings) / cycles)


LINE_PERIODS = {"clk": 1, "clkb": 1, "deser_clk": 1, "deser_clkb": 1, "c2": 2, "c2b": 2, "c4": 4, "c4b": 4}


def pin_charges(table, start, cycles):
    """Clock-pin charge of one bit per cycle of each line; cycles counts strobe periods, a multiple of 4."""
    stop = start + cycles * PERIOD
    charge = {name: positive_charge(table, f"i(vpin_{name})", start, stop, cycles, every)
              for name, every in LINE_PERIODS.items()}
    return {
        "sampler": max(charge["clk"], charge["clkb"]),
        "clk": max(charge["clk"] + charge["deser_clk"], charge["clkb"] + charge["deser_clkb"]),
        "c2": 2 * max(charge["c2"], charge["c2b"]),
        "c4": 4 * max(charge["c4"], charge["c4b"]),
    }


def far_loads(charge, vdd, bits=OTHER_BITS):
    """Far-end capacitance that stands for the pins of the bits not simulated, the other seven by default."""
    return {line: bits * charge[line] / vdd for line in ("clk", "c2", "c4")}


ESTIMATED_LOADS = {"clk": 5e-15, "c2": 10e-15, "c4": 20e-15}


def rising(table, name, level):
    times, directions = measure.crossings(table["time"], table[name], level)
    return times[directions > 0]


def falling(table, name, level):
    times, directions = measure.crossings(table["time"], table[name], level)
    return times[directions < 0]


def all_crossings(table, name, level):
    return measure.crossings(table["time"], table[name], level)[0]


def following(starts, ends, limit):
    """Delay from each start to the first end after it, where one lies within limit."""
    delays = []
    for start in starts:
        index = np.searchsorted(ends, start)
        if index < len(ends) and ends[index] - start < limit:
            delays.append(ends[index] - start)
    return np.array(delays)


EDGES = {1: "rising", -1: "falling"}


def arrival(changes, edges, directions):
    """Time of each change after the rdclk edge before it and before the edge after it.

    Returns {"after": {"rising": times, "falling": times}, "before": {...}}, grouped by the direction
    of that edge, so before-edge times are negative. Changes outside the span of the edges are left out.
    """
    changes = np.asarray(changes, dtype=float)
    edges = np.asarray(edges, dtype=float)
    directions = np.asarray(directions)
    if changes.ndim != 1 or edges.ndim != 1 or directions.shape != edges.shape:
        raise ValueError("changes and edges must be 1-D, with a direction for every edge")
    if not (np.all(np.isfinite(changes)) and np.all(np.isfinite(edges))):
        raise ValueError("change or edge times hold NaN or infinity")
    if edges.size < 2:
        raise ValueError(f"{edges.size} rdclk edges, too few to bracket a change")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("rdclk edges are not in time order")
    if not np.all(np.isin(directions, list(EDGES))) or np.any(directions[1:] == directions[:-1]):
        raise ValueError("rdclk edges do not alternate between rising and falling")

    # Pair each change with the edges on either side
    inside = changes[(changes > edges[0]) & (changes < edges[-1])]
    if inside.size == 0:
        raise ValueError("no output change lies between two rdclk edges")
    later = np.searchsorted(edges, inside, side="right")
    earlier = later - 1
    timed = {"after": {}, "before": {}}
    for direction, name in EDGES.items():
        timed["after"][name] = (inside - edges[earlier])[directions[earlier] == direction]
        timed["before"][name] = (inside - edges[later])[directions[later] == direction]

    # Outputs change between edges of both directions, so an empty group means a broken run
    for side, groups in timed.items():
        for name, times in groups.items():
            if times.size == 0:
                raise ValueError(f"no output change {side} a {name} rdclk edge")
    return timed


def arrival_figures(*arrivals):
    """Earliest and latest change after the edge before it and before the edge after it, over every slice and edge."""
    if not arrivals:
        raise ValueError("no slice to take arrival figures from")
    figures = {}
    for side in ("after", "before"):
        times = np.concatenate([timed[side][name] for timed in arrivals for name in EDGES.values()])
        figures[f"{side}_min"] = float(np.min(times))
        figures[f"{side}_max"] = float(np.max(times))
    return figures


def supply_power(table, name, start, stop, vdd):
    keep = (table["time"] >= start) & (table["time"] <= stop)
    current = -np.trapezoid(table[name][keep], table["time"][keep]) / (stop - start)
    return float(current * vdd)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
