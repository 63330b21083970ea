"""Deskew cell bench"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ranzel import measure, prbs, spice  # noqa: E402

CODES = 128
UNIT = 16
BITS = 7
STROBE_HZ = 6.4e9
SOURCE_EDGE = 15e-12
CODE_EDGE = 15e-12
SUPPLY_RAMP = 50e-12
LEAD = 800e-12
POWER_UP_MARGIN = 50e-12
STEP = 1e-12
MAX_STEP = 2e-12
RETRY_STEPS = (1.0, 0.93, 0.87)
STOP_OFFSET = 0.317e-12
PROBES = {
    "dinp": "v(dinp)", "dinn": "v(dinn)", "doutp": "v(doutp)", "doutn": "v(doutn)",
    "enterp": "v(xdut.xpos.n13)", "entern": "v(xdut.xneg.n13)",
    "leavep": "v(xdut.xpos.n19)", "leaven": "v(xdut.xneg.n19)",
}

# Sweep timing
# The binary elements sit in stages 15 to 18, so the 16 codes of one thermometer
# value run as a train of edges, and each binary step is taken while no edge is
# between stages 13 and 19. The thermometer steps wait for an empty chain.
CODE_SETTLE = 400e-12
SWITCH_SETTLE = 150e-12
GUARD = 20e-12
WINDOW_MARGIN = 60e-12
PROBE_CODES = (0, UNIT - 1, CODES - UNIT, CODES - 1)
PROBE_PAIRS = ((0, UNIT - 1), (CODES - UNIT, CODES - 1))
PROBE_WINDOWS = (1.0e-9, 1.6e-9)
PROBE_SPACING = 600e-12
PROBE_STEP_AT = 480e-12

BENCH_CELLS = """
.subckt deskew_source in out vdd vss
Rsource in a 50
Csource a vss 20f
Np1 m a vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nn1 m a vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Np2 out m vdd vdd pmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Nn2 out m vss vss nmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
.ends

Xsourcep srcp ap vdd 0 deskew_source
Xsourcen srcn an vdd 0 deskew_source
Xc2c ap an dinp dinn vdd 0 c2c
Vcell vdd vcell 0
Xdut dinp dinn c0 c1 c2 c3 c4 c5 c6 doutp doutn vcell 0 dly

* Load with both samplers, held in precharge
Xrise doutp doutn 0 qr qrb vdd 0 sampler
Xfall doutp doutn 0 qf qfb vdd 0 sampler
"""


def supply(vdd):
    # Ramp the supply, because every run starts from zero volts with no operating point.
    return f"Vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {vdd})"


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


def data_sources(points, vdd):
    """True and complement source waveforms from the true one."""
    complement = [(time, vdd - level) for time, level in points]
    return "\n".join([f"Vsrcp srcp 0 {prbs.pwl_text(points)}", f"Vsrcn srcn 0 {prbs.pwl_text(complement)}"])


def edge_points(launches, vdd):
    """A source that toggles at every launch time, starting low."""
    points = [(0.0, 0.0)]
    level = 0.0
    for time in launches:
        new = vdd - level
        points += [(time, level), (time + SOURCE_EDGE, new)]
        level = new
    return points


def stop_time(tstop):
    # Round the stop time up so that the printed value is not shorter, then move it off the
    # picosecond grid, because ngspice can stall on a last step that rounds to nothing.
    return math.ceil(tstop / 1e-12) * 1e-12 + STOP_OFFSET


def deck(corner, title, sources, tstop, max_step, output, probes):
    # Skip the operating point (uic), because it does not converge at ss_cold with the samplers'
    # output latches held, and give the chain time to settle before the first edge instead.
    return "\n".join([
        f"* Deskew {title} at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        BENCH_CELLS,
        supply(corner["vdd"]),
        sources,
        ".option klu method=gear",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:g} {tstop:.6e} 0 {max_step:g} uic",
        f"wrdata {output} {' '.join(PROBES[name] for name in probes)}",
        "rusage time",
        ".endc",
        ".end",
    ]) + "\n"


def cpu_seconds(log):
    for line in log.splitlines():
        if line.strip().lower().startswith("total analysis time"):
            return float(line.split("=")[1].split()[0])
    return float("nan")


def run_retrying(folder, title, make_deck, max_step, output):
    """Run a deck, and again with slightly shorter step limits if ngspice stalls."""
    for attempt, scale in enumerate(RETRY_STEPS):
        try:
            return spice.run(make_deck(max_step * scale), folder, title, outputs=[output])
        except spice.SimulationError:
            log = Path(folder) / f"{title}.log"
            last = attempt == len(RETRY_STEPS) - 1
            if last or not log.is_file() or "timestep too small" not in log.read_text().lower():
                raise
            log.replace(log.with_name(f"{title}.stalled{attempt + 1}.log"))

        # A stall at one instant depends on the step history, so a new grid gets past it.
        spice.progress(f"deskew: {title} stalled, running it again with the step limit scaled by "
                       f"{RETRY_STEPS[attempt + 1]:g}")


def simulate(corner, title, changes, source_points, tstop, max_step, probes):
    vdd = corner["vdd"]
    tstop = stop_time(tstop)
    sources = code_sources(changes, vdd) + "\n" + data_sources(source_points, vdd)
    output = f"{title}.txt"
    log = run_retrying(corner["folder"], title,
                       lambda step: deck(corner, title, sources, tstop, step, output, probes), max_step, output)
    table = spice.load_wrdata(corner["folder"] / output, probes, tstop)
    return table, cpu_seconds(log)


def crossings_between(table, name, start, stop, vdd):
    times, _ = measure.crossings(table["time"], table[name], vdd / 2)
    return times[(times > start) & (times <= stop)]


def train_times(table, groups, vdd):
    """Crossing times of every launched edge at every probe, matched by order within each group."""
    found = {name: [] for name in table if name != "time"}
    for start, stop, count in groups:
        for name in found:
            times = crossings_between(table, name, start, stop, vdd)
            if times.size != count:
                raise spice.SimulationError(f"{name} crossed {times.size} times between {start * 1e9:.3f} "
                                            f"and {stop * 1e9:.3f} ns, expected {count}")
            found[name] += list(times)
    return {name: np.array(times) for name, times in found.items()}


def probe(corner):
    """Delays and cluster crossing times at both ends of the binary range, low and high."""
    changes = [(0.0, PROBE_CODES[0])]
    launches, groups = [], []
    time = LEAD
    for (first, second), window in zip(PROBE_PAIRS, PROBE_WINDOWS):
        if time > LEAD:
            changes.append((time, first))
        launch = time + CODE_SETTLE
        changes.append((launch + PROBE_STEP_AT, second))
        launches += [launch, launch + PROBE_SPACING]
        groups.append((time, launch + PROBE_SPACING + window, 2))
        time = groups[-1][1]
    table, cpu = simulate(corner, "probe", changes, edge_points(launches, corner["vdd"]), time, MAX_STEP,
                          list(PROBES))
    found = train_times(table, groups, corner["vdd"])
    result = {}
    for index, code in enumerate(PROBE_CODES):
        result[code] = {
            "delay": (found["doutp"][index] - found["dinp"][index] + found["doutn"][index]
                      - found["dinn"][index]) / 2,
            "enter": min(found["enterp"][index], found["entern"][index]) - launches[index],
            "leave": max(found["leavep"][index], found["leaven"][index]) - launches[index],
            "output": max(found["doutp"][index], found["doutn"][index]) - launches[index],
        }
        if index % 2 and result[code]["enter"] + PROBE_SPACING < PROBE_STEP_AT + CODE_EDGE + GUARD:
            raise spice.SimulationError(f"probe: code {code} reached the binary stages before its step")
        if index % 2 == 0 and result[code]["leave"] > PROBE_STEP_AT:
            raise spice.SimulationError(f"probe: code {code} was still in the binary stages at the step")
    return result, cpu


def sweep_schedule(probed):
    """Code changes, launch times and edge groups of the whole sweep."""
    groups_count = CODES // UNIT
    transit = max(probed[code]["leave"] - probed[code]["enter"] for code in PROBE_CODES)
    spacing = transit + 2 * GUARD + SWITCH_SETTLE

    def interpolate(key, group, binary):
        low, high = (0, CODES - UNIT) if binary == 0 else (UNIT - 1, CODES - 1)
        return probed[low][key] + (probed[high][key] - probed[low][key]) * group / (groups_count - 1)

    changes = [(0.0, 0)]
    launches, groups, codes = [], [], []
    time = LEAD
    for group in range(groups_count):
        if time > LEAD:
            changes.append((time, group * UNIT))
        start = time
        enter = interpolate("enter", group, 0)
        for binary in range(UNIT):
            launch = start + CODE_SETTLE + binary * spacing
            if binary:
                changes.append((launch - spacing + enter + transit + GUARD, group * UNIT + binary))
            launches.append(launch)
            codes.append(group * UNIT + binary)
        time = launches[-1] + interpolate("output", group, UNIT - 1) + WINDOW_MARGIN
        groups.append((start, time, UNIT))
    return changes, launches, groups, codes, spacing, time


def check_binary_steps(found, changes, codes):
    """Every binary step must fall after the last edge left stage 19 and before the next reached stage 13."""
    for time, code in changes[1:]:
        if code % UNIT == 0:
            continue
        index = codes.index(code)
        left = max(found["leavep"][index - 1], found["leaven"][index - 1])
        arrived = min(found["enterp"][index], found["entern"][index])
        if not (left < time and arrived > time + CODE_EDGE + GUARD):
            raise spice.SimulationError(f"code {code}: the step at {time * 1e12:.1f} ps met an edge in the "
                                        f"binary stages ({left * 1e12:.1f}, {arrived * 1e12:.1f} ps)")


def boundary_schedule(delays):
    """Code steps across every thermometer boundary, each held until its pulses have left."""
    period = 1 / STROBE_HZ
    steps = []
    code = UNIT - 1
    time = LEAD + delays[code] + 2 * period
    for boundary in range(UNIT, CODES, UNIT):
        targets = [boundary, boundary - 1]
        if boundary + UNIT < CODES:
            targets.append(boundary + UNIT - 1)
        for new in targets:
            steps.append((time, code, new))
            time += max(delays[code], delays[new]) + period
            code = new
    clock_stop = time + period
    tstop = clock_stop + delays[code] + 2 * period
    return steps, clock_stop, tstop


def clock_points(start, stop, vdd):
    period = 1 / STROBE_HZ
    points = [(0.0, 0.0)]
    edge = start
    while edge + period <= stop:
        points += [(edge, 0.0), (edge + SOURCE_EDGE, vdd), (edge + period / 2, vdd),
                   (edge + period / 2 + SOURCE_EDGE, 0.0)]
        edge += period
    return points


def count_pulses(time, wave, start, stop, vdd):
    """Rising crossings in a span, and the swings between crossings that miss 20 % of either rail."""
    times, directions = measure.crossings(time, wave, vdd / 2)
    inside = (times > start) & (times <= stop)
    rises = int(np.count_nonzero(directions[inside] > 0))
    runts = 0
    edges = times[inside]
    for left, right, direction in zip(edges[:-1], edges[1:], directions[inside][:-1]):
        span = wave[(time > left) & (time < right)]
        if span.size == 0:
            continue
        if direction > 0 and span.max() < 0.8 * vdd:
            runts += 1
        if direction < 0 and span.min() > 0.2 * vdd:
            runts += 1
    return rises, runts


def low_phase_after(time, wave, moment, vdd):
    """Middle of the first whole low phase of a clock after a moment."""
    times, directions = measure.crossings(time, wave, vdd / 2)
    fall = times[(directions < 0) & (times > moment)][0]
    rise = times[(directions > 0) & (times > fall)][0]
    return (fall + rise) / 2


def run_boundaries(corner, delays):
    vdd = corner["vdd"]
    steps, clock_stop, tstop = boundary_schedule(delays)
    changes = [(0.0, UNIT - 1)] + [(time, new) for time, _, new in steps]
    table, cpu = simulate(corner, "boundaries", changes, clock_points(LEAD, clock_stop, vdd), tstop,
                          MAX_STEP, ["dinp", "dinn", "doutp", "doutn"])
    time = table["time"]

    # Cut the run in the first low phase after every step, shifted by the new delay at the output.
    # Pulses in flight at the step then leave before the cut whichever way the delay moved.
    settled = LEAD - POWER_UP_MARGIN
    cuts = [(settled, settled)]
    for moment, _, code in steps:
        cut = low_phase_after(time, table["dinp"], moment + GUARD, vdd)
        cuts.append((cut, cut + delays[code]))
    cuts.append((time[-1], time[-1]))

    # Count the steps across a boundary; the moves between boundaries are reported only
    glitches = moved = 0
    kinds = [None] + [abs(new - old) == 1 for _, old, new in steps]
    labels = ["start"] + [f"step {old} to {new}" for _, old, new in steps]
    for kind, label, (start_in, start_out), (stop_in, stop_out) in zip(kinds, labels, cuts[:-1], cuts[1:]):
        for source, output_name in (("dinp", "doutp"), ("dinn", "doutn")):
            sent, _ = count_pulses(time, table[source], start_in, stop_in, vdd)
            received, runts = count_pulses(time, table[output_name], start_out, stop_out, vdd)
            if received != sent or runts:
                spice.progress(f"deskew: {label}, {output_name} gave {received} pulses for {sent} "
                               f"and {runts} runts")
            if kind is False:
                moved += abs(received - sent) + runts
            else:
                glitches += abs(received - sent) + runts
    total, _ = count_pulses(time, table["dinp"], settled, time[-1], vdd)
    return glitches, moved, len(steps), total, cpu


def main():
    corner = spice.corner()
    name = corner["name"]
    vdd = corner["vdd"]
    netlist = corner["netlist"].read_text().lower()
    for cell in ("dly", "c2c", "sampler"):
        if f".subckt {cell} " not in netlist:
            raise spice.SimulationError(f"the netlist holds no {cell}")

    # Probe the ends of the range to time the sweep
    spice.progress(f"deskew: probing codes {', '.join(map(str, PROBE_CODES))} at {name}")
    probed, cpu = probe(corner)
    spice.progress("deskew: probe delays " + ", ".join(
        f"{probed[code]['delay'] * 1e12:.1f}" for code in PROBE_CODES) + f" ps, {cpu:.1f} s")

    # Sweep every code
    changes, launches, groups, codes, spacing, tstop = sweep_schedule(probed)
    spice.progress(f"deskew: sweeping {CODES} codes at {name}, {UNIT} edges {spacing * 1e12:.0f} ps apart "
                   f"for every thermometer value")
    table, cpu = simulate(corner, "sweep", changes, edge_points(launches, vdd), tstop, MAX_STEP, list(PROBES))
    found = train_times(table, groups, vdd)
    check_binary_steps(found, changes, codes)
    true_delay = found["doutp"] - found["dinp"]
    complement_delay = found["doutn"] - found["dinn"]

    # Even edges rise at dinp, odd edges fall
    order = np.argsort(codes)
    true_delay, complement_delay = true_delay[order], complement_delay[order]
    rising = np.where(np.arange(CODES) % 2 == 0, true_delay, complement_delay)
    falling = np.where(np.arange(CODES) % 2 == 0, complement_delay, true_delay)
    mean = (rising + falling) / 2
    steps = np.diff(mean)
    worst = int(np.argmax(steps))
    least = int(np.argmin(steps))
    spice.progress(f"deskew: sweep took {cpu:.1f} s; a code's delay is the mean of its rising and falling "
                   "edge from the cell's input to its output, one on each output")
    spice.progress(f"deskew: largest step {steps[worst] * 1e12:.2f} ps from code {worst}, smallest "
                   f"{steps[least] * 1e12:.2f} ps from code {least}, mean {steps.mean() * 1e12:.2f} ps")
    spice.progress(f"deskew: rising less falling delay from {(rising - falling).min() * 1e12:.2f} "
                   f"to {(rising - falling).max() * 1e12:.2f} ps")
    (corner["folder"] / "delays.csv").write_text("code,rising_ps,falling_ps\n" + "".join(
        f"{code},{rising[code] * 1e12:.3f},{falling[code] * 1e12:.3f}\n" for code in range(CODES)))
    print(f"step_max_ps = {steps.max() * 1e12:.3f}")
    print(f"step_min_ps = {steps.min() * 1e12:.3f}")
    print(f"range_ps = {(mean[-1] - mean[0]) * 1e12:.2f}")
    print(f"delay_min_ps = {mean[0] * 1e12:.2f}")

    # Step across every thermometer boundary with the strobe running
    spice.progress(f"deskew: stepping across the thermometer boundaries with a {STROBE_HZ / 1e9:g} GHz clock")
    glitches, moved, count, pulses, cpu = run_boundaries(corner, dict(enumerate(mean)))
    spice.progress(f"deskew: {count} code steps over {pulses} clock pulses, {glitches} extra, missing or "
                   f"runt pulses at the boundary steps and {moved} at the moves between them, {cpu:.1f} s")
    print(f"boundary_glitches = {glitches}")
    print(f"move_glitches = {moved}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        spice.progress(f"deskew: {error}")
        sys.exit(1)
