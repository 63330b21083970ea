"""Deskew cell mismatch bench"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ranzel import measure, prbs, spice  # noqa: E402
from deskew import (BENCH_CELLS, MAX_STEP, POWER_UP_MARGIN, SOURCE_EDGE, STEP, STROBE_HZ,  # noqa: E402
                    code_sources, run_retrying, stop_time, supply)

CORNERS = ("ss_cold", "tt")
SEEDS = range(1, 11)
SIGMA = 0.015
CODE = 127
UI = 78.125e-12
LEAD = 1.0e-9
CLOCK_CYCLES = 10
SKIPPED_CYCLES = 2
GAP = 300e-12
DATA_BITS = 32
TAIL = 1.0e-9


def read_subcircuits(text):
    """Every subcircuit as (ports, body lines), comments removed."""
    subcircuits = {}
    name = None
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            subcircuits[name] = ([port.lower() for port in words[2:]], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            subcircuits[name][1].append(line)
    return subcircuits


def flatten(subcircuits, name, prefix, nets, lines):
    """Expand a subcircuit into primitive lines with unique instance and net names."""
    ports, body = subcircuits[name]
    mapping = dict(zip(ports, nets))

    def net(node):
        node = node.lower()
        return mapping.get(node, f"{prefix}{node}")

    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        label = words[0].lower()
        if kind == "X":
            child = words[-1].lower()
            flatten(subcircuits, child, f"{prefix}{label}_", [net(node) for node in words[1:-1]], lines)
        elif kind == "N":
            terminals = " ".join(net(node) for node in words[1:5])
            lines.append(("N", f"N{prefix}{label[1:]}", f"{terminals} {' '.join(words[5:])}"))
        elif kind in "RC":
            lines.append((kind, f"{kind}{prefix}{label[1:]}", f"{net(words[1])} {net(words[2])} {' '.join(words[3:])}"))
        else:
            raise spice.SimulationError(f"cannot flatten line '{line}' of {name}")


def mismatched_cell(netlist, seed):
    """The netlist with dly flattened and a threshold shift drawn for every transistor."""
    subcircuits = read_subcircuits(netlist)
    ports = subcircuits["dly"][0]
    lines = []
    flatten(subcircuits, "dly", "", ports, lines)
    generator = np.random.default_rng(seed)
    body = []
    for kind, label, rest in lines:
        if kind == "N":
            rest += f" delvtrand={generator.normal(0.0, SIGMA):.6f}"
        body.append(f"{label} {rest}")
    count = sum(1 for kind, _, _ in lines if kind == "N")

    # Drop the clean dly and put the flat copy in its place
    cleaned = re.sub(r"(?ims)^\.subckt\s+dly\s.*?^\.ends[^\n]*\n", "", netlist, count=1)
    flat = f".subckt dly {' '.join(ports)}\n" + "\n".join(body) + "\n.ends\n"
    return cleaned + "\n" + flat, count


def stimulus(vdd):
    """A clock burst, a gap, then PRBS7 data; returns the points and the time the data starts."""
    period = 1 / STROBE_HZ
    bits = list(prbs.clock_bits(2 * CLOCK_CYCLES))
    clock = prbs.pwl(np.array(bits), period / 2, SOURCE_EDGE, 0.0, vdd, start=LEAD)
    data_start = LEAD + CLOCK_CYCLES * period + GAP
    data = prbs.pwl(prbs.prbs7(DATA_BITS), UI, SOURCE_EDGE, 0.0, vdd, start=data_start)
    points = [(0.0, 0.0), (LEAD - SOURCE_EDGE, 0.0)] + clock + [(data_start - SOURCE_EDGE, 0.0)] + data
    return points, data_start, data_start + DATA_BITS * UI


def widths(time, wave, vdd):
    """Start, level and width of every pulse between crossings after the power-up."""
    times, directions = measure.crossings(time, wave, vdd / 2)
    kept = times > LEAD - POWER_UP_MARGIN
    times, directions = times[kept], directions[kept]
    return times[:-1], directions[:-1], np.diff(times)


def run_seed(corner, netlist, seed):
    vdd = corner["vdd"]
    points, data_start, data_stop = stimulus(vdd)
    tstop = stop_time(data_stop + TAIL)
    cell, count = mismatched_cell(netlist, seed)
    folder = corner["folder"]
    cell_file = folder / f"dly_seed{seed}.spice"
    cell_file.write_text(cell)
    complement = [(time, vdd - level) for time, level in points]
    output = f"seed{seed}.txt"

    def make_deck(max_step):
        return "\n".join([
            f"* Deskew mismatch seed {seed} at {corner['name']}",
            f".include {corner['header']}",
            f".include {cell_file}",
            BENCH_CELLS,
            supply(vdd),
            code_sources([(0.0, CODE)], vdd),
            f"Vsrcp srcp 0 {prbs.pwl_text(points)}",
            f"Vsrcn srcn 0 {prbs.pwl_text(complement)}",
            ".option klu method=gear",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran {STEP:g} {tstop:.6e} 0 {max_step:g} uic",
            f"wrdata {output} v(dinp) v(dinn) v(doutp) v(doutn) i(vcell)",
            ".endc",
            ".end",
        ]) + "\n"

    run_retrying(folder, f"seed{seed}", make_deck, MAX_STEP, output)
    table = spice.load_wrdata(folder / output, ["dinp", "dinn", "doutp", "doutn", "current"], tstop)
    time = table["time"]

    # Average the cell's supply power over the data bits
    span = (time >= data_start) & (time <= data_stop)
    power = vdd * np.trapezoid(table["current"][span], time[span]) / (time[span][-1] - time[span][0])

    # Pair every pulse at the cell's output with the one that entered it
    clock_error, data_error = [], []
    first_clock = LEAD + SKIPPED_CYCLES / STROBE_HZ
    for source, output_name in (("dinp", "doutp"), ("dinn", "doutn")):
        starts, levels, sent = widths(time, table[source], vdd)
        _, out_levels, received = widths(time, table[output_name], vdd)
        if sent.size != received.size or np.any(levels != out_levels):
            raise spice.SimulationError(f"seed {seed}: {output_name} lost or gained a pulse")
        error = received - sent
        clock = (starts > first_clock) & (starts < data_start - GAP) & (levels > 0)
        data = (starts > data_start) & (starts < data_stop)
        clock_error.append(error[clock].mean())
        data_error.append(np.abs(error[data]).max())
    worst_clock = max(clock_error, key=abs)
    return worst_clock, max(data_error), power, count


def main():
    corner = spice.corner()
    name = corner["name"]
    if name not in CORNERS:
        spice.progress(f"deskew_mismatch: runs at {' and '.join(CORNERS)} only, nothing to do at {name}")
        return
    netlist = corner["netlist"].read_text()

    clock_errors, data_errors, powers = [], [], []
    for seed in SEEDS:
        clock, data, power, count = run_seed(corner, netlist, seed)
        clock_errors.append(clock)
        data_errors.append(data)
        powers.append(power)
        spice.progress(f"deskew_mismatch: seed {seed} at {name}, {count} transistors shifted, clock pulse "
                       f"width error {clock * 1e12:+.2f} ps, worst data pulse {data * 1e12:.2f} ps, "
                       f"{power * 1e3:.3f} mW with data at code {CODE}")

    clock_errors = np.array(clock_errors)
    spice.progress(f"deskew_mismatch: clock pulse width error sigma {clock_errors.std() * 1e12:.2f} ps "
                   f"over {len(SEEDS)} seeds")
    print(f"pulse_width_error_ps = {np.abs(clock_errors).max() * 1e12:.3f}")
    print(f"data_pwd_ps = {max(data_errors) * 1e12:.3f}")
    print(f"data_power_mw = {max(powers) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        spice.progress(f"deskew_mismatch: {error}")
        sys.exit(1)
