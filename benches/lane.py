"""Transistor lane bench"""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from lane_parts import clock_loads, positive_charge, rx_bit_line, rx_strobe_line  # noqa: E402, F401
from lane_parts import connect, subckt_ports  # noqa: E402
from ranzel import latency, measure, prbs, spice  # noqa: E402

UI = 78.125e-12
STROBE_PERIOD = 2 * UI
RATE = 1 / UI
STEP = 1e-12
# The kit's models stall the time step now and then above 1 ps.
LONGEST_STEP = 1e-12
# The lane and its deskew run take 2 ps with trap, which holds the lane's figures to a 1 ps run.
LANE_STEP = 2e-12
RAMP = 30e-12
DESKEW_CODE = 64
MODES = {
    # fastest slew code on the lossy line, a slower one on the bond-wire hop
    # Code 1 is used on the hop, because codes 3 and above close the pad eye at 12.8 Gb/s.
    "long": {"channel": "long", "slew": 0, "aggressor_edge": 25e-12},
    "short": {"channel": "short", "slew": 1, "aggressor_edge": 35e-12},
}

# Bring-up of the lane: the gate opens once the strobe runs at the pads at every corner (its first
# crossing came at 0.72 ns at tt), and the divider's reset is held 16 strobe cycles after that.
# clkdiv's own synchroniser releases it on a low phase.
GATE_OPEN = 1.0e-9
HOLD_CYCLES = 16
RESET_RELEASE = GATE_OPEN + HOLD_CYCLES * STROBE_PERIOD
# rdclk's first edge came 0.88 ns after the release at tt, and the group it takes is stale. The
# allowance adds a strobe cycle for the release phase and slower flops at the slow corners.
DIVIDER_START = 1.15e-9
FIRST_GROUPS = 1
GROUPS = 16
STOP = RESET_RELEASE + DIVIDER_START + (FIRST_GROUPS + GROUPS - 1) * 8 * UI + 30e-12


# block runs: pad swing and edge of the bench's pad source
PAD_SWING = 0.15
PAD_EDGE = 35e-12
IDLE_BITS = 4
SWEEP_CODES = (0, 63)
TRIM = 8
REFINE_RUNS = 3
FIRST_WINDOW = 2.2e-9

BENCH_CELLS = """
* bench source buffer: 50 ohm source, then two inverters for real edges
.subckt bench_buffer in out vdd vss
Rsource in a 50
Np1 m a vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nn1 m a vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Np2 out m vdd vdd pmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Nn2 out m vss vss nmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
.ends

* next stage of a deser output: one flop's data input
* The inner node carries a wire load, because a net of bare FinFET drains stalls the time step.
.subckt bench_flop_input in vdd vss
Np1 m in vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Nn1 m in vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)}
Cm m vss 0.5f
.ends
"""

SUPPLIES = ("txd", "txs", "txb", "rxd", "rxs", "rxb")  # counted in the energy


def header(corner, channel=None):
    lines = [
        f"* Ranzel lane at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT}/spice/lane/rx_bit.sp",
        f".include {ROOT}/spice/lane/rx_strobe.sp",
        f".include {ROOT}/spice/lane/clockline.sp",
    ]
    if channel:
        path = ROOT / "build" / "channel" / f"{channel}.sp"
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing; run make channel")
        lines += [f".include {ROOT}/spice/lane/tx_lane.sp", f".include {path}"]
    return "\n".join(lines) + "\n" + BENCH_CELLS


def control(vectors, stop, probes, start_from_rest=True, data="wave.txt", longest=LONGEST_STEP):
    # A block run starts from 0 V with ramped supplies, because an operating point of its
    # latches takes longer than nanoseconds of transient and often fails.
    return "\n".join([
        ".options rshunt=1e9",
        f".tran {STEP:g} {stop:g} 0 {longest:g}" + " uic" * start_from_rest,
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


def supply(name, node, value="vdd"):
    return f"V{name} {node} 0 pwl(0 0 {RAMP:g} {{{value}}})"


def simulate(deck, folder, name, vectors, stop, probes=None, start_from_rest=True, longest=LONGEST_STEP):
    spice.run(deck + "\n" + control(vectors, stop, probes or {}, start_from_rest, longest=longest), folder, name,
              outputs=["wave.txt"])
    return spice.load_wrdata(folder / "wave.txt", vectors, stop)


def pad_sources(name, padp, padn, bits, vdd, start):
    """Differential bench source at a pair of receiver pads, 50 ohm a side, centred on vdd/2.

    The open-circuit swing is twice PAD_SWING, so the terminated pads see PAD_SWING.
    """
    centre, half = vdd / 2, PAD_SWING / 2
    positive = prbs.pwl(bits, UI, PAD_EDGE, centre - half, centre + half, start)
    negative = prbs.pwl(1 - bits, UI, PAD_EDGE, centre - half, centre + half, start)
    return "\n".join([
        f"Vp_{name} sp_{name} 0 {prbs.pwl_text(positive)}",
        f"Vn_{name} sn_{name} 0 {prbs.pwl_text(negative)}",
        f"Rp_{name} sp_{name} {padp} 50",
        f"Rn_{name} sn_{name} {padn} 50",
        f"Cp_{name} {padp} 0 150f",
        f"Cn_{name} {padn} 0 150f",
    ])


def clock_lines(cfar, suffix="d3"):
    lines = []
    for net, load in (("clk", "clk"), ("clkb", "clk"), ("c2", "c2"), ("c2b", "c2"), ("c4", "c4"), ("c4b", "c4")):
        lines.append(f"Xl{net} {net} {net}_{suffix} {net}_far 0 clockline cfar={cfar[load]:.5g}")
    return "\n".join(lines)


# Block runs at the corner

def matched_delay(table, start_name, end_name, start_level, end_level, direction=0):
    """Median delay from each crossing of start to the crossing of end with the same index."""
    starts, _ = measure.crossings(table["time"], table[start_name], start_level)
    ends, senses = measure.crossings(table["time"], table[end_name], end_level)
    if direction:
        ends = ends[senses == direction]
    # drop power-up glitches ahead of the first pad edge
    if len(starts):
        ends = ends[ends > starts[0]]
    if len(starts) < 4 or len(ends) < 4:
        raise spice.SimulationError(f"{end_name} did not toggle ({len(ends)} crossings)")
    if direction:
        starts = starts[::2]
    count = min(len(starts), len(ends))
    return float(np.median(ends[:count] - starts[:count]))


def path_delays(corner, folder, code, cfar, window):
    """Pad-to-sampler delays of the data path at the deskew code and of the strobe path at a strobe code.

    Both pads toggle every UI after a few idle bits, for window seconds.
    """
    vdd = corner["vdd"]
    start = 0.05e-9
    toggles = int(np.ceil(window / UI)) + 2
    bits = np.concatenate([np.zeros(IDLE_BITS, dtype=np.uint8), prbs.clock_bits(toggles)])
    stop = start + IDLE_BITS * UI + window
    deck = "\n".join([
        header(corner),
        supply("dd", "vdd"),
        "Ibias ibias 0 100u",
        "Xbias ibias vbp vbn vdd 0 bias",
        pad_sources("d", "pdp", "pdn", bits, vdd, start),
        pad_sources("s", "psp", "psn", bits, vdd, start),
        "Xterm_d pdp pdn ct_d vdd vdd 0 rxterm",
        "Xterm_s psp psn ct_s vdd vdd 0 rxterm",
        rx_bit_line("d3", "pdp", "pdn", DESKEW_CODE, "vdd", "d3", [f"q{k}" for k in range(8)]),
        rx_strobe_line("s", "psp", "psn", code, TRIM, "vdd", "vdd", "vdd")[0],
        clock_lines(cfar),
        *[f"Xq{k} q{k} vdd 0 bench_flop_input" for k in range(8)],
    ])
    probes = {"pad_d": "v(pdp)-v(pdn)", "pad_s": "v(psp)-v(psn)", "sampler_in": "v(xd3.dp)-v(xd3.dn)"}
    vectors = ["pad_d", "pad_s", "sampler_in", "v(clk_d3)", "v(clkb_d3)"]
    table = simulate(deck, folder / f"path_{code}", f"path_{code}", vectors, stop, probes)
    data = matched_delay(table, "pad_d", "sampler_in", 0.0, 0.0)
    strobe = matched_delay(table, "pad_s", "v(clk_d3)", 0.0, vdd / 2, direction=+1)
    return data, strobe


def phase_of(strobe, data):
    return ((strobe - data) / UI) % 1.0


def choose_strobe_code(corner, folder, cfar):
    """Pick the strobe code whose clock edge lands mid-eye at D3's sampler.

    The strobe delay is close to linear in code, so the ends of the range give a first
    choice. Up to three runs near it then refine the code on measured phases, because the
    delay line's steps are uneven at the slow corners.
    """
    # size each run to the strobe delay, which grows with the code, plus a few clock cycles
    first, last = SWEEP_CODES
    runs = {first: path_delays(corner, folder, first, cfar, FIRST_WINDOW)}

    def window(code):
        return runs[first][1] * (1 + 0.8 * code / last) + 12 * UI + 0.1e-9

    runs[last] = path_delays(corner, folder, last, cfar, window(last))
    for code, (data, strobe) in runs.items():
        spice.progress(f"  strobe code {code}: data path {data * 1e12:.1f} ps, strobe path {strobe * 1e12:.1f} ps")
    data = np.mean([value[0] for value in runs.values()])
    slope = (runs[last][1] - runs[first][1]) / (last - first)
    if slope <= 0:
        raise spice.SimulationError("strobe delay does not rise with code")

    # take the centring code nearest mid-range
    candidates = np.arange(last + 1)
    predicted = runs[first][1] + slope * (candidates - first)
    error = np.abs(phase_of(predicted, data) - 0.5)
    good = candidates[error <= error.min() + 0.02]
    code = int(good[np.argmin(np.abs(good - (last + 1) // 2))])

    # refine on measured phases, with the local slope once two codes are known
    measured = {}
    for _ in range(REFINE_RUNS):
        data_delay, strobe_delay = path_delays(corner, folder, code, cfar, window(code))
        measured[code] = (phase_of(strobe_delay, data_delay), data_delay, strobe_delay)
        spice.progress(f"  strobe code {code}: phase {measured[code][0]:.3f} UI")
        if abs(measured[code][0] - 0.5) <= 0.04:
            break
        if len(measured) > 1:
            (near, far) = sorted(measured, key=lambda known: abs(known - code))[:2]
            local = (measured[near][2] - measured[far][2]) / (near - far)
            slope = local if local > 0 else slope
        step = int(round((0.5 - measured[code][0]) * UI / slope))
        if step == 0 or not 0 <= code + step <= last or code + step in measured:
            break
        code += step
    code = min(measured, key=lambda known: abs(measured[known][0] - 0.5))
    return (code, *measured[code])


def deskew_extra(corner, folder, code):
    """What the deskew cell's last code adds to its delay at code, from both cells in one run.

    Both cells take the same complementary edges, one rising and one falling, each far enough
    from the next that the last code's output crosses before the next input edge, and each cell
    drives the two samplers of a slice.
    """
    vdd = corner["vdd"]
    edges = (0.5e-9, 1.3e-9)
    stop = edges[-1] + 0.8e-9
    rise = f"pwl(0 0 {edges[0]:g} 0 {edges[0] + 20e-12:g} {vdd:g} {edges[1]:g} {vdd:g} {edges[1] + 20e-12:g} 0)"
    fall = f"pwl(0 {vdd:g} {edges[0]:g} {vdd:g} {edges[0] + 20e-12:g} 0 {edges[1]:g} 0 {edges[1] + 20e-12:g} {vdd:g})"
    lines = [
        header(corner),
        supply("dd", "vdd"),
        f"Vp p_src 0 {rise}",
        f"Vn n_src 0 {fall}",
        "Xp p_src inp vdd 0 bench_buffer",
        "Xn n_src inn vdd 0 bench_buffer",
    ]
    ports = subckt_ports(ROOT / "spice" / "dly.sp", "dly")
    for name, value in (("lane", code), ("last", 127)):
        nets, bits, _ = connect(ports, {"inp": "inp", "inn": "inn", "outp": f"{name}p", "outn": f"{name}n",
                                        "vdd": "vdd", "vss": "0"}, "vdd", code=value, code_ports=r"c(\d)")
        if bits != 7:
            raise spice.SimulationError(f"dly has {bits} code bits, expected 7")
        lines += [
            f"X{name} {nets} dly",
            f"X{name}_rise {name}p {name}n 0 {name}_qe {name}_qeb vdd 0 sampler",
            f"X{name}_fall {name}p {name}n 0 {name}_qo {name}_qob vdd 0 sampler",
            f"C{name}p {name}p 0 {{cwire*cscale}}",
            f"C{name}n {name}n 0 {{cwire*cscale}}",
        ]
    probes = {"input": "v(inp)-v(inn)", "lane": "v(lanep)-v(lanen)", "last": "v(lastp)-v(lastn)"}
    table = simulate("\n".join(lines), folder / "deskew_extra", "deskew_extra", list(probes), stop, probes,
                     longest=LANE_STEP)
    return code_difference(table, edges)


def code_difference(table, edges):
    """Mean over both input edges of the last cell's delay less the lane cell's."""
    crossings = {name: measure.crossings(table["time"], table[name], 0.0)[0] for name in ("input", "lane", "last")}
    differences = []
    for edge in edges:
        start = crossings["input"][(crossings["input"] > edge - 50e-12) & (crossings["input"] < edge + 100e-12)]
        if start.size != 1:
            raise spice.SimulationError(f"the deskew cells' input crossed {start.size} times at {edge:.3g} s")
        after = {name: crossings[name][crossings[name] > start[0]] for name in ("lane", "last")}
        if not all(values.size for values in after.values()):
            raise spice.SimulationError(f"a deskew cell did not follow the input edge at {edge:.3g} s")
        differences.append(after["last"][0] - after["lane"][0])
    return float(np.mean(differences))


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
    aggressor_current = 1.25e-3

    def source(pattern, edge, low, high):
        return breakless(prbs.pwl(pattern, UI, edge, low, high))

    lines = [
        "* far die: bias, D3 and strobe drivers",
        "Itx itx 0 100u",
        "Xtxbias itx vbp_tx vbn_tx vdd_txb 0 bias",
        f"Bd3 d3_src 0 v = {source(bits, 20e-12, 0, vdd)}",
        "Xd3buf d3_src d3 vdd_bench 0 bench_buffer",
        f"Xtxd d3 vdd_txd {slew.format('d')} vbp_tx t_d3p t_d3n vdd_txd 0 tx_lane",
        f"Bs s_src 0 v = {source(strobe, 20e-12, 0, vdd)}",
        "Xsbuf s_src s vdd_bench 0 bench_buffer",
        f"Xtxs s vdd_txs {slew.format('s')} vbp_tx t_sp t_sn vdd_txs 0 tx_lane",
    ]

    # aggressors on D2 and D4: current-mode bench drivers with their own PRBS
    for name, seed in (("d2", 0x35), ("d4", 0x5A)):
        pattern = prbs.prbs7(len(bits), seed)
        current = source(pattern, mode["aggressor_edge"], -aggressor_current, aggressor_current)
        inverse = source(1 - pattern, mode["aggressor_edge"], -aggressor_current, aggressor_current)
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


FAR_SUPPLIES = ("txd", "txs", "txb", "bench", "term")
NEAR_SUPPLIES = ("rxd", "rxs", "rxb", "benchrx")


def lane_deck(corner, mode, strobe_code, cfar, bits):
    """The lane. The far side, channel and terminations start from their operating point,
    and this die's supplies ramp up from 0 V, because an operating point with this die's
    latches powered fails or takes longer than the transient."""
    vdd = corner["vdd"]
    lines = [
        header(corner, mode["channel"]),
        *[f"V{name} vdd_{name} 0 {{vdd}}" for name in FAR_SUPPLIES],
        *[f"V{name} vdd_{name} 0 pwl(0 0 {RAMP:g} 0 {2 * RAMP:g} {{vdd}})" for name in NEAR_SUPPLIES],
        "Vmid mid 0 {vdd/2}",
        far_side(corner, mode, bits),

        "* this die: bias, D3 slice, strobe slice, clock lines",
        "Irx irx 0 100u",
        "Xrxbias irx vbp_rx vbn_rx vdd_rxb 0 bias",
        f"Vgate gate_src 0 pwl(0 0 {GATE_OPEN:g} 0 {GATE_OPEN + 20e-12:g} {vdd:g})",
        "Xgatebuf gate_src gate vdd_benchrx 0 bench_buffer",
        "Cgate gate 0 1f",
        f"Vrst rst_src 0 pwl(0 {vdd:g} {RESET_RELEASE:g} {vdd:g} {RESET_RELEASE + 20e-12:g} 0)",
        "Xrstbuf rst_src rst vdd_benchrx 0 bench_buffer",
        "Crst rst 0 1f",
        rx_bit_line("d3", "r_d3p", "r_d3n", DESKEW_CODE, "vdd_rxd", "d3", [f"q{k}" for k in range(8)]),
        rx_strobe_line("s", "r_sp", "r_sn", strobe_code, TRIM, "gate", "rst", "vdd_rxs")[0],
        clock_lines(cfar),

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


def measured_phase(table, vdd, start):
    """Mean phase of the sampler clock edges against the data crossings at the sampler input."""
    window = table["time"] >= start
    time = table["time"][window]
    data, _ = measure.crossings(time, table["sampler_in"][window], 0.0)
    phases = []
    for name in ("v(clk_d3)", "v(clkb_d3)"):
        edges, senses = measure.crossings(time, table[name][window], vdd / 2)
        for edge in edges[senses > 0]:
            before = data[data < edge]
            if len(before):
                phases.append(((edge - before[-1]) / UI) % 1.0)
    if not phases:
        raise spice.SimulationError("no sampler clock edge after a data crossing")
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.array(phases))))
    return (angle / (2 * np.pi)) % 1.0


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


def child_seconds():
    """CPU time of every simulator run that this process waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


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

    # Measure the clock-pin loads of the other bits
    spice.progress("clock-pin loads")
    cfar, charge, _ = clock_loads(corner, folder)
    spice.progress("  " + ", ".join(f"{line} {value * 1e15:.2f} fC" for line, value in charge.items()))

    # Choose the strobe code from the path delays
    spice.progress("path delays")
    strobe_code, predicted, data_delay, strobe_delay = choose_strobe_code(corner, folder, cfar)
    spice.progress(f"  strobe code {strobe_code}, predicted phase {predicted:.3f} UI")

    # Measure what the last deskew code adds to the data path
    spice.progress("deskew cell at the lane's code and the last code")
    extra = deskew_extra(corner, folder, DESKEW_CODE)
    spice.progress(f"  code 127 adds {extra * 1e12:.1f} ps to code {DESKEW_CODE}")
    blocks = child_seconds()

    # Run the lane
    bits = prbs.prbs7(int(np.ceil(STOP / UI)) + 2)
    spice.progress(f"lane transient, {STOP / UI:.0f} bits, {STOP * 1e9:.2f} ns")
    probes = {"pad": "v(r_d3p)-v(r_d3n)", "pad_s": "v(r_sp)-v(r_sn)", "sampler_in": "v(xd3.dp)-v(xd3.dn)"}
    vectors = ["pad", "pad_s", "sampler_in", "v(clk_d3)", "v(clkb_d3)", "v(c8)",
               *[f"v(q{k})" for k in range(8)], *[f"i(v{name})" for name in SUPPLIES]]
    table = simulate(lane_deck(corner, mode, strobe_code, cfar, bits), folder / "lane", "lane", vectors, STOP, probes,
                     start_from_rest=False, longest=LANE_STEP)
    transient = child_seconds() - blocks
    spice.progress(f"  {time_points(folder / 'lane' / 'lane.log')}, {transient:.0f} CPU seconds")

    # Check that the gate opened on a running strobe
    if strobe_before_gate(table) < 2:
        raise spice.SimulationError("the strobe had not reached the pads when the gate opened")

    # Compare the bits from the divider's second group on
    start = compare_start(table, vdd)
    received = recovered_bits(table, vdd, start)
    errors, compared, shift = measure.count_errors(received, prbs.prbs7(prbs.PRBS7_PERIOD))
    spice.progress(f"  {compared} bits compared from {start * 1e9:.2f} ns, {errors} errors, shift {shift}")

    # Measure the eye at the pads over the whole run after start-up, the eye that the model's must match
    eye = measure.eye(table["time"], table["pad"], UI, bits, skip=12)
    energy, power = energy_per_bit(table, vdd, start)
    phase = measured_phase(table, vdd, start)
    eye_plot(table, eye.latency, start, folder, f"lane {arguments.mode}, {corner['name']}, {compared} bits compared")

    # Add word_deser's worst bit-slip and the last deskew code to the lane's own latency
    spice.progress("word_deser in Icarus at every bit-slip")
    starts = latency.logic_starts(folder / "latency")
    found = word_latency(table, vdd, bits, eye.latency, start, shift, starts)
    spice.progress(f"  pad to deser output {found.to_output * 1e9:.3f} ns, to the rdclk edge {found.to_take * 1e9:.3f} ns, "
                   f"to the word {found.worst * 1e9:.3f} ns at slip {found.slip}")

    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"bits_simulated = {int(np.ceil(STOP / UI))}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.width:.4f}")
    print(f"latency_ns = {(found.worst + extra) * 1e9:.4f}")
    print(f"latency_lane_ns = {found.worst * 1e9:.4f}")
    print(f"latency_take_ns = {found.to_take * 1e9:.4f}")
    print(f"latency_slip = {found.slip}")
    print(f"latency_deskew_ps = {extra * 1e12:.2f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    for name, value in power.items():
        print(f"power_{name}_mw = {value * 1e3:.4f}")
    print(f"strobe_code = {strobe_code}")
    print(f"deskew_code = {DESKEW_CODE}")
    print(f"phase_predicted_ui = {predicted:.4f}")
    print(f"phase_measured_ui = {phase:.4f}")
    print(f"data_path_ps = {data_delay * 1e12:.2f}")
    print(f"strobe_path_ps = {strobe_delay * 1e12:.2f}")
    print(f"cpu_blocks_s = {blocks:.1f}")
    print(f"cpu_transient_s = {transient:.1f}")
    print(f"cpu_s = {own_seconds() + child_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"lane bench failed: {error}".replace("=", " is "), file=sys.stderr)
        sys.exit(1)
