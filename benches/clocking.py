"""Clocking bench"""

import sys

import numpy as np

import capture
import capture_parts as parts
from capture_parts import PERIOD, UI, spice

# The gate first opens briefly with rst held, then opens for good. Each en edge lands at a
# different phase of the strobe, one of them 4 ps before a rising edge at the source.
BLIP = (0.30e-9, 0.5198e-9)
GATE_OPEN = 1.0137e-9
RELEASE_AFTER = 16
GATE_CLOSE_AFTER = 26
STOP = 10.6e-9
RUNT_FRACTION = 0.6
ALIVE_CYCLES = 32
SETTLE = 0.1e-9


def release_time():
    """Middle of the first low phase that starts at least 16 strobe cycles after the gate opens."""
    cycle = int(np.ceil((GATE_OPEN + RELEASE_AFTER * PERIOD - parts.strobe_rise(0) - UI) / PERIOD))
    return parts.strobe_rise(cycle) + 1.5 * UI


def counter_start():
    """Start the alive counter one strobe edge before alive toggles, so the run holds two alive periods."""
    lines = []
    for stage in range(1, 7):
        flop = f"xgate.xcount{stage}.xflop"
        levels = {f"xgate.count{stage}": "{vdd}", f"xgate.count{stage}b": "0", f"{flop}.slave": "0",
                  f"{flop}.master": "0", f"{flop}.masterb": "{vdd}", f"{flop}.masterfb": "0"}
        lines.append(".ic " + " ".join(f"v({node})={level}" for node, level in levels.items()))
    return "\n".join(lines)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]

    # Measure the other bits' clock-pin load
    spice.progress(f"clocking at {corner['name']}: clock-pin load run")
    _, _, _, charge = capture.phase_run(corner)
    cfar = parts.far_loads(charge, vdd)

    # Open the gate, release the divider, close the gate
    release = release_time()
    close = release + GATE_CLOSE_AFTER * PERIOD + 0.0311e-9
    spice.progress(f"clocking at {corner['name']}: gate opens at {GATE_OPEN * 1e9:.3f} ns, "
                   f"rst falls at {release * 1e9:.3f} ns, gate closes at {close * 1e9:.3f} ns")
    load = {line: value / vdd for line, value in charge.items()}
    deck = "\n".join([
        parts.header(corner, "clocking gate sequence"),
        parts.supplies("bench", "clock"),
        parts.strobe_sources(vdd, "strobep", "stroben"),
        parts.step_source("en", "en", vdd, [*BLIP, GATE_OPEN, close], first=0),
        parts.step_source("rst", "rst", vdd, [release], first=1),
        "Xgate strobep stroben en gatep gaten alive vddclock 0 stbgate",

        # Drive clkbuf straight from the gate. Its 12-fin input stands in for the 16-fin input of
        # the strobe delay cell, whose 17 groups would double the CPU time of this run.
        f"Xbuffer gatep gaten {parts.trim_pins(parts.NOMINAL_TRIM, 'vddclock')} clk clkb vddclock 0 clkbuf",
        "Xdivider clk clkb rst c2 c2b c4 c4b c8 vddclock 0 clkdiv",
        "Calive alive 0 {2f*wireload*cscale}",
        "Crdclk c8 0 {cline*cscale}",  # rdclk: one slice of line to the logic
        parts.line_instances(cfar, "pin"),
        *[f"Cpin_{net} {net}_pin 0 {load[net.rstrip('b')]:.5g}" for net in parts.CLOCK_LINES],
        counter_start(),
    ])
    vectors = ["v(gatep)", "v(gaten)", "v(clk)", "v(clk_pin)", "v(clkb_pin)", "v(c2)", "v(c2b)", "v(c4)",
               "v(c4b)", "v(c8)", "v(alive)"]
    table = parts.simulate(deck, corner["folder"] / "gate", "gate", vectors, STOP)
    middle = vdd / 2

    # Count runt pulses at the gate output
    runts = 0
    for name in ("v(gatep)", "v(gaten)"):
        times, _ = measure_crossings(table, name, middle)
        widths = np.diff(times[times > SETTLE])
        runts += int(np.count_nonzero(widths < RUNT_FRACTION * UI))
    spice.progress(f"  {runts} runt pulses at the gate output")

    # Check the divider against the clock
    # An edge in reset, a wrong count of clock edges between two rising edges, and each of the
    # first two periods that never came are one error each.
    clock = parts.rising(table, "v(clk)", middle)
    divider_errors = 0
    for name, ratio in (("v(c2)", 2), ("v(c2b)", 2), ("v(c4)", 4), ("v(c4b)", 4), ("v(c8)", 8)):
        edges = parts.rising(table, name, middle)
        early = edges[(edges > SETTLE) & (edges < release)]
        late = edges[(edges > release) & (edges < close)]
        counts = [int(np.count_nonzero((clock > a) & (clock <= b))) for a, b in zip(late[:-1], late[1:])]
        wrong = sum(count != ratio for count in counts)
        divider_errors += len(early) + wrong + max(0, 2 - len(counts))
        spice.progress(f"  {name}: {len(early)} edges in reset, clock edges between rising edges {counts}")

    # Compare clk and clkb at the sampler pins while the gate is open
    window = (GATE_OPEN + 4 * PERIOD, close)
    rise, rise_dir = measure_crossings(table, "v(clk_pin)", middle)
    fall, fall_dir = measure_crossings(table, "v(clkb_pin)", middle)
    keep = (rise > window[0]) & (rise < window[1])
    rise, rise_dir = rise[keep], rise_dir[keep]
    keep = (fall > window[0]) & (fall < window[1])
    fall, fall_dir = fall[keep], fall_dir[keep]
    # Skip the first and last clk edges of the window, whose clkb partners may lie outside it
    skew = []
    for time, direction in zip(rise[1:-1], rise_dir[1:-1]):
        partners = fall[fall_dir == -direction]
        skew.append(np.min(np.abs(partners - time)))

    # Measure each sampling interval and each high phase against one UI
    clock_up = rise[rise_dir > 0]
    clockb_up = fall[fall_dir > 0]
    duty = list(np.abs(parts.following(clock_up, clockb_up, PERIOD) - UI))
    duty += list(np.abs(parts.following(clockb_up, clock_up, PERIOD) - UI))
    for times, directions in ((rise, rise_dir), (fall, fall_dir)):
        high = np.diff(times)[directions[:-1] > 0]
        duty += list(np.abs(high - UI))

    # Check that alive toggles every 32 ungated cycles
    alive = parts.all_crossings(table, "v(alive)", middle)
    alive = alive[alive > SETTLE]
    spacing = np.diff(alive) / PERIOD
    alive_ok = int(len(spacing) >= 2 and np.all(np.abs(spacing - ALIVE_CYCLES) < 0.25))
    spice.progress(f"  alive spacing in strobe cycles: {np.round(spacing, 2).tolist()}")

    parts.report({
        "runt_pulses": runts,
        "divider_errors": divider_errors,
        "divider_ok": int(divider_errors == 0),
        "clk_skew_ps": float(np.max(skew)) * 1e12,
        "duty_error_ps": float(np.max(duty)) * 1e12,
        "alive_ok": alive_ok,
        "cpu_s": parts.cpu_seconds(),
    })


def measure_crossings(table, name, level):
    return parts.measure.crossings(table["time"], table[name], level)


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"clocking: {error}", file=sys.stderr)
        sys.exit(1)
