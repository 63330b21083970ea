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


def bit_slice(supply, suffix="tap"):
    """D3's two samplers and deser on the clock lines' tap, with ammeters on every clock pin."""
    return "\n".join([
        f"Vpin_clk clk_{suffix} clk_pin 0",
        f"Vpin_clkb clkb_{suffix} clkb_pin 0",
        f"Vpin_deser_clk clk_{suffix} deser_clk 0",
        f"Vpin_deser_clkb clkb_{suffix} deser_clkb 0",
        f"Vpin_c2 c2_{suffix} c2_pin 0",
        f"Vpin_c2b c2b_{suffix} c2b_pin 0",
        f"Vpin_c4 c4_{suffix} c4_pin 0",
        f"Vpin_c4b c4b_{suffix} c4b_pin 0",
        f"Xrise dp dn clk_pin qe qeb {supply} 0 sampler",
        f"Xfall dp dn clkb_pin qo qob {supply} 0 sampler",
        f"Xdeser qe qo deser_clk deser_clkb c2_pin c2b_pin c4_pin c4b_pin d0 d1 d2 d3 d4 d5 d6 d7 {supply} 0 deser",
        *[f"Xnext{k} d{k} vddbench 0 bench_flop_input" for k in range(8)],
        "Crdclk c8 0 {cline*cscale}",  # rdclk: one slice of line to the logic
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


def far_loads(charge, vdd):
    """Far-end capacitance that stands for the other seven bits' pins."""
    return {line: OTHER_BITS * charge[line] / vdd for line in ("clk", "c2", "c4")}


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


def supply_power(table, name, start, stop, vdd):
    keep = (table["time"] >= start) & (table["time"] <= stop)
    current = -np.trapezoid(table[name][keep], table["time"][keep]) / (stop - start)
    return float(current * vdd)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
