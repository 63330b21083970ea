"""Driver bench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ranzel import measure, prbs, spice  # noqa: E402
from ranzel.spice import cpu_seconds  # noqa: E402, F401

UI = 78.125e-12
SOURCE_EDGE = 20e-12
STEP = 2e-12
CODES = range(8)

# step pattern: runs long enough to settle at the slowest code
RUN_BITS = 10
STEP_BITS = ([0] * RUN_BITS + [1] * RUN_BITS) * 2 + [0] * RUN_BITS

# PRBS run: lead-in bits, then one whole period for the figures
LEAD_BITS = 8
PRBS_BITS = LEAD_BITS + prbs.PRBS7_PERIOD + 2

BENCH_CELLS = ROOT / "benches" / "bench_cells.sp"

# one slew code: predriver, driver, 100 ohm load and pads
BENCH_LANE = """
.subckt bench_lane src s0 s1 s2 vbp padp padn vtx vdd vss
Xbuffer src d vdd vss bench_buffer
Xpredrv d en s0 s1 s2 gp gn vtx vss predrv
Xdrv gp gn vbp en vss padp padn vtx vss drv
Ven en vss {vdd}
Rload padp padn 100
Cpadp padp vss 150f
Cpadn padn vss 150f
.ends
"""

# the reduced mode into the termination-off load: two 100 ohm legs to a decoupled centre tap
BENCH_LANE_REDUCED = """
.subckt bench_lane_reduced src s0 s1 s2 vbp padp padn vtx vdd vss
Xbuffer src d vdd vss bench_buffer
Xpredrv d en s0 s1 s2 gp gn vtx vss predrv
Xdrv gp gn vbp en en padp padn vtx vss drv
Ven en vss {vdd}
Rlegp padp ct 100
Rlegn padn ct 100
Cct ct vss 1p
Cpadp padp vss 150f
Cpadn padn vss 150f
.ends
"""

# pad names and lane of each mode in the codes deck
MODES = {"": "bench_lane", "_reduced": "bench_lane_reduced"}


def deck_head(corner, title):
    return "\n".join([
        f"* {title} at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {BENCH_CELLS}",
        BENCH_LANE,
        BENCH_LANE_REDUCED,
        "Vsupply vdd 0 {vdd}",
        "Iref iref 0 100u",
        "Xbias iref vbp vbn vdd 0 bias",
    ]) + "\n"


def code_pins(code):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(3))


def source(name, bits, vdd):
    points = prbs.pwl(np.asarray(bits), UI, SOURCE_EDGE, 0.0, vdd)
    return f"V{name} {name} 0 {prbs.pwl_text(points)}\n"


def control(stop, saved, output):
    # Skip the plain Newton start and shunt every node by 1 Gohm. Without both,
    # the operating point of several predrivers went to NaN at some corners.
    vectors = " ".join(saved)
    return "\n".join([
        ".options rshunt=1e9 noopiter",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran {STEP * 1e12:.3g}p {stop * 1e12:.3f}p 0 {STEP * 1e12:.3g}p",
        f"wrdata {output} {vectors}",
        ".endc",
        ".end",
    ]) + "\n"


def settled_levels(table, p, n):
    """Differential level and common mode at the end of every run of the step pattern."""
    diff = table[p] - table[n]
    common = (table[p] + table[n]) / 2
    highs, lows, modes = [], [], []
    for start in range(RUN_BITS, len(STEP_BITS) + 1, RUN_BITS):
        when = (start - 0.5) * UI
        value = np.interp(when, table["time"], diff)
        (highs if STEP_BITS[start - 1] else lows).append(value)
        modes.append(np.interp(when, table["time"], common))
    return float(np.mean(highs)), float(np.mean(lows)), float(np.mean(modes))


def run_codes(corner):
    vdd = corner["vdd"]
    deck = deck_head(corner, "Driver slew codes")
    deck += "Vtx vtx 0 {vdd}\n"
    deck += source("src", STEP_BITS, vdd)
    saved, names = [], []
    for suffix, lane in MODES.items():
        for code in CODES:
            pads = [f"p{code}{suffix}", f"n{code}{suffix}"]
            deck += f"Xcode{code}{suffix} src {code_pins(code)} vbp {pads[0]} {pads[1]} vtx vdd 0 {lane}\n"
            saved += [f"v({pad})" for pad in pads]
            names += pads
    stop = len(STEP_BITS) * UI
    deck += control(stop, saved, "codes.txt")

    # simulate every code of both modes at once
    spice.progress(f"driver: slew codes of both modes at {corner['name']}")
    spice.run(deck, corner["folder"], "codes", outputs=["codes.txt"])
    table = spice.load_wrdata(corner["folder"] / "codes.txt", names, tstop=stop)
    for suffix in MODES:
        code_figures(table, suffix)


def code_figures(table, suffix):
    """Swing and common mode of every code of one mode, and the worst edges of its end codes."""
    edge = {}
    mode_name = suffix.strip("_") or "full"
    for code in CODES:
        p, n = f"p{code}{suffix}", f"n{code}{suffix}"
        high, low, mode = settled_levels(table, p, n)
        diff = table[p] - table[n]
        rises, falls = measure.edges(table["time"], diff, low, high)
        both = np.concatenate([rises, falls])
        if both.size < 4:
            raise spice.SimulationError(f"code {code}, {mode_name} mode: only {both.size} complete edges")
        edge[code] = both
        print(f"swing{suffix}_mvppd = {(high - low) * 1e3:.1f}")
        print(f"cm{suffix}_v = {mode:.4f}")
        spice.progress(f"driver: code {code}, {mode_name} mode, swing {(high - low) * 1e3:.1f} mVppd, "
                       f"edges {both.min() * 1e12:.1f} to {both.max() * 1e12:.1f} ps")
    print(f"edge_fast{suffix}_ps = {edge[0].max() * 1e12:.2f}")
    print(f"edge_slow{suffix}_ps = {edge[7].min() * 1e12:.2f}")


def run_prbs(corner):
    vdd = corner["vdd"]
    bits = prbs.prbs7(PRBS_BITS)
    deck = deck_head(corner, "Driver PRBS7")
    deck += "Vslow vslow 0 {vdd}\nVfast vfast 0 {vdd}\n"
    deck += source("src", bits, vdd)
    deck += "Xslow src vdd vdd vdd vbp ps ns vslow vdd 0 bench_lane\n"
    deck += "Xfast src 0 0 0 vbp pf nf vfast vdd 0 bench_lane\n"
    saved = ["v(ps)", "v(ns)", "v(xslow.xdrv.tail)", "i(vfast)"]
    stop = PRBS_BITS * UI
    deck += control(stop, saved, "prbs.txt")

    # simulate the slowest and the fastest code side by side
    spice.progress(f"driver: PRBS7 at {corner['name']}")
    spice.run(deck, corner["folder"], "prbs", outputs=["prbs.txt"])
    table = spice.load_wrdata(corner["folder"] / "prbs.txt", ["ps", "ns", "tail", "ifast"], tstop=stop)

    # keep one whole period after the start-up bits
    time = table["time"]
    window = (time >= LEAD_BITS * UI) & (time <= (LEAD_BITS + prbs.PRBS7_PERIOD) * UI)
    common = (table["ps"] + table["ns"])[window] / 2
    print(f"tail_min_v = {table['tail'][window].min():.4f}")
    print(f"cm_ripple_mv = {(common.max() - common.min()) * 1e3:.2f}")

    # average the supply over the period
    current = -np.trapezoid(table["ifast"][window], time[window]) / (time[window][-1] - time[window][0])
    print(f"power_mw = {current * vdd * 1e3:.4f}")


def main():
    corner = spice.corner()
    try:
        run_codes(corner)
        run_prbs(corner)
    except (spice.SimulationError, ValueError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
