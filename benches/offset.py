"""Receiver offset bench"""

import math
import resource
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, stats

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ranzel import measure, mismatch, spice  # noqa: E402

SEEDS = range(1, 11)
PERIOD = 1 / 6.4e9
HALF = PERIOD / 2
SOURCE_OHM = 50
PAD = 150e-15
SUPPLY_RAMP = 30e-12

# Locating ramp with the clocks stopped
RAMP_SPAN = 0.03
RAMP_TIME = 1.0e-9
RAMP_START = 0.3e-9
RAMP_STEP = 10e-12

# Counted decisions about the located crossing
# Each input is held for a whole clock period before the decision that counts it, because the
# converter takes 60 to 120 ps to follow a step of a few millivolts near its threshold.
NOISE_RMS = 2.5e-3
NOISE_SEED = 7
LEVEL_STEP = 1.25e-3
LEVEL_COUNT = 8
ROUNDS = 4
SETTLE = 0.3e-9
HOLD = 10e-12
EDGE = 10e-12
COUNT_STEP = 10e-12
RETRY_SCALES = (1, 0.8, 0.5)
READ_DELAY = 0.6 * PERIOD

# Fit acceptance
OUTER_FRACTION = 0.25
FIT_P_VALUE = 1e-3
WIDTH_RANGE = 5
DRAW_DIFFERENCE = 1e-5

BENCH_CELLS = """
* A pad leg of 50 ohm and 150 fF from each side of the differential source
.subckt offset_pads diff cm padp padn vss
Epos srcp cm diff 0 0.5
Eneg srcn cm diff 0 -0.5
Rpos srcp padp {source_ohm}
Rneg srcn padn {source_ohm}
Cpadp padp vss {pad*cscale}
Cpadn padn vss {pad*cscale}
.ends

* The strobe gate's inputs, about 21 fins of gate on each converter output
.subckt offset_gate_load a vdd vss
Np y a vdd vdd pmos_lvt nfin=10 l=21n asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Nn y a vss vss nmos_lvt nfin=10 l=21n asej={junction_area(10)} adej={junction_area(10)} psej={junction_perimeter(10)} pdej={junction_perimeter(10)}
Cy y vss {cwire*cscale}
.ends
"""


def level_offsets():
    """Input levels about the located crossing, evenly spaced and centred."""
    return (np.arange(LEVEL_COUNT) - (LEVEL_COUNT - 1) / 2) * LEVEL_STEP


def spread_order(count):
    """0 to count - 1 in bit-reversed order, so that neighbours in the list lie far apart."""
    bits = max(1, (count - 1).bit_length())
    order = [int(format(k, f"0{bits}b")[::-1], 2) for k in range(2 ** bits)]
    return np.array([k for k in order if k < count])


def stimulus():
    """Sampler, decision time, level index and noise of every counted decision.

    The rising-edge sampler counts first and the falling-edge sampler second, each deciding once a
    period and visiting every level ROUNDS times, in a fresh order each round. At each level a
    sampler's noise takes ROUNDS quantiles of a normal distribution, one from each equal-probability
    band, and the place within the band steps from level to level. So a sampler's decisions sample
    the distribution evenly, and the two samplers' quantiles interleave.
    """
    generator = np.random.default_rng(NOISE_SEED)
    samplers, order, noise = [], [], []
    for name, place in (("rise", 0.25), ("fall", 0.75)):
        within = (spread_order(LEVEL_COUNT) + place) / LEVEL_COUNT
        quantiles = (np.arange(ROUNDS)[:, None] + within[None, :]) / ROUNDS
        draws = NOISE_RMS * stats.norm.ppf(generator.permuted(quantiles, axis=0))
        for values in draws:
            levels = generator.permutation(LEVEL_COUNT)
            samplers += [name] * LEVEL_COUNT
            order.append(levels)
            noise.append(values[levels])
    samplers, order, noise = np.array(samplers), np.concatenate(order), np.concatenate(noise)
    half = order.size // 2
    times = SETTLE + np.concatenate([np.arange(1, half + 1) * PERIOD,
                                     np.arange(half + 1, 2 * half + 1) * PERIOD + HALF])
    return samplers, times, order, noise


def stimulus_pwl(times, order, noise):
    """Input about the crossing, each value applied just after the previous decision with a 10 ps edge."""
    values = level_offsets()[order] + noise
    starts = np.concatenate([[SETTLE], times[:-1]]) + HOLD
    points = [(0.0, 0.0)]
    for start, value in zip(starts, values):
        points += [(start, points[-1][1]), (start + EDGE, value)]
    points += [(times[-1] + HOLD, values[-1]), (times[-1] + HOLD + EDGE, 0.0)]
    return " ".join(f"{time * 1e12:.3f}p {value * 1e3:.5f}m" for time, value in points)


def count_stop(times):
    return float(times[-1] + PERIOD)


def fit_threshold(levels, ones, totals, noise):
    """Input at which half the decisions are 1, and the rms width of the transition.

    A cumulative normal is fitted to the counts by maximum likelihood. The counts must rise
    through the levels from near 0 to near 1, follow the fitted curve, and spread over a width
    within a factor of WIDTH_RANGE of the noise that drives them.
    """
    levels = np.asarray(levels, dtype=float)
    ones = np.asarray(ones, dtype=float)
    totals = np.asarray(totals, dtype=float)
    if levels.ndim != 1 or levels.size < 4 or ones.shape != levels.shape or totals.shape != levels.shape:
        raise ValueError(f"{levels.size} levels against {ones.size} counts and {totals.size} totals")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(ones)) and np.all(np.isfinite(totals))):
        raise ValueError("the counts hold NaN or infinity")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the levels do not rise")
    if np.any(totals < 1) or np.any(ones < 0) or np.any(ones > totals) or np.any(ones != np.round(ones)):
        raise ValueError("the counts are not whole numbers of decisions")

    fractions = ones / totals
    if fractions[0] > 1 - OUTER_FRACTION and fractions[-1] < OUTER_FRACTION:
        raise ValueError("the decision falls as the input rises, so the sign is swapped")
    if fractions[0] > OUTER_FRACTION or fractions[-1] < 1 - OUTER_FRACTION:
        raise ValueError(f"the levels do not bracket the 50 % point "
                         f"({fractions[0]:.2f} at the lowest, {fractions[-1]:.2f} at the highest)")

    def probability(centre, width):
        return np.clip(stats.norm.cdf((levels - centre) / width), 1e-12, 1 - 1e-12)

    def log_likelihood(p):
        return np.sum(ones * np.log(p) + (totals - ones) * np.log(1 - p))

    # Fit the centre and the log of the width, which keeps the width positive.
    start = [float(levels[np.argmin(np.abs(fractions - 0.5))]), math.log(noise)]
    found = optimize.minimize(lambda x: -log_likelihood(probability(x[0], math.exp(x[1]))), start,
                              method="Nelder-Mead", options={"xatol": 1e-9, "fatol": 1e-9, "maxiter": 4000})
    if not found.success:
        raise ValueError(f"the fit did not converge: {found.message}")
    centre, width = float(found.x[0]), math.exp(found.x[1])
    if not levels[0] <= centre <= levels[-1]:
        raise ValueError(f"the 50 % point {centre * 1e3:.2f} mV lies outside the levels")
    if not noise / WIDTH_RANGE <= width <= noise * WIDTH_RANGE:
        raise ValueError(f"the transition is {width * 1e3:.2f} mV wide against {noise * 1e3:.2f} mV of noise")

    # Hold the counts to the curve by their deviance, so a count that wanders about fails.
    saturated = np.clip(fractions, 1e-12, 1 - 1e-12)
    deviance = 2 * float(log_likelihood(saturated) - log_likelihood(probability(centre, width)))
    if stats.chi2.sf(deviance, levels.size - 2) < FIT_P_VALUE:
        raise ValueError(f"the counts do not follow one transition (deviance {deviance:.1f} "
                         f"over {levels.size - 2} degrees of freedom)")
    return centre, width


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to judge")
    return float(values[np.argmax(np.abs(values))])


def distinct_draws(signatures):
    """Fail when two seeds gave the same amplifier output, that is the same mismatch draw."""
    for (seed, value), (other, value2) in ((a, b) for k, a in enumerate(signatures.items())
                                          for b in list(signatures.items())[k + 1:]):
        if abs(value - value2) < DRAW_DIFFERENCE:
            raise ValueError(f"seeds {seed} and {other} drew the same mismatch")


def deck(corner, cells, seed, pwl, stop, count_step):
    ramp_end = RAMP_START + 2 * RAMP_TIME
    cycles = LEVEL_COUNT * ROUNDS + 1
    clock_end = SETTLE + (cycles - 1) * PERIOD + 0.75 * PERIOD
    lines = [
        f"* Receiver offset at {corner['name']}, seed {seed}",

        # ngspice keeps the first seed option of a deck, and the corner header sets its own.
        mismatch.seed_option(seed),
        f".include {corner['header']}",
        f".include {cells}",
        f".include {ROOT}/benches/bench_cells.sp",
        f".param source_ohm={SOURCE_OHM} pad={PAD}",
        BENCH_CELLS,

        # Ramp the supplies from rest
        f"Vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})",
        f"Vcm cm 0 pwl(0 0 {SUPPLY_RAMP} {{vdd/2}})",

        # Stimulus: the ramp while en is 0, the counted levels about each crossing while it is 1
        "Ven en 0 0",
        "Vcentred centred 0 0",
        "Vcentres centres 0 0",
        f"Vramp ramp 0 pwl(0 {-RAMP_SPAN} {RAMP_START} {-RAMP_SPAN} {RAMP_START + RAMP_TIME} {RAMP_SPAN} "
        f"{ramp_end} {-RAMP_SPAN})",
        f"Vlevel level 0 pwl({pwl})",
        "Bdiffd diffd 0 v = v(centred) + v(ramp)*(1 - v(en)) + v(level)*v(en)",
        "Bdiffs diffs 0 v = v(centres) + v(ramp)*(1 - v(en)) + v(level)*v(en)",

        # Clock each sampler for its own counted decisions and one edge before them, and hold it in
        # precharge otherwise
        f"Vclkpulse clkpulse 0 pulse(0 1 {SETTLE - EDGE / 2} {EDGE} {EDGE} {HALF - EDGE} {PERIOD})",
        f"Vclkbpulse clkbpulse 0 pulse(0 1 {SETTLE + (cycles - 1) * PERIOD + HALF - EDGE / 2} {EDGE} {EDGE} "
        f"{HALF - EDGE} {PERIOD})",
        f"Vclkgate clkgate 0 pwl(0 1 {clock_end} 1 {clock_end + EDGE} 0)",
        "Bclk clksource 0 v = v(clkpulse)*v(clkgate)*v(en)*v(vdd)",
        "Bclkb clkbsource 0 v = v(clkbpulse)*v(en)*v(vdd)",
        "Xclk clksource clk vdd 0 bench_buffer",
        "Xclkb clkbsource clkb vdd 0 bench_buffer",
        "Cclk clk 0 {cwire*cscale}",
        "Cclkb clkb 0 {cwire*cscale}",

        # Load each buffer's input with 1 fF, because a net of FinFET gates alone behind 50 ohm
        # stalls the time step.
        "Cclkinput xclk.a 0 {1f*cscale}",
        "Cclkbinput xclkb.a 0 {1f*cscale}",

        # Data receiver
        # The delay line is left out. It is a chain of rail-to-rail inverters on each side, so a
        # threshold shift in it moves edges in time and not the decision level, and referred to
        # the pads it is divided by the gain of the amplifier and the converter.
        "Xpadsd diffd cm padpd padnd 0 offset_pads",
        "Xampd padpd padnd ampdp ampdn vdd 0 rxamp",
        "Xc2cd ampdp ampdn cpd cnd vdd 0 c2c",
        "Xrise cpd cnd clk qe qeb vdd 0 sampler",
        "Xfall cpd cnd clkb qo qob vdd 0 sampler",
    ]
    lines += [f"Xload{net} {net} vdd 0 bench_flop_input" for net in ("qe", "qeb", "qo", "qob")]
    lines += [f"C{net} {net} 0 {{cwire*cscale}}" for net in ("ampdp", "ampdn", "cpd", "cnd", "qe", "qeb", "qo", "qob")]

    # Strobe receiver up to its gate, whose logic follows rail-to-rail levels
    lines += [
        "Xpadss diffs cm padps padns 0 offset_pads",
        "Xamps padps padns ampsp ampsn vdd 0 rxamp",
        "Xc2cs ampsp ampsn cps cns vdd 0 c2c",
        "Xloadps cps vdd 0 offset_gate_load",
        "Xloadns cns vdd 0 offset_gate_load",
    ]
    lines += [f"C{net} {net} 0 {{cwire*cscale}}" for net in ("ampsp", "ampsn", "cps", "cns")]

    # Locate each converter's crossing on the ramp, then count decisions about it
    lines += [
        ".options rshunt=1e9 method=gear",
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {ramp_end:.4e} 0 {RAMP_STEP:g} uic",
        "let ampd = v(ampdp) - v(ampdn)",
        "let outd = v(cpd) - v(cnd)",
        "let outs = v(cps) - v(cns)",
        f"meas tran drawsig find ampd at={RAMP_START:.4e}",
        f"meas tran dup find v(diffd) when outd=0 rise=1 td={RAMP_START:.4e}",
        f"meas tran ddown find v(diffd) when outd=0 fall=1 td={RAMP_START:.4e}",
        f"meas tran sup find v(diffs) when outs=0 rise=1 td={RAMP_START:.4e}",
        f"meas tran sdown find v(diffs) when outs=0 fall=1 td={RAMP_START:.4e}",
        "wrdata ramp.txt v(diffd) outd v(diffs) outs",
        "let datacentre = (dup + ddown)/2",
        "let strobecentre = (sup + sdown)/2",
        "print datacentre strobecentre",
        "alter vcentred dc = datacentre",
        "alter vcentres dc = strobecentre",
        "alter ven dc = 1",
        f"tran 1p {stop:.4e} 0 {count_step:g} uic",
        "wrdata count.txt v(clk) v(clkb) v(qe) v(qo) v(cps,cns) v(centred) v(centres)",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ramp_centre(table, diff, output):
    """Mean of the inputs where the converter output crosses up and down on the ramp."""
    times, directions = measure.crossings(table["time"], table[output], 0.0)
    times, directions = times[times > RAMP_START], directions[times > RAMP_START]
    if times.size != 2 or directions[0] < 0 or directions[1] > 0:
        raise ValueError(f"{output}: {times.size} crossings on the ramp, expected one up and one down")
    return float(np.mean(np.interp(times, table["time"], table[diff])))


def decisions(table, samplers, times, order, vdd):
    """Level index and decision of each sampler's counted decisions and of the strobe converter."""
    found = {}
    strobe_levels, strobe_ones = [], []
    for clock, output, name in (("clk", "qe", "rise"), ("clkb", "qo", "fall")):
        mine = samplers == name
        crossings, directions = measure.crossings(table["time"], table[clock], vdd / 2)
        rising = crossings[directions > 0]

        # Take the clock pin's edge that follows each counted source edge within a quarter period.
        index = np.searchsorted(rising, times[mine])
        if np.any(index >= rising.size):
            raise spice.SimulationError(f"{clock} stops before the last counted decision")
        edges = rising[index]
        if np.any(edges - times[mine] > HALF / 2):
            raise spice.SimulationError(f"{clock} misses a counted edge")
        if edges[-1] + READ_DELAY > table["time"][-1]:
            raise spice.SimulationError(f"the run ends before {output} is read")

        # Read q late in the cycle, after it has settled and before its next decision.
        levels = np.interp(edges + READ_DELAY, table["time"], table[output])
        if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
            raise spice.SimulationError(f"{output} is not at a rail when read")
        found[name] = (order[mine], (levels > vdd / 2).astype(int))

        # Read the strobe converter at the same instants
        strobe_levels.append(order[mine])
        strobe_ones.append((np.interp(edges, table["time"], table["strobe"]) > 0).astype(int))
    found["strobe"] = (np.concatenate(strobe_levels), np.concatenate(strobe_ones))
    return found


def counts(indices, ones):
    """Decisions of 1 and all decisions at each level index."""
    totals = np.bincount(indices, minlength=LEVEL_COUNT)
    high = np.bincount(indices, weights=ones, minlength=LEVEL_COUNT)
    return high.astype(int), totals


def measure_seed(corner, cells, seed, stimulus_set):
    samplers, times, order, noise = stimulus_set
    folder = corner["folder"] / f"seed{seed}"
    stop = count_stop(times)
    pwl = stimulus_pwl(times, order, noise)
    for attempt, scale in enumerate(RETRY_SCALES):
        try:
            log = spice.run(deck(corner, cells, seed, pwl, stop, COUNT_STEP * scale), folder, "offset",
                            outputs=["ramp.txt", "count.txt"])
            break
        except spice.SimulationError as error:
            if attempt == len(RETRY_SCALES) - 1 or "timestep too small" not in str(error).lower():
                raise
            (folder / "offset.log").replace(folder / f"offset.stalled{attempt + 1}.log")

        # A stall at one instant depends on the step history, so a new grid gets past it.
        spice.progress(f"offset: seed {seed} stalled, running it again with the step limit scaled by "
                       f"{RETRY_SCALES[attempt + 1]:g}")
    found = spice.measures(log, ["drawsig", "datacentre", "strobecentre"])

    # Check the located crossings against the ramp itself
    ramp = spice.load_wrdata(folder / "ramp.txt", ["diffd", "outd", "diffs", "outs"],
                             tstop=RAMP_START + 2 * RAMP_TIME)
    for name, diff, output in (("datacentre", "diffd", "outd"), ("strobecentre", "diffs", "outs")):
        if abs(ramp_centre(ramp, diff, output) - found[name]) > 1e-4:
            raise spice.SimulationError(f"seed {seed}: the {name} that ngspice used differs from its ramp")

    table = spice.load_wrdata(folder / "count.txt", ["clk", "clkb", "qe", "qo", "strobe", "centred", "centres"],
                              tstop=stop)
    for name, column in (("datacentre", "centred"), ("strobecentre", "centres")):
        if np.ptp(table[column]) > 1e-9 or abs(table[column][0] - found[name]) > 1e-6:
            raise spice.SimulationError(f"seed {seed}: the counted run did not use the located {name}")

    results = {}
    for name, (indices, ones) in decisions(table, samplers, times, order, corner["vdd"]).items():
        centre = found["strobecentre"] if name == "strobe" else found["datacentre"]
        high, totals = counts(indices, ones)
        text = f"{' '.join(str(value) for value in high)} of {' '.join(str(value) for value in totals)}"
        try:
            results[name] = fit_threshold(centre + level_offsets(), high, totals, NOISE_RMS)
        except ValueError as error:
            raise spice.SimulationError(f"seed {seed} {name}: {error}; counts {text}") from None
        spice.progress(f"offset: seed {seed} {name} {results[name][0] * 1e3:+.2f} mV, "
                       f"width {results[name][1] * 1e3:.2f} mV, crossing on the ramp {centre * 1e3:+.2f} mV, "
                       f"counts {text}")
    return results, found["drawsig"]


def main():
    try:
        corner = spice.corner()
        cells, count = mismatch.with_mismatch(corner["netlist"].read_text())
        corner["folder"].mkdir(parents=True, exist_ok=True)
        path = corner["folder"] / "cells_mismatch.spice"
        path.write_text(cells)
        stimulus_set = stimulus()
        rms = float(np.sqrt(np.mean(stimulus_set[3] ** 2)))
        spice.progress(f"offset: threshold shifts on {count} transistors of the cells, "
                       f"{rms * 1e3:.2f} mV rms of seeded noise on the input, "
                       f"{LEVEL_COUNT} levels {LEVEL_STEP * 1e3:.2f} mV apart, {ROUNDS} decisions a level a sampler")

        data, strobe, signatures, spread = {}, {}, {}, []
        for seed in SEEDS:
            results, signatures[seed] = measure_seed(corner, path, seed, stimulus_set)
            data[seed] = worst([results["rise"][0], results["fall"][0]])
            spread.append(abs(results["rise"][0] - results["fall"][0]))
            strobe[seed] = results["strobe"][0]
        distinct_draws(signatures)
        worst_data, worst_strobe = worst(list(data.values())), worst(list(strobe.values()))
    except (spice.SimulationError, ValueError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1

    # Print the data receiver's figure, then the strobe receiver's
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.progress(f"offset: worst data {worst_data * 1e3:+.2f} mV, worst strobe {worst_strobe * 1e3:+.2f} mV")
    print(f"offset_mv = {abs(worst_data) * 1e3:.3f}")
    print(f"offset_mv = {abs(worst_strobe) * 1e3:.3f}")
    print(f"data_offset_mv = {abs(worst_data) * 1e3:.3f}")
    print(f"strobe_offset_mv = {abs(worst_strobe) * 1e3:.3f}")
    print(f"data_offset_sigma_mv = {np.std(list(data.values()), ddof=1) * 1e3:.3f}")
    print(f"strobe_offset_sigma_mv = {np.std(list(strobe.values()), ddof=1) * 1e3:.3f}")
    print(f"sampler_difference_mv = {max(spread) * 1e3:.3f}")
    print(f"input_noise_mv = {rms * 1e3:.3f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
