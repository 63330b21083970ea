"""Capture bench"""

import sys

import numpy as np

import capture_parts as parts
from capture_parts import PERIOD, UI, measure, prbs, spice

RELEASE_CYCLE = 2
COMPARE_DELAY = 1.3e-9
SAMPLES = 16

# Slices at both ends of the clock lines: prefix of their nets, line node and supply. D3 sits on
# the tap next to the divider and another bit at the far end, where the pins of the remaining six
# bits hang as capacitance. The far slice samples D3's data as late as its clock lags, 7 to 13 ps,
# because data centred on its own clock added a quarter to the time points of the PRBS run.
SLICES = {"near": ("", "tap", "capture"), "far": ("far_", "far", "far")}
LUMPED_BITS = parts.OTHER_BITS - 1

# Take steps of up to 8 ps in the PRBS run, where 5 ps took 40 % more time points. Against a 1 ps
# run at tt and ff_cold, clk_to_q moved by at most 1.2 ps, d_to_rdclk by 0.5 ps and the pin charges
# by 2 %. With both slices and the present cells, against 1 ps runs at ss_hot and ff_cold, d_to_rdclk
# moved by 1.4 and 3.5 ps. The latest output changes came up to 3.1 ps later, on the safe side for
# setup, and the earliest up to 0.8 ps later, on the unsafe side for hold.
PRBS_STEP = 8e-12


def release_time():
    """Middle of the strobe's low phase in the release cycle."""
    return parts.strobe_rise(RELEASE_CYCLE) + 1.5 * UI


def capture_deck(corner, title, cfar, bits, data_start, slices=SLICES):
    vdd = corner["vdd"]
    return "\n".join([
        parts.header(corner, title),
        parts.supplies("bench", "clock", *(supply for _, _, supply in slices.values())),
        parts.strobe_sources(vdd),
        parts.step_source("rst", "rst", vdd, [release_time()], first=1),
        parts.data_sources(vdd, bits, data_start),
        f"Xbuffer inp inn {parts.trim_pins(parts.NOMINAL_TRIM, 'vddclock')} clk clkb vddclock 0 clkbuf",
        "Xdivider clk clkb rst c2 c2b c4 c4b c8 vddclock 0 clkdiv",
        "Crdclk c8 0 {cline*cscale}",  # rdclk: one slice of line to the logic
        parts.line_instances(cfar),
        *[parts.bit_slice(f"vdd{supply}", node, prefix) for prefix, node, supply in slices.values()],
    ])


def phase_run(corner):
    """Short run of D3 alone that finds the clock and data delays and the clock-pin charge."""
    vdd = corner["vdd"]
    cycles = 4
    bits = prbs.clock_bits(int(1.8e-9 / UI))
    start = release_time() + 0.25e-9
    stop = start + cycles * PERIOD
    near = {"near": SLICES["near"]}
    deck = capture_deck(corner, "capture phase run", parts.ESTIMATED_LOADS, bits, 0.0, near)
    vectors = ["v(clk_tap)", "v(clkb_tap)", "v(dp)", *parts.PIN_AMMETERS]
    table = parts.simulate(deck, corner["folder"] / "phase", "phase", vectors, stop)

    # Take delays modulo the bit and strobe periods
    clock = parts.rising(table, "v(clk_tap)", vdd / 2)
    clockb = parts.rising(table, "v(clkb_tap)", vdd / 2)
    data = parts.all_crossings(table, "v(dp)", vdd / 2)
    if len(clock) < 4 or len(clockb) < 4 or len(data) < 8:
        raise spice.SimulationError("phase run: the clock or the data did not toggle")
    rise_phase = float(np.median((clock - parts.strobe_rise(0)) % UI))
    fall_phase = float(np.median((clockb - parts.strobe_rise(0)) % UI))
    data_delay = float(np.median(data % UI))
    charge = parts.pin_charges(table, start, cycles)
    return rise_phase, fall_phase, data_delay, charge


def words(table, reads, prefix, vdd):
    """Bits d0 to d7 of a slice at each read time, d0 first."""
    received = []
    for time in reads:
        for k in range(8):
            received.append(int(np.interp(time, table["time"], table[f"v({prefix}d{k})"]) > vdd / 2))
    return np.array(received, dtype=np.uint8)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]

    # Find the sampling phase and the far-end loads
    spice.progress(f"capture at {corner['name']}: phase run")
    rise_phase, fall_phase, data_delay, charge = phase_run(corner)
    cfar = parts.far_loads(charge, vdd, LUMPED_BITS)
    spice.progress(f"  clock edges at {rise_phase * 1e12:.1f} and {fall_phase * 1e12:.1f} ps into the bit, "
                   f"data delay {data_delay * 1e12:.1f} ps")
    spice.progress(f"  clock-pin charge per cycle {charge['sampler'] * 1e15:.3f} fC a sampler, "
                   f"{charge['clk'] * 1e15:.3f} fC a bit")

    # Centre the bits on the mean of D3's two sampling edges
    centre = (rise_phase + fall_phase) / 2
    data_start = (centre - data_delay - UI / 2) % UI + UI

    # Run PRBS7 through both slices
    compare_from = release_time() + COMPARE_DELAY
    stop = compare_from + SAMPLES * 4 * PERIOD + 0.1e-9
    pattern = prbs.prbs7(prbs.PRBS7_PERIOD)
    bits = np.resize(pattern, int(stop / UI) + 2)
    spice.progress(f"capture at {corner['name']}: PRBS7 run to {stop * 1e9:.2f} ns")
    deck = capture_deck(corner, "capture PRBS7 run", cfar, bits, data_start)
    outputs = {name: [f"v({prefix}d{k})" for k in range(8)] for name, (prefix, _, _) in SLICES.items()}
    vectors = ["v(clk_pin)", "v(clkb_pin)", "v(c2_pin)", "v(qe)", "v(qeb)", "v(qo)", "v(qob)", "v(c8)",
               "v(far_clk_pin)", "v(far_clkb_pin)", *outputs["near"], *outputs["far"], "i(vcapture)", "i(vclock)",
               *parts.PIN_AMMETERS]
    table = parts.simulate(deck, corner["folder"] / "prbs", "prbs", vectors, stop, longest_step=PRBS_STEP)

    # Read both slices' words on every rdclk edge
    rdclk, rdclk_directions = measure.crossings(table["time"], table["v(c8)"], vdd / 2)
    reads = rdclk[(rdclk >= compare_from) & (rdclk <= stop - 0.02e-9)]
    errors, compared = {}, {}
    for name, (prefix, _, _) in SLICES.items():
        errors[name], compared[name], _ = measure.count_errors(words(table, reads, prefix, vdd), pattern)
        spice.progress(f"  {name} slice: {compared[name]} bits read on {len(reads)} rdclk edges, "
                       f"{errors[name]} errors")

    # Time from each output change to the nearest rdclk edge
    settled = release_time()
    changes = np.concatenate([parts.all_crossings(table, name, vdd / 2) for name in outputs["near"]])
    changes = changes[changes > settled]
    edges = rdclk[rdclk > settled]
    if len(changes) == 0 or len(edges) < 2:
        raise spice.SimulationError("the deser outputs or rdclk never toggled")
    gap = np.min(np.abs(changes[:, None] - edges[None, :]))

    # Time each output change of both slices against the rdclk edges around it, from the compared window on
    timed = {}
    for name in SLICES:
        changes = np.concatenate([parts.all_crossings(table, output, vdd / 2) for output in outputs[name]])
        try:
            timed[name] = parts.arrival(changes[changes > compare_from], edges, rdclk_directions[rdclk > settled])
        except ValueError as error:
            raise spice.SimulationError(f"{name} slice: {error}") from None
        for side, groups in timed[name].items():
            for edge, times in groups.items():
                spice.progress(f"  {name} slice, {times.size} changes {side} {edge} rdclk edges: "
                               f"{np.min(times) * 1e12:.1f} to {np.max(times) * 1e12:.1f} ps")
    arrival = parts.arrival_figures(*timed.values())

    # Show how late the far slice samples against D3
    for name in ("clk", "clkb"):
        near = parts.rising(table, f"v({name}_pin)", vdd / 2)
        lag = parts.following(near[near > compare_from], parts.rising(table, f"v(far_{name}_pin)", vdd / 2), UI)
        if lag.size == 0:
            raise spice.SimulationError(f"far slice: {name} never switched")
        spice.progress(f"  far slice's {name} edges {np.min(lag) * 1e12:.1f} to {np.max(lag) * 1e12:.1f} ps "
                       f"after D3's")

    # Show where c2 lands against the pairs that it samples
    clock = parts.rising(table, "v(clk_pin)", vdd / 2)
    divided = parts.all_crossings(table, "v(c2_pin)", vdd / 2)
    lag = parts.following(clock[clock > compare_from], divided, PERIOD)
    spice.progress(f"  c2 edges at the deser {np.min(lag) * 1e12:.1f} to {np.max(lag) * 1e12:.1f} ps after rising clk")

    # Clock to q of both samplers
    delays = []
    for clock, outputs_of in (("v(clk_pin)", ("v(qe)", "v(qeb)")), ("v(clkb_pin)", ("v(qo)", "v(qob)"))):
        starts = parts.rising(table, clock, vdd / 2)
        starts = starts[starts > settled]
        for name in outputs_of:
            delays.append(parts.following(starts, parts.all_crossings(table, name, vdd / 2), UI))
    delays = np.concatenate(delays)
    if len(delays) == 0:
        raise spice.SimulationError("the samplers never switched")

    # Charge and power over the compared window
    cycles = 4 * int((stop - compare_from) / (4 * PERIOD))
    charge = parts.pin_charges(table, compare_from, cycles)
    window = (compare_from, compare_from + cycles * PERIOD)
    parts.report({
        "errors": errors["near"],
        "bits": compared["near"],
        "far_errors": errors["far"],
        "d_to_rdclk_ps": gap * 1e12,
        "d_after_edge_min_ps": arrival["after_min"] * 1e12,
        "d_after_edge_max_ps": arrival["after_max"] * 1e12,
        "d_before_edge_min_ps": arrival["before_min"] * 1e12,
        "d_before_edge_max_ps": arrival["before_max"] * 1e12,
        "clk_to_q_ps": float(np.max(delays)) * 1e12,
        "clock_pin_fc": charge["sampler"] * 1e15,
        "bit_clock_fc": charge["clk"] * 1e15,
        "power_mw": parts.supply_power(table, "i(vcapture)", *window, vdd) * 1e3,
        "clock_power_mw": parts.supply_power(table, "i(vclock)", *window, vdd) * 1e3,
        "cpu_s": parts.cpu_seconds(),
    })


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"capture: {error}", file=sys.stderr)
        sys.exit(1)
