"""Capture bench"""

import sys

import numpy as np

import capture_parts as parts
from capture_parts import PERIOD, UI, measure, prbs, spice

RELEASE_CYCLE = 2
COMPARE_DELAY = 1.3e-9
SAMPLES = 16

# Take steps of up to 8 ps in the PRBS run, where 5 ps took 40 % more time points. Against a 1 ps
# run at tt and ff_cold, clk_to_q moved by at most 1.2 ps, d_to_rdclk by 0.5 ps and the pin charges
# by 2 %.
PRBS_STEP = 8e-12


def release_time():
    """Middle of the strobe's low phase in the release cycle."""
    return parts.strobe_rise(RELEASE_CYCLE) + 1.5 * UI


def capture_deck(corner, title, cfar, bits, data_start):
    vdd = corner["vdd"]
    return "\n".join([
        parts.header(corner, title),
        parts.supplies("bench", "clock", "capture"),
        parts.strobe_sources(vdd),
        parts.step_source("rst", "rst", vdd, [release_time()], first=1),
        parts.data_sources(vdd, bits, data_start),
        f"Xbuffer inp inn {parts.trim_pins(parts.NOMINAL_TRIM, 'vddclock')} clk clkb vddclock 0 clkbuf",
        "Xdivider clk clkb rst c2 c2b c4 c4b c8 vddclock 0 clkdiv",
        parts.line_instances(cfar),
        parts.bit_slice("vddcapture"),
    ])


def phase_run(corner):
    """Short run that finds the clock and data delays and the clock-pin charge."""
    vdd = corner["vdd"]
    cycles = 4
    bits = prbs.clock_bits(int(1.8e-9 / UI))
    start = release_time() + 0.25e-9
    stop = start + cycles * PERIOD
    deck = capture_deck(corner, "capture phase run", parts.ESTIMATED_LOADS, bits, 0.0)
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


def main():
    corner = spice.corner()
    vdd = corner["vdd"]

    # Find the sampling phase and the far-end loads
    spice.progress(f"capture at {corner['name']}: phase run")
    rise_phase, fall_phase, data_delay, charge = phase_run(corner)
    cfar = parts.far_loads(charge, vdd)
    spice.progress(f"  clock edges at {rise_phase * 1e12:.1f} and {fall_phase * 1e12:.1f} ps into the bit, "
                   f"data delay {data_delay * 1e12:.1f} ps")
    spice.progress(f"  clock-pin charge per cycle {charge['sampler'] * 1e15:.3f} fC a sampler, "
                   f"{charge['clk'] * 1e15:.3f} fC a bit")

    # Centre the bits on the mean of the two sampling edges
    centre = (rise_phase + fall_phase) / 2
    data_start = (centre - data_delay - UI / 2) % UI + UI

    # Run PRBS7 through both samplers and the deser
    compare_from = release_time() + COMPARE_DELAY
    stop = compare_from + SAMPLES * 4 * PERIOD + 0.1e-9
    pattern = prbs.prbs7(prbs.PRBS7_PERIOD)
    bits = np.resize(pattern, int(stop / UI) + 2)
    spice.progress(f"capture at {corner['name']}: PRBS7 run to {stop * 1e9:.2f} ns")
    deck = capture_deck(corner, "capture PRBS7 run", cfar, bits, data_start)
    outputs = [f"v(d{k})" for k in range(8)]
    vectors = ["v(clk_pin)", "v(clkb_pin)", "v(c2_pin)", "v(qe)", "v(qeb)", "v(qo)", "v(qob)", "v(c8)", *outputs,
               "i(vcapture)", "i(vclock)", *parts.PIN_AMMETERS]
    table = parts.simulate(deck, corner["folder"] / "prbs", "prbs", vectors, stop, longest_step=PRBS_STEP)

    # Read the word on every rdclk edge
    rdclk = parts.all_crossings(table, "v(c8)", vdd / 2)
    reads = rdclk[(rdclk >= compare_from) & (rdclk <= stop - 0.02e-9)]
    received = []
    for time in reads:
        for name in outputs:
            received.append(int(np.interp(time, table["time"], table[name]) > vdd / 2))
    errors, compared, _ = measure.count_errors(np.array(received, dtype=np.uint8), pattern)
    spice.progress(f"  {compared} bits read on {len(reads)} rdclk edges, {errors} errors")

    # Time from each output change to the nearest rdclk edge
    settled = release_time()
    changes = np.concatenate([parts.all_crossings(table, name, vdd / 2) for name in outputs])
    changes = changes[changes > settled]
    edges = rdclk[rdclk > settled]
    if len(changes) == 0 or len(edges) < 2:
        raise spice.SimulationError("the deser outputs or rdclk never toggled")
    gap = np.min(np.abs(changes[:, None] - edges[None, :]))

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
        "errors": errors,
        "bits": compared,
        "d_to_rdclk_ps": gap * 1e12,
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
