"""Transistor lane bench"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

# The project's root goes ahead of benches/, whose model.py would shadow the model package.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane_parts  # noqa: E402
from lane_parts import MODES, rx_bit_line, rx_strobe_line  # noqa: E402
from model import figures as model_figures  # noqa: E402
from model import tables as model_tables  # noqa: E402
from model import timing  # noqa: E402
from ranzel import latency, measure, prbs, spice, training  # noqa: E402

UI = 78.125e-12
STROBE_PERIOD = 2 * UI
RATE = 1 / UI
STEP = 1e-12
# The lane takes 2 ps with trap, which holds its figures to a 1 ps run. A 2.5 ps limit took a
# fifth fewer time points but moved the measured phase by 1.2 ps.
LANE_STEP = 2e-12
REFERENCE_BIT = 3
GENERATOR = "benches/lane.py, the transistor lane bench"

# Training sees every bit with zero skew against the strobe, as D3 has on the transistors.
SKEWS = [0] * training.BITS
TRAINING_SEED = 1

# Bring-up of the lane: the gate opens once the strobe runs at the pads at every corner (its first
# crossing came at 0.72 ns at tt), and the divider's reset is held 16 strobe cycles after that,
# the fewest that the sequencer gives. clkdiv's own synchroniser releases it on a low phase.
GATE_OPEN = 1.0e-9
HOLD_CYCLES = 16
RESET_RELEASE = GATE_OPEN + HOLD_CYCLES * STROBE_PERIOD
# rdclk's first edge came 0.88 ns after the release at tt, and the group it takes is stale. The
# allowance adds a strobe cycle for the release phase and slower flops at the slow corners.
DIVIDER_START = 1.15e-9
FIRST_GROUPS = 1
GROUPS = 16
STOP = RESET_RELEASE + DIVIDER_START + (FIRST_GROUPS + GROUPS - 1) * 8 * UI + 30e-12

SUPPLIES = ("txd", "txs", "txb", "rxd", "rxs", "rxb")  # counted in the energy

# The model's phases run from the crossing of a toggling pattern, and through the lossy line a PRBS
# crossing after a run of equal bits comes later. The measured phase therefore takes the data
# crossings that end a 0-1-0 or 1-0-1, about a quarter of them.
TOGGLING_HISTORY = 2


def control(vectors, stop, probes, data="wave.txt", longest=LANE_STEP):
    return "\n".join([
        ".options rshunt=1e9 method=trap",
        f".tran {STEP:g} {stop:g} 0 {longest:g}",
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        "rusage all",
        *[f"let {name} = {expression}" for name, expression in probes.items()],
        f"wrdata {data} " + " ".join(vectors),
        ".endc",
        ".end",
    ])


def simulate(deck, folder, name, vectors, stop, probes=None):
    spice.run(deck + "\n" + control(vectors, stop, probes or {}), folder, name, outputs=["wave.txt"])
    return spice.load_wrdata(folder / "wave.txt", vectors, stop)


# Codes from the logic's training on the model

def trained_codes(tables_folder, folder, strobe_codes, trims):
    """The deskew code of each bit, the strobe code and the trim that the RTL finds on the model's tables."""
    result = training.train(tables_folder, SKEWS, TRAINING_SEED, folder)
    if not result.trained:
        raise spice.SimulationError(f"training on the model stopped in state {result.state} ({result.cause})")
    if not (0 <= result.strobe_code < strobe_codes and 0 <= result.trim < trims):
        raise spice.SimulationError(f"training chose strobe code {result.strobe_code} and trim {result.trim}, "
                                    f"outside the strobe slice's {strobe_codes} codes and {trims} trims")
    return result


def circular_mean(phases):
    """Mean of phases in UI round the unit circle, in [0, 1)."""
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise ValueError("phases must be finite and not empty")
    resultant = np.mean(np.exp(2j * np.pi * phases))
    if abs(resultant) < 1e-6:
        raise ValueError("the phases have no mean direction")
    return float(np.angle(resultant) / (2 * np.pi) % 1.0)


def predicted_phase(figures, codes, strobe_code, trim, bit=REFERENCE_BIT):
    """The model's sampling phase of a bit at the trained codes, both samplers' mean, in UI."""
    phases = timing.nominal_phases(figures, np.asarray(codes), strobe_code, trim)
    return circular_mean(phases[bit] / UI)


def phase_difference(predicted, measured):
    """measured - predicted folded into [-0.5, 0.5) UI."""
    for name, value in (("predicted", predicted), ("measured", measured)):
        if not np.isfinite(value):
            raise ValueError(f"the {name} phase is not a number")
    return float((measured - predicted + 0.5) % 1.0 - 0.5)


def agreement(model_height, transistor_height):
    """The model's eye height against the transistors' as a percent difference of the transistors'."""
    for name, value in (("model", model_height), ("transistor", transistor_height)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not np.isfinite(value):
            raise ValueError(f"the {name} eye height is not a number: {value!r}")
    if transistor_height <= 0:
        raise ValueError(f"the transistors' eye is closed ({transistor_height:.4g} V), so there is no agreement")
    return float(100 * abs(model_height - transistor_height) / transistor_height)


def deskew_extra(data_delay, code):
    """What the slowest deskew code adds to the data path over code, from the model's delays."""
    data_delay = np.asarray(data_delay, dtype=float)
    if data_delay.ndim != 1 or not np.all(np.isfinite(data_delay)) or not 0 <= code < data_delay.size:
        raise ValueError(f"no finite data delay at deskew code {code}")
    return float(data_delay.max() - data_delay[code])


# Lane run

def breakless(points):
    """A behavioural source's PWL of time, which sets no breakpoints.

    A PWL source sets a breakpoint at every corner, and ngspice cuts the step to a tenth after
    each one, so four pattern sources add about a quarter to the lane's time points.
    """
    pairs = [f"{time:.10g}, {value:.10g}" for time, value in points]
    rows = [", ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "pwl(time,\n+ " + ",\n+ ".join(rows) + ")"


def far_side(corner, mode, bits):
    """Far die, aggressors, channel and the receiving pads' terminations."""
    vdd = corner["vdd"]
    slew = " ".join("vdd_tx{0}" if (mode["slew"] >> bit) & 1 else "0" for bit in range(3))
    strobe = prbs.clock_bits(len(bits))
    current_swing = lane_parts.AGGRESSOR_CURRENT

    def source(pattern, edge, low, high):
        return breakless(prbs.pwl(pattern, UI, edge, low, high))

    lines = [
        "* far die: bias, D3 and strobe drivers",
        "Itx itx 0 100u",
        "Xtxbias itx vbp_tx vbn_tx vdd_txb 0 bias",
        f"Bd3 d3_src 0 v = {source(bits, lane_parts.SOURCE_EDGE, 0, vdd)}",
        "Xd3buf d3_src d3 vdd_bench 0 bench_buffer",
        f"Xtxd d3 vdd_txd {slew.format('d')} vbp_tx t_d3p t_d3n vdd_txd 0 tx_lane",
        f"Bs s_src 0 v = {source(strobe, lane_parts.SOURCE_EDGE, 0, vdd)}",
        "Xsbuf s_src s vdd_bench 0 bench_buffer",
        f"Xtxs s vdd_txs {slew.format('s')} vbp_tx t_sp t_sn vdd_txs 0 tx_lane",
    ]

    # aggressors on D2 and D4: current-mode bench drivers with their own PRBS
    for name, pattern in lane_parts.aggressor_patterns(len(bits)).items():
        current = source(pattern, mode["aggressor_edge"], -current_swing, current_swing)
        inverse = source(1 - pattern, mode["aggressor_edge"], -current_swing, current_swing)
        lines += [
            f"B{name}p 0 t_{name}p i = {current}",
            f"B{name}n 0 t_{name}n i = {inverse}",
            f"R{name}p t_{name}p mid 5k",
            f"R{name}n t_{name}n mid 5k",
        ]

    lines += [
        "* channel and terminations",
        f"Xchannel t_d2p t_d2n t_d3p t_d3n t_sp t_sn t_d4p t_d4n r_d2p r_d2n r_d3p r_d3n r_sp r_sn r_d4p r_d4n "
        f"chan_{mode['channel']}",
        *[f"Xterm_{pair} r_{pair}p r_{pair}n ct_{pair} vdd_term vdd_term 0 rxterm" for pair in ("d2", "d3", "s", "d4")],
    ]
    return "\n".join(lines)


def lane_deck(corner, mode, codes, cfar, bits):
    """The lane at D3's deskew code, the strobe code and the trim in codes.

    The far side, channel and terminations start from their operating point, and this die's
    supplies ramp up from 0 V, because an operating point with this die's latches powered
    fails or takes longer than the transient.
    """
    vdd = corner["vdd"]
    deskew_code, strobe_code, trim = codes
    lines = [
        lane_parts.header(corner, mode["channel"]),
        *lane_parts.far_supplies(),
        *lane_parts.near_supplies(),
        far_side(corner, mode, bits),

        "* this die: bias, D3 slice, strobe slice, clock lines",
        "Irx irx 0 100u",
        "Xrxbias irx vbp_rx vbn_rx vdd_rxb 0 bias",
        f"Vgate gate_src 0 pwl(0 0 {GATE_OPEN:g} 0 {GATE_OPEN + 20e-12:g} {vdd:g})",
        "Xgatebuf gate_src gate vdd_benchrx 0 bench_buffer",
        "Cgate gate 0 {1f*wireload*cscale}",
        f"Vrst rst_src 0 pwl(0 {vdd:g} {RESET_RELEASE:g} {vdd:g} {RESET_RELEASE + 20e-12:g} 0)",
        "Xrstbuf rst_src rst vdd_benchrx 0 bench_buffer",
        "Crst rst 0 {1f*wireload*cscale}",
        rx_bit_line("d3", "r_d3p", "r_d3n", deskew_code, "vdd_rxd", "d3", [f"q{k}" for k in range(8)]),
        rx_strobe_line("s", "r_sp", "r_sn", strobe_code, trim, "gate", "rst", "vdd_rxs")[0],
        lane_parts.clock_lines(cfar),

        "* logic inputs behind the slice",
        *[f"Xq{k} q{k} vdd_benchrx 0 bench_flop_input" for k in range(8)],
        *[f"Xc8_{k} c8 vdd_benchrx 0 bench_flop_input" for k in range(4)],
        "Xalive alive vdd_benchrx 0 bench_flop_input",
    ]
    return "\n".join(lines)


def strobe_before_gate(table, gate_open=GATE_OPEN):
    """Strobe crossings at the pads before the gate opens."""
    crossings, _ = measure.crossings(table["time"], table["pad_s"], 0.0)
    return int(np.count_nonzero(crossings < gate_open))


def compare_start(table, vdd):
    """The time from which groups are compared: FIRST_GROUPS rdclk edges after the divider starts."""
    edges, _ = measure.crossings(table["time"], table["v(c8)"], vdd / 2)
    edges = edges[edges > RESET_RELEASE]
    if edges.size <= FIRST_GROUPS:
        raise spice.SimulationError(f"rdclk made {edges.size} edges after the divider's reset was released")
    return float(edges[FIRST_GROUPS] - 4 * UI)


def taking_edges(table, vdd, start):
    """The rdclk crossings from start to 20 ps before the end of the run, and their senses."""
    times, senses = measure.crossings(table["time"], table["v(c8)"], vdd / 2)
    keep = (times >= start) & (times <= table["time"][-1] - 20e-12)
    return times[keep], senses[keep]


def recovered_bits(table, vdd, start):
    """The bits of D3 as the logic takes them on both rdclk edges from start, d0 first."""
    times, _ = taking_edges(table, vdd, start)
    if times.size == 0:
        raise spice.SimulationError("no rdclk edge to take a group")
    # take each group just ahead of the rdclk edge, where the logic's flops sample it
    instants = times - 10e-12
    groups = [measure.sample(table["time"], table[f"v(q{k})"], instants, vdd / 2) for k in range(8)]
    return np.array(groups).T.reshape(-1)


def toggling_crossings(crossings, bits, origin, delay, history=TOGGLING_HISTORY):
    """The crossings at the sampler input that end history alternating bits, as a toggling pattern makes them.

    The crossing into bit n lies near origin + n UI + delay. Most crossings must fall on a
    change of the sent bits, or origin and delay do not place them.
    """
    crossings = np.asarray(crossings, dtype=float)
    bits = np.asarray(bits).astype(int)
    if crossings.size == 0 or not np.all(np.isfinite(crossings)):
        raise spice.SimulationError("no data crossing to place")
    index = np.rint((crossings - origin - delay) / UI).astype(int)
    inside = (index >= history) & (index < bits.size)
    changes = np.diff(bits) != 0
    placed = inside & changes[np.clip(index - 1, 0, bits.size - 2)]
    if np.count_nonzero(placed) < 0.9 * crossings.size:
        raise spice.SimulationError(f"only {np.count_nonzero(placed)} of {crossings.size} data crossings fall on a "
                                    "change of the sent bits")
    kept = [crossing for crossing, n, ok in zip(crossings, index, placed)
            if ok and np.all(changes[n - history:n])]
    return np.array(kept)


def edge_phases(table, vdd, start, toggling=None):
    """Phases in UI of each rising sampler clock edge, clk and clkb, from the last data crossing at the sampler input.

    With toggling given, only edges whose last data crossing is one of those count.
    """
    window = table["time"] >= start
    time = table["time"][window]
    data, _ = measure.crossings(time, table["sampler_in"][window], 0.0)
    phases = {}
    for name in ("clk", "clkb"):
        edges, senses = measure.crossings(time, table[f"v({name}_d3)"][window], vdd / 2)
        found = []
        for edge in edges[senses > 0]:
            before = data[data < edge]
            if len(before) and (toggling is None or np.any(np.isclose(toggling, before[-1], rtol=0, atol=1e-15))):
                found.append(((edge - before[-1]) / UI) % 1.0)
        if not found:
            raise spice.SimulationError(f"no {name} edge after a data crossing")
        phases[name] = np.array(found)
    return phases


def measured_phase(table, vdd, start, toggling=None):
    """Mean phase of both sampler clocks' edges against the data crossings at the sampler input, in UI."""
    return circular_mean(np.concatenate(list(edge_phases(table, vdd, start, toggling).values())))


def sampler_crossings(table, start):
    window = table["time"] >= start
    return measure.crossings(table["time"][window], table["sampler_in"][window], 0.0)[0]


def first_bits(edges, origin, shift):
    """Sent index of the first bit of the group that each rdclk edge takes.

    Received bit r is bit (shift + r) mod 127 of the pattern, and the sent bits repeat the pattern
    from its start at origin, so a group's first bit is the latest sent bit of its phase that
    started at the pads before the group's edge.
    """
    period = prbs.PRBS7_PERIOD
    found = {}
    for j, edge in enumerate(edges):
        phase = (shift + 8 * j) % period
        turns = int(np.floor((edge - origin - phase * UI) / (period * UI)))
        if turns < 0:
            raise spice.SimulationError(f"rdclk edge {j} comes before its group's first bit at the pads")
        found[j] = phase + period * turns
    return found


def word_latency(table, vdd, bits, coarse, start, shift, starts):
    """The worst word latency over every bit-slip, from the pads to the word register."""
    edges, senses = taking_edges(table, vdd, start)
    origin = latency.pad_origin(table["time"], table["pad"], bits, UI, coarse)
    changes = latency.group_changes(table["time"], [table[f"v(q{k})"] for k in range(8)], edges, vdd / 2)
    return latency.word_latency(edges, senses > 0, first_bits(edges, origin, shift), origin, UI, starts, changes)


def energy_per_bit(table, vdd, start):
    window = table["time"] >= start
    time = table["time"][window]
    power = {name: -vdd * np.trapezoid(table[f"i(v{name})"][window], time) / (time[-1] - time[0]) for name in SUPPLIES}
    shared = (power["txs"] + power["rxs"] + power["txb"] + power["rxb"]) / 8
    return (power["txd"] + power["rxd"] + shared) / RATE, power


def time_points(log):
    """ngspice's accepted and rejected time points, from the statistics at the end of its log."""
    text = Path(log).read_text()
    counts = {name: re.search(rf"(?m)^{name} timepoints\s*=\s*(\d+)", text) for name in ("Accepted", "Rejected")}
    if not all(counts.values()):
        raise spice.SimulationError(f"{log} holds no time point statistics")
    return f"{counts['Accepted'][1]} time points accepted, {counts['Rejected'][1]} rejected"


def eye_plot(table, delay, start, folder, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, name, label in ((axes[0], "pad", "receiver pads"), (axes[1], "sampler_in", "sampler input")):
        window = table["time"] >= start
        time, value = table["time"][window], table[name][window]
        offset = delay if name == "pad" else 0.0
        phase = ((time - offset) / UI) % 2.0
        order = np.argsort(time)
        breaks = np.where(np.diff(phase[order]) < 0)[0] + 1
        for piece in np.split(order, breaks):
            axis.plot(phase[piece], value[piece] * 1e3, color="tab:blue", linewidth=0.5)
        axis.set_xlabel("UI")
        axis.set_ylabel("mV, differential")
        axis.set_title(label, fontsize=9)
        axis.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / "eye.png", dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=sorted(MODES))
    arguments = parser.parse_args()
    mode = MODES[arguments.mode]
    corner = spice.corner()
    folder = corner["folder"]
    vdd = corner["vdd"]
    spice.progress(f"lane {arguments.mode} at {corner['name']}")

    # Run the blocks and make the model's tables
    figures, cfar, record = lane_parts.corner_figures(corner, folder, mode)
    model_figures.save(figures, folder / "figures.npz")
    # Leave the mismatch limits out of the tables, because the transistor lane has none. Trained on
    # the limits, the trim takes out a duty-cycle error and offset that the lane does not have and
    # moves each sampler 4 to 5 ps off its eye centre, which no trained part would do.
    lane_parts.model_tables(figures, folder, GENERATOR, mismatch=False)
    blocks = lane_parts.cpu_seconds()
    spice.progress(f"  block runs and model tables: {blocks:.0f} CPU seconds")

    # Train the logic on the model with the lane's own skew
    spice.progress("training in Icarus on the model's tables")
    _, strobe_codes, trims = rx_strobe_line("s", "r_sp", "r_sn", 0, 0, "gate", "rst", "vdd_rxs")
    result = trained_codes(folder / "tables", folder / "training", strobe_codes, trims)
    code = result.codes[REFERENCE_BIT]
    trained = lane_parts.cpu_seconds() - blocks
    spice.progress(f"  deskew codes {result.codes}, strobe code {result.strobe_code}, trim {result.trim}")
    rise, fall = timing.nominal_phases(figures, np.asarray(result.codes), result.strobe_code, result.trim)[REFERENCE_BIT]
    predicted = predicted_phase(figures, result.codes, result.strobe_code, result.trim)
    spice.progress(f"  predicted phase of D{REFERENCE_BIT} {predicted:.4f} UI "
                   f"(clk {rise / UI:.4f}, clkb {fall / UI:.4f})")

    # Run the lane at the trained codes
    bits = prbs.prbs7(int(np.ceil(STOP / UI)) + 2)
    spice.progress(f"lane transient, {STOP / UI:.0f} bits, {STOP * 1e9:.2f} ns")
    probes = {"pad": "v(r_d3p)-v(r_d3n)", "pad_s": "v(r_sp)-v(r_sn)", "sampler_in": "v(xd3.dp)-v(xd3.dn)"}
    vectors = ["pad", "pad_s", "sampler_in", "v(clk_d3)", "v(clkb_d3)", "v(c8)",
               *[f"v(q{k})" for k in range(8)], *[f"i(v{name})" for name in SUPPLIES]]
    deck = lane_deck(corner, mode, (code, result.strobe_code, result.trim), cfar, bits)
    table = simulate(deck, folder / "lane", "lane", vectors, STOP, probes)
    transient = lane_parts.cpu_seconds() - blocks - trained
    spice.progress(f"  {time_points(folder / 'lane' / 'lane.log')}, {transient:.0f} CPU seconds")

    # Check that the gate opened on a running strobe
    if strobe_before_gate(table) < 2:
        raise spice.SimulationError("the strobe had not reached the pads when the gate opened")

    # Compare the bits from the divider's second group on
    start = compare_start(table, vdd)
    received = recovered_bits(table, vdd, start)
    errors, compared, shift = measure.count_errors(received, prbs.prbs7(prbs.PRBS7_PERIOD))
    spice.progress(f"  {compared} bits compared from {start * 1e9:.2f} ns, {errors} errors, shift {shift}")

    # Measure the pad eye over the whole run after start-up, and the model's over the same bits
    eye = measure.eye(table["time"], table["pad"], UI, bits, skip=12)
    model_eye = lane_parts.model_pad_eye(figures, bits, STOP, skip=12)
    agreement_pct = agreement(model_eye.height, eye.height)
    spice.progress(f"  pad eye {eye.height * 1e3:.2f} mV on the transistors, {model_eye.height * 1e3:.2f} mV "
                   f"in the model")
    energy, power = energy_per_bit(table, vdd, start)
    toggling = toggling_crossings(sampler_crossings(table, start), bits, eye.latency, figures.data_delay[code])
    measured = edge_phases(table, vdd, start, toggling)
    phase = measured_phase(table, vdd, start, toggling)
    phase_error = phase_difference(predicted, phase)
    every_crossing = measured_phase(table, vdd, start)
    eye_plot(table, eye.latency, start, folder, f"lane {arguments.mode}, {corner['name']}, {compared} bits compared")

    # Add word_deser's worst bit-slip and the slowest deskew code to the lane's own latency
    spice.progress("word_deser in Icarus at every bit-slip")
    starts = latency.logic_starts(folder / "latency")
    found = word_latency(table, vdd, bits, eye.latency, start, shift, starts)
    extra = deskew_extra(figures.data_delay, code)
    spice.progress(f"  pad to deser output {found.to_output * 1e9:.3f} ns, to the rdclk edge {found.to_take * 1e9:.3f} ns, "
                   f"to the word {found.worst * 1e9:.3f} ns at slip {found.slip}; the slowest deskew code adds "
                   f"{extra * 1e12:.1f} ps to code {code}")

    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"bits_simulated = {int(np.ceil(STOP / UI))}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.width:.4f}")
    print(f"model_eye_height_mv = {model_eye.height * 1e3:.2f}")
    print(f"model_eye_width_ui = {model_eye.width:.4f}")
    print(f"agreement_pct = {agreement_pct:.2f}")
    print(f"latency_ns = {(found.worst + extra) * 1e9:.4f}")
    print(f"latency_lane_ns = {found.worst * 1e9:.4f}")
    print(f"latency_take_ns = {found.to_take * 1e9:.4f}")
    print(f"latency_slip = {found.slip}")
    print(f"latency_deskew_ps = {extra * 1e12:.2f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    for name, value in power.items():
        print(f"power_{name}_mw = {value * 1e3:.4f}")
    print(f"strobe_code = {result.strobe_code}")
    print(f"trim = {result.trim}")
    print(f"deskew_code = {code}")
    print(f"phase_predicted_ui = {predicted:.4f}")
    print(f"phase_measured_ui = {phase:.4f}")
    print(f"phase_error_ps = {phase_error * UI * 1e12:.2f}")
    print(f"phase_measured_prbs_ui = {every_crossing:.4f}")
    print(f"phase_predicted_clk_ui = {rise / UI:.4f}")
    print(f"phase_measured_clk_ui = {circular_mean(measured['clk']):.4f}")
    print(f"phase_predicted_clkb_ui = {fall / UI:.4f}")
    print(f"phase_measured_clkb_ui = {circular_mean(measured['clkb']):.4f}")
    print(f"data_path_ps = {figures.data_delay[code] * 1e12:.2f}")
    print(f"strobe_path_ps = {figures.strobe_rise[result.strobe_code, result.trim] * 1e12:.2f}")
    print(f"cpu_blocks_s = {blocks:.1f}")
    print(f"cpu_training_s = {trained:.1f}")
    print(f"cpu_transient_s = {transient:.1f}")
    print(f"cpu_s = {lane_parts.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, model_figures.FigureError, model_tables.TableError, training.BenchError,
            training.TableError, latency.LatencyError, ValueError) as error:
        print(f"lane bench failed: {error}".replace("=", " is "), file=sys.stderr)
        print(f"cpu_s = {lane_parts.cpu_seconds():.1f}", file=sys.stderr)
        sys.exit(1)
