"""Narrowest pulse through the deskew cell"""

import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ranzel import prbs, spice  # noqa: E402
import deskew  # noqa: E402

# Codes in rising delay, so that no group's edges reach a tap before its code has settled. Both
# parities of the coarse value are there, the first and last taps, fine codes 0, 2 and 7, and
# the middle coarse boundary.
CODES = (0, 10, 63, 64, 127)

# Source widths, widest first, between the mid-points of the source edges
# Below 30 ps the bench buffers and c2c no longer deliver a full pulse to the cell at ss_hot.
WIDTHS = (50e-12, 46e-12, 42e-12, 39e-12, 36e-12, 33e-12, 30e-12)

# Quiet time after every pulse; 60, 150 and 300 ps gave the same results at ss_hot.
GAP = 60e-12

# The decoder and the hold lines start from ground and settle within this time at ss_hot.
START = 0.25e-9

# Enables and hold lines settled after a code change at ss_hot, counted to the first edge at a tap
SETTLE = 0.3e-9
MARGIN = 10e-12

# Edge arrival at the first selected tap of coarse value c from the source edge at ff_cold, and
# the output's crossing at ss_hot with fine code 7: base and slope for each coarse value. Both
# hold the cell before its output latch was rebuilt, which was 7 to 10 ps slower, so they bound
# the present cell.
TAP_EARLIEST = (54e-12, 10.8e-12)
OUTPUT_LATEST = (195e-12, 23e-12)

# Against a 1 ps limit, a 4 ps limit passed and lost the same pulses at ss_hot and moved the
# widths by 0.3 ps at most, at 37 % of the time; the run falls back to shorter limits if it stalls.
STEP_LIMITS = (4e-12, 2e-12, 1e-12)
FULL_SWING = (0.2, 0.8)

# Widths within this of each other belong to the same rung of the ladder.
RUNG = 0.5e-12


class Event(NamedTuple):
    """One single edge (a launch and the level after it) or one pulse (two launches, its level)."""
    code: int
    level: int
    width: float
    launches: tuple


class Pulse(NamedTuple):
    code: int
    level: int
    source_width: float
    input_width: float
    passed: bool
    output_width: float
    reason: str


# Schedule

def tap_earliest(code):
    """Earliest arrival at the first selected tap of a code, from the source edge (ff_cold)."""
    base, slope = TAP_EARLIEST
    return base + slope * (code // deskew.FINE - 1)


def output_latest(code):
    """Latest output crossing of a code, from the source edge (ss_hot)."""
    base, slope = OUTPUT_LATEST
    return base + slope * (code // deskew.FINE)


def group(code, widths, first):
    """Events of one code from a low background: a rise, lone 0s, a fall, lone 1s."""
    events, time = [], first
    for level in (0, 1):
        events.append(Event(code, 1 - level, 0.0, (time,)))
        time += GAP
        for width in widths:
            events.append(Event(code, level, width, (time, time + width)))
            time += width + GAP
    return events, time - GAP


def schedule(codes=CODES, widths=WIDTHS):
    """Events, code changes as (time, code), and the stop time of one run over every code.

    A code changes once the last edge of the group before it has left the output at the slowest
    corner, and the next group's first edge reaches any tap only after the new code has settled.
    """
    codes, widths = list(codes), list(widths)
    if not codes or not widths:
        raise ValueError("need codes and widths")
    if any(not 0 <= code < deskew.CODES for code in codes):
        raise ValueError(f"codes must lie in 0 to {deskew.CODES - 1}")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise ValueError("codes must rise, so that no group's edges reach a tap before its code settles")
    if any(not 0 < width < 2 * GAP for width in widths):
        raise ValueError("widths must be positive and short against the gaps")
    events, changes = [], [(0.0, codes[0])]
    first, last = START, None
    for index, code in enumerate(codes):
        if index:
            change = last + output_latest(codes[index - 1]) + MARGIN
            changes.append((change, code))
            first = max(change + SETTLE - tap_earliest(codes[index - 1]), last + GAP)
        found, last = group(code, widths, first)
        events += found
    return events, changes, last + output_latest(codes[-1]) + MARGIN


def launches_of(events):
    return [time for event in events for time in event.launches]


def deck(corner, events, changes, stop, levels, max_step):
    vdd = corner["vdd"]
    points = deskew.edge_points(launches_of(events), vdd)
    complement = [(time, vdd - level) for time, level in points]
    start = " ".join(f"v(xdut.{net})={level:.4g}" for net, level in sorted(levels.items()))
    return "\n".join([
        f"* Single pulses through dly at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {deskew.BENCH_CELLS}",
        f"Vsupply vdd 0 {vdd}",
        f"Vsrcp srcp 0 {prbs.pwl_text(points)}",
        f"Vsrcn srcn 0 {prbs.pwl_text(complement)}",
        deskew.code_sources(changes, vdd),
        deskew.BENCH,
        f".ic v(ap)=0 v(an)={vdd:g} v(dinp)=0 v(dinn)={vdd:g} {start}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "option klu",
        "set filetype=binary",
        f"tran {deskew.STEP:g} {stop:.6e} 0 {max_step:g} uic",
        "write pulse.raw v(dinp) v(dinn) v(doutp) v(doutn)",
        "rusage time",
        ".endc",
        ".end",
    ]) + "\n"


# Measurements

def window_crossings(time, positive, negative, begin, end):
    """Differential crossings of a pair inside a window, and their directions."""
    times, directions = deskew.differential_crossings(time, positive, negative, begin)
    keep = times < end
    return times[keep], directions[keep]


def full_swing(time, positive, negative, begin, end, level, vdd):
    """True if both pins swing past 20 and 80 % of the supply between two moments."""
    keep = (time >= begin) & (time <= end)
    if not np.any(keep):
        return False
    high, low = (positive, negative) if level else (negative, positive)
    return bool(high[keep].max() >= FULL_SWING[1] * vdd and low[keep].min() <= FULL_SWING[0] * vdd)


def reference_delay(time, positive, negative, event, after):
    """Delay from a single source edge to the first crossing of a pair after a moment."""
    times, directions = deskew.differential_crossings(time, positive, negative, max(after, event.launches[0]))
    if times.size == 0:
        raise spice.SimulationError(f"the edge at {event.launches[0] * 1e9:.3f} ns of code {event.code} "
                                    "did not arrive")
    if directions[0] != (1 if event.level else -1):
        raise spice.SimulationError(f"the edge at {event.launches[0] * 1e9:.3f} ns of code {event.code} "
                                    "arrived the wrong way")
    return float(times[0] - event.launches[0])


def single_edge(time, positive, negative, begin, end, level):
    """The one crossing of a pair inside a window, which must go the way of level."""
    times, directions = window_crossings(time, positive, negative, begin, end)
    if times.size != 1 or directions[0] != (1 if level else -1):
        raise spice.SimulationError(f"{times.size} crossings between {begin * 1e9:.3f} and {end * 1e9:.3f} ns "
                                    "where one edge was sent")
    return float(times[0])


def judge_pulse(time, positive, negative, begin, end, level, vdd):
    """A pulse of a pair inside a window: (width, reason), with reason empty for a full pulse.

    A lone 1 must cross up and then down, a lone 0 down and then up, and both pins must swing
    past 20 and 80 % in between.
    """
    times, directions = window_crossings(time, positive, negative, begin, end)
    if times.size == 0:
        return None, "lost"
    expected = [1, -1] if level else [-1, 1]
    if times.size != 2 or list(directions) != expected:
        return None, f"{times.size} crossings"
    if not full_swing(time, positive, negative, times[0], times[1], level, vdd):
        return float(times[1] - times[0]), "runt"
    return float(times[1] - times[0]), ""


def measure_pulses(table, events, changes, vdd):
    """Every pulse's width at the cell's input and at its output, and whether it arrived whole.

    The first edge of each code's group, sent once nothing else is in flight, gives the delays from
    the source to the input and to the output; every later event is looked for inside its own
    window moved by those delays. A pulse that reached the input short of a full swing, or not at
    all, is left out; one that reached it in any other shape is an error of the bench.
    """
    time = table["time"]
    dinp, dinn, doutp, doutn = (table[name] for name in ("v(dinp)", "v(dinn)", "v(doutp)", "v(doutn)"))
    change_of = {}
    for moment, code in changes:
        change_of.setdefault(code, moment)
    found, delays, code = [], None, None
    for index, event in enumerate(events):
        following = events[index + 1].launches[0] if index + 1 < len(events) else time[-1] + GAP / 2
        begin, end = event.launches[0] - GAP / 2, following - GAP / 2
        if event.code != code:
            if len(event.launches) != 1:
                raise ValueError(f"the events of code {event.code} do not start with a single edge")
            code = event.code
            delays = (reference_delay(time, dinp, dinn, event, 0.0),
                      reference_delay(time, doutp, doutn, event, change_of.get(code, 0.0)))
            continue
        if len(event.launches) == 1:
            single_edge(time, dinp, dinn, begin + delays[0], end + delays[0], event.level)
            single_edge(time, doutp, doutn, begin + delays[1], end + delays[1], event.level)
            continue
        input_width, reason = judge_pulse(time, dinp, dinn, begin + delays[0], end + delays[0], event.level, vdd)
        if reason in ("lost", "runt"):
            spice.progress(f"dly pulse: code {event.code}, lone {event.level} of {event.width * 1e12:.0f} ps "
                           f"did not reach the cell's input whole ({reason})")
            continue
        if reason:
            raise spice.SimulationError(f"code {event.code}, lone {event.level} of {event.width * 1e12:.0f} ps: "
                                        f"{reason} at the cell's input")
        output_width, reason = judge_pulse(time, doutp, doutn, begin + delays[1], end + delays[1], event.level, vdd)
        found.append(Pulse(event.code, event.level, event.width, input_width, not reason,
                           output_width if output_width is not None else float("nan"), reason))
    return found


def narrowest(pulses):
    """The narrowest input width at which every pulse of that width or wider arrived whole.

    Returns (width, change) with change the output width less the input width of the passing
    pulse on that rung of the ladder whose width changed most. A pulse on the rung of a failed one
    does not count, and every code and level must have been tested at that width or below, so the
    figure is never narrower than the widest of the narrowest pulses tested at each.
    """
    pulses = list(pulses)
    if not pulses:
        raise ValueError("no pulse reached the cell's input")
    for pulse in pulses:
        if not np.isfinite(pulse.input_width) or pulse.input_width <= 0:
            raise ValueError(f"a pulse has no input width ({pulse.input_width!r})")
        if pulse.passed and not np.isfinite(pulse.output_width):
            raise ValueError("a passing pulse has no output width")
    worst = max((pulse.input_width for pulse in pulses if not pulse.passed), default=0.0)
    tested = {}
    for pulse in pulses:
        key = (pulse.code, pulse.level)
        tested[key] = min(tested.get(key, np.inf), pulse.input_width)
    floor = max(tested.values())
    candidates = [pulse for pulse in pulses if pulse.passed and pulse.input_width > worst + RUNG
                  and pulse.input_width >= floor]
    if not candidates:
        raise ValueError(f"the widest pulse, {max(pulse.input_width for pulse in pulses) * 1e12:.1f} ps, "
                         "was not passed at every code")
    width = min(pulse.input_width for pulse in candidates)
    rung = [pulse.output_width - pulse.input_width for pulse in pulses
            if pulse.passed and abs(pulse.input_width - width) <= RUNG]
    return width, max(rung, key=abs)


def simulate(corner, folder, events, changes, stop, levels):
    """Run the pulses, again with a shorter step limit if ngspice stalls; returns the vectors."""
    folder = Path(folder)
    for attempt, limit in enumerate(STEP_LIMITS):
        try:
            spice.run(deck(corner, events, changes, stop, levels, limit), folder, "pulse", outputs=["pulse.raw"])
            break
        except spice.SimulationError:
            log = folder / "pulse.log"
            if attempt + 1 == len(STEP_LIMITS) or "timestep too small" not in log.read_text().lower():
                raise
            spice.progress(f"dly pulse: the run stalled, running it again with steps up to "
                           f"{STEP_LIMITS[attempt + 1] * 1e12:g} ps")
    table = deskew.read_raw(folder / "pulse.raw")
    if "time" not in table or table["time"][-1] < stop - 1e-12:
        raise spice.SimulationError("the pulse run ended early")
    for name in ("v(dinp)", "v(dinn)", "v(doutp)", "v(doutn)"):
        if name not in table:
            raise spice.SimulationError(f"the pulse run wrote no {name}")
    return table


def pulse_figures(corner, folder, codes=CODES, widths=WIDTHS):
    """Send single pulses through dly at every code and return its figures."""
    started = spice.cpu_seconds()
    vdd = corner["vdd"]
    text = Path(corner["netlist"]).read_text()
    levels = deskew.chain_levels(text, vdd)
    events, changes, stop = schedule(codes, widths)
    spice.progress(f"dly pulse: codes {', '.join(map(str, codes))}, lone 1s and 0s of {len(widths)} widths from "
                   f"{widths[0] * 1e12:.0f} to {widths[-1] * 1e12:.0f} ps at the source, {stop * 1e9:.2f} ns")
    table = simulate(corner, folder, events, changes, stop, levels)
    pulses = measure_pulses(table, events, changes, vdd)

    # Write every pulse, then judge the ladder
    lines = ["code,level,source_ps,input_ps,output_ps,passed,reason\n"]
    for pulse in pulses:
        lines.append(f"{pulse.code},{pulse.level},{pulse.source_width * 1e12:.0f},{pulse.input_width * 1e12:.2f},"
                     f"{pulse.output_width * 1e12:.2f},{int(pulse.passed)},{pulse.reason}\n")
    Path(folder, "pulses.csv").write_text("".join(lines))
    for code in codes:
        for level in (1, 0):
            ladder = [pulse for pulse in pulses if pulse.code == code and pulse.level == level]
            spice.progress(f"dly pulse: code {code}, lone {level}s: " + ", ".join(
                f"{pulse.input_width * 1e12:.1f} " + (f"{pulse.output_width * 1e12:.1f}" if pulse.passed
                                                      else pulse.reason) for pulse in ladder))
    width, change = narrowest(pulses)
    cpu = spice.cpu_seconds() - started
    spice.progress(f"dly pulse: every pulse of {width * 1e12:.1f} ps or more arrived whole, with widths changed "
                   f"by up to {change * 1e12:+.2f} ps on that rung; CPU {cpu:.0f} s")
    return {"dly_min_pulse_ps": width * 1e12, "dly_min_pulse_pwd_ps": change * 1e12, "cpu_s": cpu}
