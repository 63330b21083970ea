"""Receiver offset bench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rxfe_offset  # noqa: E402
from ranzel import measure, spice  # noqa: E402

DATA_SEEDS = range(1, 11)
STROBE_SEEDS = range(101, 111)
PERIOD = 1 / 6.4e9
SOURCE_EDGE = 20e-12
SOURCE_OHM = 50
PAD = 150e-15
SETTLE = 0.5e-9

SUPPLY_RAMP = 30e-12
MAX_STEP = 2.5e-12

# converter sweep at the pads, then a clocked sweep about each seed's crossing
COARSE_SPAN = 0.03
COARSE_RAMP = 0.75e-9
FINE_SPAN = 0.0035
FINE_CYCLES = 12

BENCH_CELLS = """
.subckt bench_inv a y vdd vss nfin=2
Np y a vdd vdd pmos_lvt nfin={nfin} l=21n asej={junction_area(nfin)} adej={junction_area(nfin)} psej={junction_perimeter(nfin)} pdej={junction_perimeter(nfin)}
Nn y a vss vss nmos_lvt nfin={nfin} l=21n asej={junction_area(nfin)} adej={junction_area(nfin)} psej={junction_perimeter(nfin)} pdej={junction_perimeter(nfin)}
.ends

* Load the buffer input with 1 fF, because a net of FinFET gates alone stalls the time step.
.subckt bench_clock in clk vdd vss
Rsource in a 50
Ca a vss {1f*cscale}
Xfirst a m vdd vss bench_inv nfin=8
Xsecond m clk vdd vss bench_inv nfin=32
Cm m vss {cwire*cscale}
.ends

* Each pad leg is fed through the source resistance, so the pads see half the source difference.
.subckt bench_pads diff cm padp padn vdd vss
Epos srcp cm diff 0 0.5
Eneg srcn cm diff 0 -0.5
Rpos srcp padp {source_ohm}
Rneg srcn padn {source_ohm}
Cpadp padp vss {pad*cscale}
Cpadn padn vss {pad*cscale}
.ends
"""


def flip_point(inputs, decisions):
    """The input at which the decision changes over a monotonic sweep.

    The decision must be 0 below the flip and 1 above it, and change exactly once.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or inputs.size < 2:
        raise ValueError(f"{inputs.size} inputs against {decisions.size} decisions")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("the sweep holds NaN or infinity")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")

    # Turn a falling sweep around so that one rule fits both directions.
    steps = np.diff(inputs)
    if np.all(steps < 0):
        inputs, decisions = inputs[::-1], decisions[::-1]
    elif not np.all(steps > 0):
        raise ValueError("the sweep is not monotonic")

    changes = np.flatnonzero(decisions[1:] != decisions[:-1])
    if changes.size == 0:
        raise ValueError(f"no flip between {inputs[0] * 1e3:.2f} and {inputs[-1] * 1e3:.2f} mV")
    if changes.size > 1:
        raise ValueError(f"{changes.size} flips in one sweep")
    if decisions[0] != 0:
        raise ValueError("the decision falls as the input rises, so the sign is swapped")
    k = changes[0]
    return float((inputs[k] + inputs[k + 1]) / 2)


def sweep_offset(inputs, decisions):
    """Offset and hysteresis from a sweep that rises to its peak and falls back."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.size < 4:
        raise ValueError("the sweep is too short")
    peak = int(np.argmax(inputs))
    rising = flip_point(inputs[:peak + 1], decisions[:peak + 1])
    falling = flip_point(inputs[peak:], decisions[peak:])
    return (rising + falling) / 2, rising - falling


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to judge")
    return float(values[np.argmax(np.abs(values))])


def deck_head(corner, title, netlist, copies):
    lines = [f"* {title} at {corner['name']}",
             f".include {corner['header']}",
             f".include {corner['netlist']}",
             f".param source_ohm={SOURCE_OHM} pad={PAD}",
             BENCH_CELLS]

    # Draw mismatched copies
    for label, seed, names in copies:
        generator = np.random.default_rng(seed)
        for name in names:
            lines += rxfe_offset.with_mismatch(
                rxfe_offset.subcircuit(netlist, name), name, label, generator)

    # Ramp the supplies and bias the amplifiers
    lines += [f"Vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})",
              f"Vcm cm 0 pwl(0 0 {SUPPLY_RAMP} {{vdd/2}})",
              "Iref vdd vbn 100u",
              "Nref vbn vbn 0 0 nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}"]
    return lines


def front_end(seed, centre, span, duration):
    """Swept pads, termination, amplifier and converter of one receiver."""
    low, high = 2 * (centre - span), 2 * (centre + span)
    return [
        f"Vdiff{seed} diff{seed} 0 pwl(0 {low:.6f} {SETTLE} {low:.6f} "
        f"{SETTLE + duration} {high:.6f} {SETTLE + 2 * duration} {low:.6f})",
        f"Xpads{seed} diff{seed} cm padp{seed} padn{seed} vdd 0 bench_pads",
        f"Xterm{seed} padp{seed} padn{seed} ct{seed} vdd vdd 0 rxterm",
        f"Xamp{seed} padp{seed} padn{seed} ap{seed} an{seed} vbn vdd 0 rxamp_seed{seed}",
        f"Xc2c{seed} ap{seed} an{seed} cp{seed} cn{seed} vdd 0 c2c_seed{seed}",
    ] + [f"C{net}{seed} {net}{seed} 0 {{cwire*cscale}}" for net in ("ap", "an", "cp", "cn")]


def control(saved, stop, output, max_step=MAX_STEP):
    # Start from rest, because an operating point of ten latching slices fails after minutes.
    return [".options rshunt=1e9 method=gear",
            ".control",
            "set num_threads=1",
            "option klu",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran 1p {stop} 0 {max_step} uic",
            f"wrdata {output} {' '.join(saved)}",
            ".endc",
            ".end"]


def data_deck(corner, netlist, centres, span, clocked):
    copies = [(f"seed{seed}", seed, ("rxamp", "c2c")) for seed in DATA_SEEDS]
    copies += [(f"seed{seed}{edge}", (seed, k), ("sampler",))
               for seed in DATA_SEEDS for k, edge in enumerate(("rise", "fall"), start=1)]
    lines = deck_head(corner, "Data receiver offset", netlist, copies)
    duration = FINE_CYCLES * PERIOD if clocked else COARSE_RAMP
    stop = SETTLE + 2 * duration + PERIOD

    # Clock both sampler phases, or hold them in precharge for the converter sweep
    if clocked:
        lines += [
            f"Vclk clksource 0 pulse(0 {{vdd}} {SETTLE - PERIOD / 2} {SOURCE_EDGE} {SOURCE_EDGE} "
            f"{PERIOD / 2 - SOURCE_EDGE} {PERIOD})",
            f"Vclkb clkbsource 0 pulse(0 {{vdd}} {SETTLE} {SOURCE_EDGE} {SOURCE_EDGE} "
            f"{PERIOD / 2 - SOURCE_EDGE} {PERIOD})",
        ]
    else:
        lines += ["Vclk clksource 0 0", "Vclkb clkbsource 0 0"]
    lines += [
        "Xclk clksource clk vdd 0 bench_clock",
        "Xclkb clkbsource clkb vdd 0 bench_clock",
        "Cclk clk 0 {cwire*cscale}",
        "Cclkb clkb 0 {cwire*cscale}",
    ]

    # Build the data slices at mid code
    for seed, centre in zip(DATA_SEEDS, centres):
        lines += front_end(seed, centre, span, duration)
        lines += [
            f"Xdly{seed} cp{seed} cn{seed} 0 0 0 0 0 0 vdd dp{seed} dn{seed} vdd 0 dly",
            f"Xrise{seed} dp{seed} dn{seed} clk qe{seed} qeb{seed} vdd 0 sampler_seed{seed}rise",
            f"Xfall{seed} dp{seed} dn{seed} clkb qo{seed} qob{seed} vdd 0 sampler_seed{seed}fall",
            f"Xloade{seed} qe{seed} loade{seed} vdd 0 deser_buffer",
            f"Xloado{seed} qo{seed} loado{seed} vdd 0 deser_buffer",
        ]
        lines += [f"C{net}{seed} {net}{seed} 0 {{cwire*cscale}}"
                  for net in ("dp", "dn", "qe", "qeb", "qo", "qob")]

    saved = ["v(clk)", "v(clkb)"]
    names = ["clk", "clkb"]
    for seed in DATA_SEEDS:
        saved += [f"v(padp{seed},padn{seed})", f"v(cp{seed},cn{seed})", f"v(qe{seed})", f"v(qo{seed})"]
        names += [f"pad{seed}", f"out{seed}", f"qe{seed}", f"qo{seed}"]
    return "\n".join(lines) + "\n", names, stop, saved


def strobe_deck(corner, netlist):
    copies = [(f"seed{seed}", seed, ("rxamp", "c2c")) for seed in STROBE_SEEDS]
    lines = deck_head(corner, "Strobe receiver offset", netlist, copies)
    stop = SETTLE + 2 * COARSE_RAMP + PERIOD

    # Build the strobe slices up to the gate, which is open
    for seed in STROBE_SEEDS:
        lines += front_end(seed, 0.0, COARSE_SPAN, COARSE_RAMP)
        lines += [
            f"Xgate{seed} cp{seed} cn{seed} vdd gp{seed} gn{seed} alive{seed} vdd 0 stbgate",
            f"Xloadp{seed} gp{seed} loadp{seed} vdd 0 dly_inv",
            f"Xloadn{seed} gn{seed} loadn{seed} vdd 0 dly_inv",
        ]
        lines += [f"C{net}{seed} {net}{seed} 0 {{cwire*cscale}}" for net in ("gp", "gn")]

    saved, names = [], []
    for seed in STROBE_SEEDS:
        saved += [f"v(padp{seed},padn{seed})", f"v(cp{seed},cn{seed})"]
        names += [f"pad{seed}", f"out{seed}"]
    lines += control(saved, stop, "strobe.txt")
    return "\n".join(lines) + "\n", names, stop


def run_retrying(deck, saved, stop, folder, name):
    """Run a data deck, and once more at a 1 ps step limit if the time step collapses."""
    try:
        spice.run(deck + "\n".join(control(saved, stop, "data.txt")) + "\n", folder, name,
                  outputs=["data.txt"])
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        spice.progress(f"offset: {name} stalled, rerun at a 1 ps step limit")
        spice.run(deck + "\n".join(control(saved, stop, "data.txt", 1e-12)) + "\n", folder, name,
                  outputs=["data.txt"])


def converter_offsets(table, seeds, stop):
    """Offset and hysteresis where each converter output crosses, every time point a decision."""
    kept = (table["time"] > SETTLE) & (table["time"] < stop - PERIOD)
    results = []
    for seed in seeds:
        decisions = (table[f"out{seed}"][kept] > 0).astype(np.uint8)
        try:
            results.append(sweep_offset(table[f"pad{seed}"][kept], decisions))
        except ValueError as error:
            raise spice.SimulationError(f"seed {seed} converter: {error}") from None
    return results


def sampled_offsets(table, vdd, stop):
    """Offsets of the rising-edge and the falling-edge sampler of every data seed."""
    results = []
    for seed in DATA_SEEDS:
        found = []
        for clock, output in (("clk", f"qe{seed}"), ("clkb", f"qo{seed}")):
            times, directions = measure.crossings(table["time"], table[clock], vdd / 2)
            edges = times[(directions > 0) & (times > SETTLE) & (times < stop - PERIOD)]

            # Read q late in the cycle, after it has settled and before the next edge.
            levels = np.interp(edges + 0.6 * PERIOD, table["time"], table[output])
            if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
                raise spice.SimulationError(f"seed {seed}: {output} is not at a rail when read")
            inputs = np.interp(edges, table["time"], table[f"pad{seed}"])
            try:
                found.append(sweep_offset(inputs, (levels > vdd / 2).astype(np.uint8)))
            except ValueError as error:
                raise spice.SimulationError(f"seed {seed} {output}: {error}") from None
        results.append(found)
    return results


def measure_data(corner, netlist):
    # Sweep the converters with the clock stopped
    spice.progress(f"offset: data converters, sweep of {COARSE_SPAN * 2e3:.0f} mV "
                   f"over {COARSE_RAMP * 1e9:.1f} ns each way")
    deck, names, stop, saved = data_deck(corner, netlist, [0.0] * len(DATA_SEEDS), COARSE_SPAN, clocked=False)
    run_retrying(deck, saved, stop, corner["folder"], "data_converter")
    table = spice.load_wrdata(corner["folder"] / "data.txt", names, tstop=stop)
    coarse = converter_offsets(table, DATA_SEEDS, stop)
    for seed, (offset, _) in zip(DATA_SEEDS, coarse):
        spice.progress(f"offset: data seed {seed} converter crossing {offset * 1e3:+.2f} mV")

    # Clock the samplers through a narrow sweep about each crossing
    spice.progress(f"offset: data samplers, sweep of {FINE_SPAN * 2e3:.0f} mV "
                   f"over {FINE_CYCLES} cycles each way")
    centres = [offset for offset, _ in coarse]
    deck, names, stop, saved = data_deck(corner, netlist, centres, FINE_SPAN, clocked=True)
    run_retrying(deck, saved, stop, corner["folder"], "data_sampler")
    table = spice.load_wrdata(corner["folder"] / "data.txt", names, tstop=stop)
    fine = sampled_offsets(table, corner["vdd"], stop)

    offsets, widths = [], []
    for seed, found in zip(DATA_SEEDS, fine):
        offsets.append(worst([offset for offset, _ in found]))
        widths.append(max(width for _, width in found))
        spice.progress(f"offset: data seed {seed} offset {offsets[-1] * 1e3:+.2f} mV "
                       f"(rising-edge sampler {found[0][0] * 1e3:+.2f}, falling-edge {found[1][0] * 1e3:+.2f}), "
                       f"hysteresis {widths[-1] * 1e3:.2f} mV")
    return offsets, widths


def measure_strobe(corner, netlist):
    spice.progress(f"offset: strobe converters, sweep of {COARSE_SPAN * 2e3:.0f} mV "
                   f"over {COARSE_RAMP * 1e9:.1f} ns each way")
    deck, names, stop = strobe_deck(corner, netlist)
    spice.run(deck, corner["folder"], "strobe", outputs=["strobe.txt"])
    table = spice.load_wrdata(corner["folder"] / "strobe.txt", names, tstop=stop)

    offsets, widths = [], []
    for seed, (offset, width) in zip(STROBE_SEEDS, converter_offsets(table, STROBE_SEEDS, stop)):
        offsets.append(offset)
        widths.append(width)
        spice.progress(f"offset: strobe seed {seed} offset {offset * 1e3:+.2f} mV, hysteresis {width * 1e3:.2f} mV")
    return offsets, widths


def main():
    try:
        corner = spice.corner()
        netlist = corner["netlist"].read_text()
        data, data_widths = measure_data(corner, netlist)
        strobe, strobe_widths = measure_strobe(corner, netlist)
    except (spice.SimulationError, ValueError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1

    # Print one figure for every seed of each receiver
    for offsets, widths in ((data, data_widths), (strobe, strobe_widths)):
        for offset in offsets:
            print(f"offset_mv = {abs(offset) * 1e3:.3f}")
        print(f"offset_sigma_mv = {np.std(offsets, ddof=1) * 1e3:.3f}")
        print(f"hysteresis_mv = {max(widths) * 1e3:.3f}")
    spice.progress(f"offset: worst data {abs(worst(data)) * 1e3:.2f} mV, "
                   f"worst strobe {abs(worst(strobe)) * 1e3:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
