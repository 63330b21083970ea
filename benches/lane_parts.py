"""Block runs of the lane and the link model"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ranzel import measure, prbs, spice  # noqa: E402
from ranzel.spice import cpu_seconds  # noqa: E402, F401
from strobe_parts import TRIM_NOMINAL, TRIM_PERIODS  # noqa: E402

UI = 78.125e-12
STROBE_PERIOD = 2 * UI
STEP = 1e-12
# A 2 ps limit with trap keeps path delays within 1.5 ps of a 1 ps run at two thirds of its cost.
LONGEST_STEP = 2e-12
RAMP = 30e-12
OTHER_BITS = 7
BENCH_CELLS = ROOT / "benches" / "bench_cells.sp"
CELLS = ROOT / "spice"
ASSEMBLIES = CELLS / "lane"
AGGRESSOR_CURRENT = 1.25e-3
MODES = {
    # fastest slew code on the lossy line, a slower one on the bond-wire hop
    # Code 1 is used on the hop, because codes 3 and above close the pad eye at 12.8 Gb/s.
    "long": {"channel": "long", "slew": 0, "aggressor_edge": 25e-12, "termination": True, "reduced": False,
             "aggressor_current": AGGRESSOR_CURRENT},
    "short": {"channel": "short", "slew": 1, "aggressor_edge": 35e-12, "termination": True, "reduced": False,
              "aggressor_current": AGGRESSOR_CURRENT},
    # Termination off: the 2 x 100 ohm weak legs stay as the DC load and the driver runs at half
    # current, so the DC swing stays 250 mVppd. Code 0 is used, because every slower code narrowed
    # the model's pad eye at tt (124 mV and 0.81 UI at code 0, 121 mV and 0.79 UI at code 1, 5 mV at
    # code 7; runs/slew_off.txt). The echoes settled 8.3 to 8.5 UI after arrival at every code, so
    # a slower edge damped none of the ringing and only added its own ISI.
    "short_off": {"channel": "short", "slew": 0, "aggressor_edge": 25e-12, "termination": False, "reduced": True,
                  "aggressor_current": AGGRESSOR_CURRENT / 2},
}
AGGRESSOR_SEEDS = {"d2": 0x35, "d4": 0x5A}
SOURCE_EDGE = 20e-12

# Step run: one step on each of two pairs, a window apart
STEP_WINDOW = 42
STEP_LAUNCH = 2
RESPONSE_GRID = 256

TRIM_MIDDLE = TRIM_NOMINAL
CLOCK_LOAD_CYCLES = 4

# Vernier phases of the sampler run, around both ends of a UI
VERNIER = np.concatenate([np.arange(-21e-12, 5e-12, 1.5e-12), np.arange(UI - 21e-12, UI + 5e-12, 1.5e-12)])

# Path run: every delay is traced from the pattern's landmark, the first rising edge after its pause
PATH_SETTLE = 0.35e-9
LANDMARK_BIT = 6
PREAMBLE = 3
# The landmark pulse is two bits wide, because on the short hop at the slow corners a lone 1
# after the pause reaches the deep taps of dly as a runt and vanishes, and the landmark slips.
LANDMARK_WIDTH = 2
# Delays are read from the ninth crossing after the landmark on. The pause moves the strobe
# path's delays through sdly and clkbuf by up to 22 ps for the next four strobe cycles.
SETTLING_EDGES = 8
STEADY_EDGES = 2

FAR_SUPPLIES = ("txd", "txs", "txb", "bench", "term")
NEAR_SUPPLIES = ("rxd", "rxs", "rxb", "benchrx")


def header(corner, channel=None):
    lines = [
        f"* Ranzel lane at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        *[f".include {ASSEMBLIES / name}.sp" for name in ("rx_bit", "rx_strobe", "clockline", "tx_lane")],
        f".include {BENCH_CELLS}",
    ]
    if channel:
        path = ROOT / "build" / "channel" / f"{channel}.sp"
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing; run make channel")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


# Operating points by source stepping alone, without gmin stepping or ngspice's transient operating
# point. Where gmin stepping fails first, as it does for the lane at ss_cold after about 3000
# iterations and for the gate chains at tt, source stepping alone takes a tenth of the iterations.
# Where source stepping fails, as for the lane at ff_cold, it fails within about 200 iterations
# and the run is repeated with ngspice's whole ladder.
SOURCE_STEPPING = "optran 1 0 1 0 1u 0"


def control(vectors, stop, probes, start_from_rest=True, data="wave.txt", longest_step=LONGEST_STEP,
            source_stepping=False):
    # Runs with latches start from 0 V with ramped supplies, because an operating point of
    # them takes longer than nanoseconds of transient and often fails.
    return "\n".join([
        ".options rshunt=1e9 method=trap",
        f".tran {STEP:g} {stop:g} 0 {longest_step:g}" + " uic" * start_from_rest,
        ".control",
        "set num_threads=1",
        "option klu",
        *[SOURCE_STEPPING] * source_stepping,
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        *[f"let {name} = {expression}" for name, expression in probes.items()],
        f"wrdata {data} " + " ".join(vectors),
        ".endc",
        ".end",
    ])


def breakless(points):
    """A behavioural source's PWL of time, which sets no breakpoints.

    A PWL source sets a breakpoint at every corner, and ngspice cuts the step to a tenth after
    each one, so PWL sources added 12 to 29 % to the time points of the block runs. ngspice
    extends the last segment of a behavioural PWL, so the last value is held with a point a
    second later.
    """
    points = [*points, (points[-1][0] + 1.0, points[-1][1])]
    pairs = [f"{time:.10g}, {value:.10g}" for time, value in points]
    rows = [", ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "pwl(time,\n+ " + ",\n+ ".join(rows) + ")"


def wave_source(name, node, points):
    """A voltage source from node to ground following points, without breakpoints."""
    return f"B{name} {node} 0 v = {breakless(points)}"


def supply(name, node, value="vdd"):
    return f"V{name} {node} 0 pwl(0 0 {RAMP:g} {{{value}}})"


def run_stepped(text, folder, name, outputs):
    """spice.run, repeated with ngspice's own operating-point ladder when source stepping alone failed."""
    try:
        return spice.run(text, folder, name, outputs=outputs)
    except spice.SimulationError:
        log = Path(folder) / f"{name}.log"
        if SOURCE_STEPPING not in text or not log.is_file() or "source stepping failed" not in log.read_text():
            raise
    spice.progress(f"  source stepping found no operating point for {name}, so it runs again with gmin stepping")
    return spice.run(text.replace(SOURCE_STEPPING + "\n", ""), folder, name, outputs=outputs)


def simulate(deck, folder, name, vectors, stop, probes=None, start_from_rest=True, longest_step=LONGEST_STEP,
             source_stepping=False):
    """Run a deck and read its vectors; returns the table and the run's CPU seconds."""
    before = cpu_seconds()
    run_stepped(deck + "\n" + control(vectors, stop, probes or {}, start_from_rest, longest_step=longest_step,
                                      source_stepping=source_stepping),
                folder, name, outputs=["wave.txt"])
    table = spice.load_wrdata(Path(folder) / "wave.txt", vectors, stop)
    return table, cpu_seconds() - before


# Ports of the assemblies, read as the files stand

def subckt_ports(path, name):
    """Port names of a .subckt, continuation lines included."""
    text = Path(path).read_text()
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+((?:.*\n)(?:\+.*\n)*)", text)
    if not match:
        raise spice.SimulationError(f"{path} holds no .subckt {name}")
    words = match[1].replace("\n+", " ").split()
    return [word for word in words if "=" not in word]


def connect(ports, fixed, high, code=None, trim=None, code_ports=r"code(\d)"):
    """Nets for each port: fixed names first, then code and trim bits, tied high or to ground.

    Returns the nets and how many code and trim bits the ports hold.
    """
    nets = []
    code_bits = trim_bits = 0
    for port in ports:
        key = port.lower()
        code_bit = re.fullmatch(code_ports, key)
        trim_bit = re.fullmatch(r"(?:trim|t)(\d)", key)
        if key in fixed:
            nets.append(fixed[key])
        elif code_bit and code is not None:
            nets.append(high if (code >> int(code_bit[1])) & 1 else "0")
            code_bits += 1
        elif trim_bit and trim is not None:
            nets.append(high if (trim >> int(trim_bit[1])) & 1 else "0")
            trim_bits += 1
        else:
            raise spice.SimulationError(f"no net for port {port}")
    return " ".join(nets), code_bits, trim_bits


def rx_bit_line(name, padp, padn, code, supply_net, suffix, outputs):
    ports = subckt_ports(ASSEMBLIES / "rx_bit.sp", "rx_bit")
    fixed = {"padp": padp, "padn": padn, "vbn": "vbn_rx", "vdd": supply_net, "vss": "0",
             **{net: f"{net}_{suffix}" for net in ("clk", "clkb", "c2", "c2b", "c4", "c4b")},
             **{f"d{k}": outputs[k] for k in range(8)}}
    nets, bits, _ = connect(ports, fixed, supply_net, code=code)
    if bits != 7:
        raise spice.SimulationError(f"rx_bit has {bits} code bits, expected 7")
    return f"X{name} {nets} rx_bit"


def slice_without_deser(charge, vdd):
    """rx_bit as rx_bit_front: the deser left out, its clock pins as the capacitance that carries the
    same charge a cycle, and its inputs loaded by one flop input each. Returns the subcircuit text."""
    text = (ASSEMBLIES / "rx_bit.sp").read_text()
    ports, body = read_subckts(ASSEMBLIES / "rx_bit.sp")["rx_bit"]
    deser_ports = subckt_ports(CELLS / "deser.sp", "deser")
    found = [(name, dict(zip(deser_ports, nets))) for name, nets, model in body if model == "deser"]
    if len(found) != 1:
        raise spice.SimulationError("rx_bit holds no single deser")
    name, pins = found[0]
    outputs = {pins[f"d{k}"] for k in range(8)}
    load = {"clk": charge["deser_clk"], "clkb": charge["deser_clk"], "c2": charge["c2"], "c2b": charge["c2"],
            "c4": charge["c4"], "c4b": charge["c4"]}
    lines = [f".subckt rx_bit_front {' '.join(port for port in ports if port not in outputs)}"]
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "rx_bit":
            inside = True
            continue
        if inside and line.startswith("+"):
            continue
        if inside and words and words[0] == name:
            lines += [f"Cdeser_{pin} {pins[pin]} {pins['vss']} {load[pin] / vdd:.5g}" for pin in load]
            lines += [f"Xdeser_{pin} {pins[pin]} {pins['vdd']} {pins['vss']} bench_flop_input" for pin in ("qe", "qo")]
            continue
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                break
    return "\n".join(lines) + "\n"


def rx_bit_front_line(name, padp, padn, code, supply_net, suffix):
    ports, _ = read_subckts(ASSEMBLIES / "rx_bit.sp")["rx_bit"]
    fixed = {"padp": padp, "padn": padn, "vdd": supply_net, "vss": "0",
             **{net: f"{net}_{suffix}" for net in ("clk", "clkb", "c2", "c2b", "c4", "c4b")}}
    kept = [port for port in ports if not re.fullmatch(r"d\d", port)]
    nets, bits, _ = connect(kept, fixed, supply_net, code=code)
    if bits != 7:
        raise spice.SimulationError(f"rx_bit has {bits} code bits, expected 7")
    return f"X{name} {nets} rx_bit_front"


def rx_strobe_line(name, padp, padn, code, trim, gate, rst, supply_net):
    """The strobe slice's instance, and how many strobe codes and trims its ports give."""
    ports = subckt_ports(ASSEMBLIES / "rx_strobe.sp", "rx_strobe")
    fixed = {"padp": padp, "padn": padn, "vbn": "vbn_rx", "gate": gate, "rst": rst, "vdd": supply_net, "vss": "0",
             **{net: net for net in ("clk", "clkb", "c2", "c2b", "c4", "c4b", "c8", "alive")}}
    nets, bits, trims = connect(ports, fixed, supply_net, code=code, trim=trim, code_ports=r"(?:code|s)(\d)")
    return f"X{name} {nets} rx_strobe", 2 ** bits, 2 ** trims


def clock_lines(cfar, suffix="d3"):
    lines = []
    for net, load in (("clk", "clk"), ("clkb", "clk"), ("c2", "c2"), ("c2b", "c2"), ("c4", "c4"), ("c4b", "c4")):
        lines.append(f"Xl{net} {net} {net}_{suffix} {net}_far 0 clockline cfar={cfar[load]:.5g}")
    return "\n".join(lines)


def positive_charge(table, name, start, cycles):
    """Charge per strobe cycle that a line delivers into its pins (current out of the ammeter)."""
    keep = table["time"] >= start
    current = np.clip(table[name][keep], 0, None)
    return np.trapezoid(current, table["time"][keep]) / cycles


# Clock-pin loads of the other bits

def clock_loads(corner, folder):
    """Equivalent far-end capacitance of the other bits' clock pins on each line, with the charge per cycle."""
    cycles, settle = CLOCK_LOAD_CYCLES, 0.4e-9
    stop = settle + cycles * STROBE_PERIOD
    vdd = corner["vdd"]
    strobe = prbs.clock_bits(2 * cycles + 8)
    data = prbs.prbs7(2 * cycles + 8)

    # Keep PWL sources here: without their breakpoints trap rings on the ammeters' currents, and
    # the positive charge of a cycle came out three times as large.
    def wave(bits):
        return prbs.pwl_text(prbs.pwl(bits, UI, SOURCE_EDGE, 0, vdd))

    deck = "\n".join([
        header(corner),
        supply("dd", "vdd"),
        f"Vclk clk_src 0 {wave(strobe)}",
        f"Vclkb clkb_src 0 {wave(1 - strobe)}",
        "Xclk clk_src clk vdd 0 bench_buffer",
        "Xclkb clkb_src clkb vdd 0 bench_buffer",
        "Vrst rst 0 0",
        "Xdiv clk clkb rst c2 c2b c4 c4b c8 vdd 0 clkdiv",
        f"Vdp dp_src 0 {wave(data)}",
        f"Vdn dn_src 0 {wave(1 - data)}",
        "Xdp dp_src dp vdd 0 bench_buffer",
        "Xdn dn_src dn vdd 0 bench_buffer",
        "Vclk_pin clk clk_pin 0",
        "Vclkb_pin clkb clkb_pin 0",
        "Vc2_pin c2 c2_pin 0",
        "Vc4_pin c4 c4_pin 0",
        "Vdes_clk clk_pin des_clk 0",
        "Vdes_clkb clkb_pin des_clkb 0",
        "Xrise dp dn clk_pin qe qeb vdd 0 sampler",
        "Xfall dp dn clkb_pin qo qob vdd 0 sampler",
        "Xdes qe qo des_clk des_clkb c2_pin c2b c4_pin c4b d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 deser",
        *[f"Xd{k} d{k} vdd 0 bench_flop_input" for k in range(8)],
    ])
    names = ["i(vclk_pin)", "i(vclkb_pin)", "i(vc2_pin)", "i(vc4_pin)", "i(vdes_clk)", "i(vdes_clkb)"]
    table, cpu = simulate(deck, Path(folder) / "clock_loads", "clock_loads", names, stop)

    # charge per cycle of each line's own clock: c2 toggles at half and c4 at a quarter of the strobe
    charge = {
        "clk": max(positive_charge(table, "i(vclk_pin)", settle, cycles),
                   positive_charge(table, "i(vclkb_pin)", settle, cycles)),
        "c2": positive_charge(table, "i(vc2_pin)", settle, cycles / 2),
        "c4": positive_charge(table, "i(vc4_pin)", settle, cycles / 4),
    }
    # the deser's own share of the clk and clkb pins, for runs that leave the deser out
    charge["deser_clk"] = max(positive_charge(table, "i(vdes_clk)", settle, cycles),
                              positive_charge(table, "i(vdes_clkb)", settle, cycles))
    cfar = {line: OTHER_BITS * charge[line] / vdd for line in ("clk", "c2", "c4")}
    return cfar, charge, cpu


# Far die and channel

def aggressor_patterns(count):
    """The bench aggressors' PRBS on D2 and D4 in a lane run of count bits."""
    return {name: prbs.prbs7(count, seed) for name, seed in AGGRESSOR_SEEDS.items()}


TX_LANE_PORTS = ["d", "en", "s0", "s1", "s2", "vbp", "reduced", "padp", "padn", "vdd", "vss"]
RXTERM_PORTS = ["padp", "padn", "ct", "en", "weak", "vdd", "vss"]


def check_ports(path, name, expected):
    """Fail unless a subcircuit's ports are exactly expected, in order, since its instances are written by position."""
    found = [port.lower() for port in subckt_ports(path, name)]
    if found != expected:
        raise spice.SimulationError(f"{name} has ports {' '.join(found)}, and the lane deck is written for "
                                    f"{' '.join(expected)}")


def far_die(corner, mode, d3, strobe, d2, d4):
    """Far die, bench aggressors, channel and the receiving pads' terminations, for given bit patterns.

    D3 and the strobe leave through transistor drivers, D2 and D4 through the bench's current
    sources with 5 kohm to the common mode.
    """
    vdd = corner["vdd"]
    check_ports(ASSEMBLIES / "tx_lane.sp", "tx_lane", TX_LANE_PORTS)
    check_ports(CELLS / "rxterm.sp", "rxterm", RXTERM_PORTS)
    slew = " ".join("vdd_tx{0}" if (mode["slew"] >> bit) & 1 else "0" for bit in range(3))
    reduced = "vdd_tx{0}" if mode["reduced"] else "0"
    enable, weak = ("vdd_term", "0") if mode["termination"] else ("0", "vdd_term")

    def source(pattern, edge, low, high):
        return breakless(prbs.pwl(pattern, UI, edge, low, high))

    lines = [
        "* far die: bias, D3 and strobe drivers",
        "Itx itx 0 100u",
        "Xtxbias itx vbp_tx vbn_tx vdd_txb 0 bias",
        f"Bd3 d3_src 0 v = {source(d3, SOURCE_EDGE, 0, vdd)}",
        "Xd3buf d3_src d3 vdd_bench 0 bench_buffer",
        f"Xtxd d3 vdd_txd {slew.format('d')} vbp_tx {reduced.format('d')} t_d3p t_d3n vdd_txd 0 tx_lane",
        f"Bs s_src 0 v = {source(strobe, SOURCE_EDGE, 0, vdd)}",
        "Xsbuf s_src s vdd_bench 0 bench_buffer",
        f"Xtxs s vdd_txs {slew.format('s')} vbp_tx {reduced.format('s')} t_sp t_sn vdd_txs 0 tx_lane",
    ]

    # aggressors on D2 and D4: current-mode bench drivers
    for name, pattern in (("d2", d2), ("d4", d4)):
        size = mode["aggressor_current"]
        current = source(pattern, mode["aggressor_edge"], -size, size)
        inverse = source(1 - pattern, mode["aggressor_edge"], -size, size)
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
        *[f"Xterm_{pair} r_{pair}p r_{pair}n ct_{pair} {enable} {weak} vdd_term 0 rxterm"
          for pair in ("d2", "d3", "s", "d4")],
    ]
    return "\n".join(lines)


def far_supplies():
    return [f"V{name} vdd_{name} 0 {{vdd}}" for name in FAR_SUPPLIES] + ["Vmid mid 0 {vdd/2}"]


def near_supplies():
    """This die's supplies ramp up after the operating point, which is taken with them at 0 V."""
    return [f"V{name} vdd_{name} 0 pwl(0 0 {RAMP:g} 0 {2 * RAMP:g} {{vdd}})" for name in NEAR_SUPPLIES]


# Pulse run

def crossing_slope(time, wave, level=0.0):
    """Slope at the first crossing of level."""
    times, _ = measure.crossings(time, wave, level)
    if times.size == 0:
        raise spice.SimulationError("the step never crossed its middle")
    slope = np.gradient(wave, time)
    return float(np.interp(times[0], time, slope))


def step_responses(corner, folder, mode):
    """Step responses at the pads from one transistor run, and the amplifier's gain at the crossing.

    The bench aggressor on D2 steps first, then D3, each with STEP_WINDOW UI to itself. D3's
    step gives its own response, the crosstalk at D2's pads and at the strobe's. The pads of D3
    and the strobe carry the amplifier and converter, as in the lane.
    """
    count = STEP_LAUNCH + 2 * STEP_WINDOW
    d2_launch, d3_launch = STEP_LAUNCH, STEP_LAUNCH + STEP_WINDOW
    d2 = (np.arange(count) >= d2_launch).astype(np.uint8)
    d3 = (np.arange(count) >= d3_launch).astype(np.uint8)
    quiet = np.zeros(count, dtype=np.uint8)
    deck = "\n".join([
        header(corner, mode["channel"]),
        *far_supplies(),
        "Vrx vdd_rx 0 {vdd}",
        far_die(corner, mode, d3, quiet, d2, quiet),
        "* this die's amplifiers on D3 and the strobe",
        *[line for pair in ("d3", "s") for line in (
            f"Xamp_{pair} r_{pair}p r_{pair}n ap_{pair} an_{pair} vdd_rx 0 rxamp",
            f"Xc2c_{pair} ap_{pair} an_{pair} cp_{pair} cn_{pair} vdd_rx 0 c2c",
            *[f"C{node}_{pair} {node}_{pair} 0 {{cwire*cscale}}" for node in ("ap", "an", "cp", "cn")])],
    ])
    stop = count * UI
    probes = {"own": "v(r_d3p)-v(r_d3n)", "data": "v(r_d2p)-v(r_d2n)", "strobe": "v(r_sp)-v(r_sn)",
              "amp": "v(ap_d3)-v(an_d3)"}
    table, cpu = simulate(deck, Path(folder) / "steps", "steps", list(probes), stop, probes, start_from_rest=False)

    # Resample each window from its launch onto a grid that divides the UI
    dt = UI / RESPONSE_GRID
    grid = np.arange(STEP_WINDOW * RESPONSE_GRID) * dt
    time = table["time"]
    own, zero_level = launch_window(time, table["own"], d3_launch * UI, grid)
    data, _ = launch_window(time, table["data"], d3_launch * UI, grid)
    strobe, _ = launch_window(time, table["strobe"], d3_launch * UI, grid)
    bench, _ = launch_window(time, table["own"], d2_launch * UI, grid)
    amplifier, amplifier_level = launch_window(time, table["amp"], d3_launch * UI, grid)
    gain = crossing_slope(grid, amplifier + amplifier_level) / crossing_slope(grid, own + zero_level)
    responses = {"dt": dt, "own": own, "data_neighbour": data, "strobe_neighbour": strobe,
                 "bench_aggressor": bench, "zero_level": zero_level}
    return responses, gain, cpu


def launch_window(time, wave, launch, grid):
    """wave(launch + grid) less its level at launch, and that level."""
    level = float(np.interp(launch, time, wave))
    if launch + grid[-1] > time[-1]:
        raise spice.SimulationError("the run ends before the step's window")
    return np.interp(launch + grid, time, wave) - level, level


# Path run

def landmark_delays(time, start_wave, end_wave, start_level, end_level):
    """Delay from each start crossing to the end crossing that it caused, from a landmark on.

    The landmark is the first start crossing after a gap of over 2.5 UI between crossings. On
    the end it is the crossing after such a gap among its first crossings, the preamble's and a
    runt's, or its first crossing if it has no such gap there, because it swallowed the edges
    ahead of the landmark. End crossings before the first start crossing are its power-up, and must be over
    by then. Returns the delays, the start crossings' senses and the end's sense against the
    start's (+1 or -1).
    """
    starts, start_senses = measure.crossings(time, start_wave, start_level)
    ends, end_senses = measure.crossings(time, end_wave, end_level)
    if starts.size < 2:
        raise spice.SimulationError("the pads never toggled")
    settling = ends[ends <= starts[0]]
    if settling.size and settling[-1] > starts[0] - 0.5 * UI:
        raise spice.SimulationError("the path was still settling when the first pad edge arrived")
    keep = ends > starts[0]
    ends, end_senses = ends[keep], end_senses[keep]

    # Find the landmark on both sides
    gap = 2.5 * UI
    start_marks = np.flatnonzero(np.diff(starts) > gap) + 1
    if start_marks.size == 0:
        raise spice.SimulationError("no landmark gap found in the pad crossings")
    end_marks = np.flatnonzero(np.diff(ends[:PREAMBLE + 3]) > gap) + 1
    first, mark = start_marks[0], end_marks[0] if end_marks.size else 0
    count = min(starts.size - first, ends.size - mark)
    if count < 3:
        raise spice.SimulationError(f"only {count} edges came through the path after the landmark")
    senses = start_senses[first:first + count]
    polarity = end_senses[mark:mark + count] * senses
    if np.any(polarity != polarity[0]):
        raise spice.SimulationError("edges through the path do not keep their sense")
    delays = ends[mark:mark + count] - starts[first:first + count]
    for sense in (+1, -1):
        if np.ptp(delays[senses == sense]) > UI / 2:
            raise spice.SimulationError("the path lost or added edges after the landmark")
    return delays, senses, int(polarity[0])


def edge_delays(time, start_wave, end_wave, start_level, end_level, start_sense, end_sense=+1,
                settling=SETTLING_EDGES):
    """Delay from start crossings of start_sense to the end crossings of end_sense that they lead to.

    Where the path inverts, an end crossing of end_sense follows a start crossing of the other
    sense, and its delay is taken from the start crossing just before that cause. The first
    settling crossings after the landmark are left out.
    """
    delays, senses, polarity = landmark_delays(time, start_wave, end_wave, start_level, end_level)
    wanted = np.flatnonzero(senses * polarity == end_sense)
    if wanted.size == 0:
        raise spice.SimulationError("no end crossing of the wanted sense came through the path")
    if senses[wanted[0]] == start_sense:
        return delays[wanted[wanted >= settling]]
    starts, _ = measure.crossings(time, start_wave, start_level)
    causes = starts[np.flatnonzero(np.diff(starts) > 2.5 * UI)[0] + 1:]
    wanted = wanted[wanted >= max(settling, 1)]
    return delays[wanted] + causes[wanted] - causes[wanted - 1]


def steady_delays(name, delays, senses, settling=SETTLING_EDGES, least=STEADY_EDGES):
    """Delays and senses past the first settling crossings, with at least least of each sense."""
    delays, senses = np.asarray(delays)[settling:], np.asarray(senses)[settling:]
    for sense in (+1, -1):
        found = np.count_nonzero(senses == sense)
        if found < least:
            raise spice.SimulationError(f"{name}: {found} edges of sense {sense:+d} past the landmark pulse, "
                                        f"fewer than {least}")
    return delays, senses


def path_pattern(count):
    """Bits of the path run: high, two falling edges to open the strobe gate, a 3-UI pause, the
    landmark pulse of LANDMARK_WIDTH bits, then toggling."""
    landmark = np.ones(LANDMARK_WIDTH - 1, dtype=np.uint8)
    return np.concatenate([np.array([1, 0, 1, 0, 0, 0], dtype=np.uint8), landmark,
                           prbs.clock_bits(count - LANDMARK_BIT - landmark.size)])


def settling_lead(mode):
    """Bits that the path run holds its first bit for, so that the preamble reaches the pads after this die settles.

    The long channel's own delay is enough. On the short hop the preamble would arrive while
    this die's supplies and latches still settle.
    """
    return max(0, int(np.ceil((PATH_SETTLE + 0.1e-9 - channel_delay(mode)) / UI)))


def path_delays(corner, folder, mode, cfar, charge, deskew_code, strobe_code, trim=0, window=1.6e-9, deskew=None):
    """Pad-to-sampler delays of D3's data path and of the strobe path, driven through the channel.

    D3 and the strobe leave the far die's transistor drivers with the same pattern, so each pad
    sees the channel's own waveform. D3's deser is left out, its clock pins standing as the
    capacitance that carries their charge, as for the other seven bits. window is how long
    after the landmark edge reaches the pads the run goes on. With the deskew cell's structure
    given, its fine output, taps, multiplexers and outputs are probed too. Returns the delays,
    the codes that the strobe slice takes, and the run's CPU seconds.
    """
    vdd = corner["vdd"]
    lead = settling_lead(mode)
    stop = (lead + LANDMARK_BIT) * UI + channel_delay(mode) + window
    count = int(np.ceil(stop / UI)) + 2
    pattern = np.concatenate([np.ones(lead, dtype=np.uint8), path_pattern(count - lead)])
    quiet = np.zeros(count, dtype=np.uint8)
    strobe_line, strobe_codes, trims = rx_strobe_line("s", "r_sp", "r_sn", strobe_code, trim, "vdd_rxs", "vdd_rxs",
                                                      "vdd_rxs")
    deck = "\n".join([
        header(corner, mode["channel"]),
        *far_supplies(),
        *near_supplies(),
        far_die(corner, mode, pattern, pattern, quiet, quiet),
        "* this die: bias, D3 slice, strobe slice, clock lines",
        "Irx irx 0 100u",
        "Xrxbias irx vbp_rx vbn_rx vdd_rxb 0 bias",
        slice_without_deser(charge, vdd),
        rx_bit_front_line("d3", "r_d3p", "r_d3n", deskew_code, "vdd_rxd", "d3"),
        strobe_line,
        clock_lines(cfar),
        *[f"Xc8_{k} c8 vdd_benchrx 0 bench_flop_input" for k in range(4)],
        "Xalive alive vdd_benchrx 0 bench_flop_input",
    ])
    instance, nets = strobe_delay_instance()
    outside = dict(zip(subckt_ports(CELLS / "sdly.sp", "sdly"), nets))
    segments = switched_segments(CELLS / "sdly.sp", "sdly")
    probes = {"pad_d": "v(r_d3p)-v(r_d3n)", "pad_s": "v(r_sp)-v(r_sn)", "sampler_in": "v(xd3.dp)-v(xd3.dn)",
              "delay_in": f"v(xs.{outside['inp']})"}
    for name, start, end, _ in segments:
        for side, net in (("in", start), ("out", end)):
            probes[f"{name.lower()}_{side}"] = (f"v(xs.{outside[net]})" if net in outside
                                                else f"v(xs.{instance.lower()}.{net})")
    deskew_nets = []
    if deskew:
        deskew_probes, deskew_nets = deskew_probe_names(deskew, "xd3")
        probes.update(deskew_probes)
    vectors = ["pad_d", "pad_s", "sampler_in", "v(clk_d3)", "v(clkb_d3)", *probes.keys() - {"pad_d", "pad_s",
                                                                                          "sampler_in"}]
    name = f"path_{deskew_code}_{strobe_code}_{trim}"
    table, cpu = simulate(deck, Path(folder) / name, name, vectors, stop, probes, start_from_rest=False,
                          source_stepping=True)

    time = table["time"]
    keep = time > PATH_SETTLE
    time = time[keep]
    pad_d, pad_s = table["pad_d"][keep], table["pad_s"][keep]
    data, data_senses, _ = landmark_delays(time, pad_d, table["sampler_in"][keep], 0.0, 0.0)
    data, data_senses = steady_delays("the data path", data, data_senses)
    rise = edge_delays(time, pad_s, table["v(clk_d3)"][keep], 0.0, vdd / 2, +1)
    fall = edge_delays(time, pad_s, table["v(clkb_d3)"][keep], 0.0, vdd / 2, -1)
    for name, delays in (("clk", rise), ("clkb", fall)):
        if delays.size < STEADY_EDGES:
            raise spice.SimulationError(f"{name}: {delays.size} edges past the landmark pulse, fewer than "
                                        f"{STEADY_EDGES}")

    # Sense at the strobe delay's input of the edge that makes clk rise
    _, _, to_delay = landmark_delays(time, pad_s, table["delay_in"][keep], 0.0, vdd / 2)
    _, _, to_clock = landmark_delays(time, pad_s, table["v(clk_d3)"][keep], 0.0, vdd / 2)

    # Each segment of the strobe delay at this code, keyed by the sense at the cell's input
    parts = {}
    for name, _, _, _ in segments:
        delays, senses, _ = landmark_delays(time, table[f"{name.lower()}_in"][keep],
                                            table[f"{name.lower()}_out"][keep], vdd / 2, vdd / 2)
        _, _, into = landmark_delays(time, table["delay_in"][keep], table[f"{name.lower()}_in"][keep],
                                     vdd / 2, vdd / 2)
        parts[name] = {sense: float(np.median(delays[senses * into == sense])) for sense in (+1, -1)}
    # Every probed node of the deskew cell against its fine output, wavefront by wavefront, each
    # traced from the cell's input, which leads them all
    deskew_parts = {}
    if deskew:
        cell_in = table["deskew_in"][keep]
        fine, senses, _ = landmark_delays(time, cell_in, table["deskew_fine_out"][keep], 0.0, 0.0)
        for net in deskew_nets:
            delays, _, polarity = landmark_delays(time, cell_in, table[f"deskew_{net}"][keep], 0.0, vdd / 2)
            deskew_parts[net] = (delays, polarity)
        count = min(fine.size, *(delays.size for delays, _ in deskew_parts.values()))
        deskew_parts = {net: (delays[:count] - fine[:count], senses[:count], polarity)
                        for net, (delays, polarity) in deskew_parts.items()}
    found = {
        "deskew_parts": deskew_parts,
        "data": float(np.median(data)),
        "data_rise": float(np.median(data[data_senses > 0])),
        "data_fall": float(np.median(data[data_senses < 0])),
        "strobe_rise": float(np.median(rise)),
        "strobe_fall": float(np.median(fall)),
        "strobe_codes": strobe_codes,
        "trims": trims,
        "delay_direction": to_delay * to_clock,
        "strobe_segments": parts,
    }
    return found, cpu


def deskew_probe_names(structure, prefix, cell="dly"):
    """Probes of the deskew cell inside rx_bit: its input, fine output, taps, multiplexers and outputs."""
    _, body = read_subckts(ASSEMBLIES / "rx_bit.sp")["rx_bit"]
    found = [(name, nets) for name, nets, model in body if model == cell]
    if len(found) != 1:
        raise spice.SimulationError(f"rx_bit holds no single {cell}")
    name, nets = found[0]
    outside = dict(zip(subckt_ports(CELLS / f"{cell}.sp", cell), nets))

    def node(net):
        return f"v({prefix}.{outside[net]})" if net in outside else f"v({prefix}.{name.lower()}.{net})"

    ends = structure["fine_out"]
    probes = {"deskew_in": f"{node('inp')}-{node('inn')}", "deskew_fine_out": f"{node(ends['p'])}-{node(ends['n'])}"}
    nets = sorted({tap for taps in structure["muxes"].values() for _, tap, _ in taps} | set(structure["muxes"])
                  | set(structure["joins"]))
    probes.update({f"deskew_{net}": node(net) for net in nets})
    return probes, nets


def compose_deskew(structure, parts, selects, coarse_bits, fine, fine_bits, positions, reference_code):
    """Each deskew code's delay less the reference code's, the mean over rising and falling inputs.

    parts maps each probed net to (delays from the fine output, input senses, its sense against
    the input), wavefront by wavefront, at the reference code. A multiplexer passes whichever
    tap it selects, with the delay measured at the reference code moved by what positions (the
    multiplexer alone, {input position: {tap sense: delay}}) gives between the two positions.
    Each join fires its measured delay after the later of its two multiplexers, and the cell's
    output crossing is the mean of both joins. fine holds the fine section's delay at every fine
    code for each input sense.
    """
    def value(code, bits):
        return sum(((code >> bit) & 1) << position for position, bit in enumerate(bits))

    def selected(mux, coarse):
        taps = [(index, tap) for index, tap, select in structure["muxes"][mux] if select in selects[coarse]]
        if len(taps) != 1:
            raise spice.SimulationError(f"coarse code {coarse} selects {len(taps)} taps on {mux}")
        return taps[0]

    if sorted(list(coarse_bits) + list(fine_bits)) != list(range(7)):
        raise spice.SimulationError(f"coarse bits {coarse_bits} and fine bits {fine_bits} are not the 7 code bits")
    reference_coarse = value(reference_code, coarse_bits)
    codes = np.arange(2 ** 7)
    moved = np.zeros(codes.size)
    for sense in (+1, -1):
        def typical(net):
            delays, senses, _ = parts[net]
            if not np.any(senses == sense):
                raise spice.SimulationError(f"no edge of input sense {sense} reached {net}")
            return delays[senses == sense]

        def position_delay(mux, coarse):
            index, tap = selected(mux, coarse)
            return positions[index][sense * parts[tap][2]]

        mux_delay = {mux: float(np.median(typical(mux) - typical(selected(mux, reference_coarse)[1])))
                     for mux in structure["muxes"]}
        join_delay = {out: float(np.median(typical(out) - np.maximum(*(typical(mux) for mux in muxes))))
                      for out, muxes in structure["joins"].items()}

        def coarse_delay(coarse):
            return np.mean([max(float(np.median(typical(selected(mux, coarse)[1]))) + mux_delay[mux]
                                + position_delay(mux, coarse) - position_delay(mux, reference_coarse)
                                for mux in muxes) + join_delay[out]
                            for out, muxes in structure["joins"].items()])

        coarse = np.array([coarse_delay(step) for step in range(2 ** len(coarse_bits))])
        fine_part = np.asarray(fine[sense])
        moved += ((fine_part[[value(code, fine_bits) for code in codes]] - fine_part[value(reference_code, fine_bits)])
                  + coarse[[value(code, coarse_bits) for code in codes]] - coarse[reference_coarse]) / 2
    return moved


def select_positions(corner, folder, structure, cell="dly"):
    """Delay of one tap multiplexer from each input position to its output, for a rising and a falling tap.

    One multiplexer of the cell's kind, loaded by a join's input, takes the same clock on every
    tap input while one select at a time is high, each for two periods. Returns {position:
    {tap sense: delay}} and CPU seconds.
    """
    vdd = corner["vdd"]
    ports = subckt_ports(CELLS / f"{cell}.sp", structure["mux_model"])
    join_ports = subckt_ports(CELLS / f"{cell}.sp", structure["join_model"])
    positions = sorted({index for taps in structure["muxes"].values() for index, _, _ in taps})
    slot = 4 * UI
    start = 0.1e-9
    stop = start + len(positions) * slot
    points = [(0.0, 0.0)]
    for number in range(len(positions)):
        edge = start + number * slot
        points += [(edge, 0.0), (edge + SOURCE_EDGE, vdd), (edge + UI, vdd), (edge + UI + SOURCE_EDGE, 0.0)]
    lines = [header(corner), "Vdd vdd 0 {vdd}", wave_source("src", "src", points), "Xsrc src tap vdd 0 bench_buffer"]

    # Raise one select a slot, changed while every tap is low
    nets = []
    for port in ports:
        if re.fullmatch(r"t\d+", port):
            nets.append("tap" if int(port[1:]) in positions else "0")
        elif re.fullmatch(r"e\d+", port):
            index = int(port[1:])
            if index in positions:
                number = positions.index(index)
                high = [(start + number * slot - UI, 0.0), (start + number * slot - UI + 5e-12, vdd),
                        (start + (number + 1) * slot - UI, vdd), (start + (number + 1) * slot - UI + 5e-12, 0.0)]
                lines.append(wave_source(f"e{index}", f"e{index}", [(0.0, 0.0 if number else vdd)] + high[(0 if number else 2):]))
                nets.append(f"e{index}")
            else:
                nets.append("0")
        else:
            nets.append({"vdd": "vdd", "vss": "0"}.get(port, "out"))
    join = ["out" if port == join_ports[0] else {"vdd": "vdd", "vss": "0"}.get(port, "0" if port != "out" else "joined")
            for port in join_ports]
    lines += [f"Xmux {' '.join(nets)} {structure['mux_model']}", f"Xjoin {' '.join(join)} {structure['join_model']}"]
    table, cpu = simulate("\n".join(lines), Path(folder) / "select", "select", ["v(tap)", "v(out)"], stop,
                          start_from_rest=False, source_stepping=True)
    time = table["time"]
    into, senses = crossing_pairs(time, table["v(tap)"], vdd / 2, start, 2 * len(positions))
    out, _ = crossing_pairs(time, table["v(out)"], vdd / 2, start, 2 * len(positions))
    delays = out - into
    if np.any(delays <= 0) or np.any(delays > UI):
        raise spice.SimulationError("the multiplexer's output did not follow each tap edge within a UI")
    found = {}
    for number, index in enumerate(positions):
        found[index] = {int(senses[2 * number + k]): float(delays[2 * number + k]) for k in range(2)}
    return found, cpu


def strobe_delay_instance():
    """The strobe delay cell's instance name in rx_strobe and its nets there."""
    _, body = read_subckts(ASSEMBLIES / "rx_strobe.sp")["rx_strobe"]
    found = [(name, nets) for name, nets, model in body if model == "sdly"]
    if len(found) != 1:
        raise spice.SimulationError("rx_strobe holds no single sdly")
    return found[0]


def channel_delay(mode):
    """Far-die launch to the receiver pads, from the channel's length and the driver, rounded up."""
    return {"long": 0.64e-9, "short": 0.2e-9}[mode["channel"]]


# Netlist structure of the delay cells

def body_lines(path, name):
    """The device lines of one subcircuit, continuations joined and comments dropped, with their nodes."""
    found, inside = [], False
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            continue
        if inside and words[0].lower() == ".ends":
            break
        if not inside:
            continue
        if line.startswith("+") and found:
            found[-1] = found[-1] + " " + line[1:].strip()
        else:
            found.append(line.strip())
    devices = []
    for line in found:
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        kind = words[0][0].lower()
        nodes = plain[:-1] if kind == "x" else plain[:4] if kind in "nm" else plain[:2]
        devices.append((line, nodes))
    return devices


def read_subckts(path):
    """The subcircuits of a SPICE file: name -> (ports, instances), an instance being (name, nets, model)."""
    text = Path(path).read_text()
    lines = spice.netlist_lines(text)
    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            subckts[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            subckts[current][1].append((words[0], plain[:-1], plain[-1]))
    return subckts


def switched_segments(path, cell):
    """Segments of a delay cell whose loads a code bit switches, in chain order.

    A segment is an instance of a subcircuit with ports inp, outp and en; its en net is driven
    by an instance that also touches code port c<bit>. Each segment runs from its input to the
    next segment's input, the last to the cell's output. Returns [(instance, input net, end
    net, bit)].
    """
    subckts = read_subckts(path)
    if cell not in subckts:
        raise spice.SimulationError(f"{path} holds no .subckt {cell}")
    ports, body = subckts[cell]
    codes = {port: int(port[1:]) for port in ports if re.fullmatch(r"c\d", port)}

    # Map each enable net to the code bit that drives it
    driven = {}
    for _, nets, model in body:
        model_ports = subckts.get(model, ([], []))[0]
        bits = [codes[net] for net in nets if net in codes]
        if bits and "en" in model_ports:
            driven[nets[model_ports.index("en")]] = bits[0]

    segments = []
    for name, nets, model in body:
        model_ports = subckts.get(model, ([], []))[0]
        if {"inp", "outp", "en"} <= set(model_ports):
            control = nets[model_ports.index("en")]
            if control not in driven:
                raise spice.SimulationError(f"{cell}: no code bit drives {control} of {name}")
            segments.append((name, nets[model_ports.index("inp")], nets[model_ports.index("outp")], driven[control]))
    if not segments:
        raise spice.SimulationError(f"{cell}: no switched segments found")

    # Stretch each segment to the next one's input, so that a fixed stage between them counts
    # with the segment whose slower edge it takes
    ends = [segment[1] for segment in segments[1:]] + ["outp"]
    return [(name, start, end, bit) for (name, start, _, bit), end in zip(segments, ends)]


def compose_bits(base, weights):
    """d[code] = base + sum over bits set in code of weights[bit], for every code of len(weights) bits."""
    weights = np.asarray(weights, dtype=float)
    codes = np.arange(2 ** weights.size)
    return base + (((codes[:, None] >> np.arange(weights.size)[None, :]) & 1) * weights[None, :]).sum(axis=1)


def crossing_pairs(time, wave, level, after, count):
    """The first count crossings of level after a time; fewer is an error."""
    times, senses = measure.crossings(time, wave, level)
    keep = times > after
    if np.count_nonzero(keep) < count:
        raise spice.SimulationError(f"a node crossed {np.count_nonzero(keep)} times, expected {count}")
    return times[keep][:count], senses[keep][:count]


def strobe_segments(corner, folder, code, stop=0.65e-9):
    """Delay of each switched segment of sdly at one code, for a rising and a falling input.

    The cell, loaded by a clock buffer, takes one rising and one falling edge a UI apart from
    bench buffers. Returns {segment: {input sense: delay}}, the whole cell's delays the same
    way, and CPU seconds.
    """
    vdd = corner["vdd"]
    segments = switched_segments(CELLS / "sdly.sp", "sdly")
    ports = subckt_ports(CELLS / "sdly.sp", "sdly")
    launch = 0.05e-9
    points = [(0.0, 0.0), (launch, 0.0), (launch + SOURCE_EDGE, vdd), (launch + UI, vdd),
              (launch + UI + SOURCE_EDGE, 0.0)]
    cell_nets, _, _ = connect(ports, {"inp": "ip", "inn": "in", "outp": "op", "outn": "on", "vdd": "vdd", "vss": "0"},
                              "vdd", code=code, code_ports=r"c(\d)")
    buffer_nets, _, _ = connect(subckt_ports(CELLS / "clkbuf.sp", "clkbuf"),
                                {"inp": "op", "inn": "on", "clk": "k", "clkb": "kb", "vdd": "vdd", "vss": "0"},
                                "vdd", trim=TRIM_MIDDLE)
    deck = "\n".join([
        header(corner),
        "Vdd vdd 0 {vdd}",
        f"Vsp src_p 0 {prbs.pwl_text(points)}",
        f"Vsn src_n 0 {prbs.pwl_text([(t, vdd - v) for t, v in points])}",
        "Xsp src_p ip vdd 0 bench_buffer second=16",
        "Xsn src_n in vdd 0 bench_buffer second=16",
        f"Xsd {cell_nets} sdly",
        f"Xbuf {buffer_nets} clkbuf",
        "Ck k 0 {20f*wireload*cscale}",  # the clock lines and their pins
        "Ckb kb 0 {20f*wireload*cscale}",
    ])
    outside = {"inp": "ip", "inn": "in", "outp": "op", "outn": "on"}
    probes = {"cell_in": "v(ip)-v(in)", "cell_out": "v(op)-v(on)"}
    for name, start, end, _ in segments:
        probes[f"{name.lower()}_in"] = f"v({outside[start]})" if start in outside else f"v(xsd.{start})"
        probes[f"{name.lower()}_out"] = f"v({outside[end]})" if end in outside else f"v(xsd.{end})"
    # The cell starts from its operating point, because a chain this long takes as long as its
    # delay to settle from 0 V. Its last probe crossed at 0.51 ns at ss_hot, so the run stops
    # at 0.65 ns, and a slower cell fails for want of crossings.
    table, cpu = simulate(deck, Path(folder) / f"strobe_delay_{code}", "strobe_delay", list(probes), stop, probes,
                          start_from_rest=False, source_stepping=True)
    time = table["time"]

    # Both edges at every probe, keyed by the sense of the edge at the cell's input
    start, senses = crossing_pairs(time, table["cell_in"], 0.0, launch, 2)
    end, _ = crossing_pairs(time, table["cell_out"], 0.0, launch, 2)
    parts = {}
    for name, _, _, _ in segments:
        into, _ = crossing_pairs(time, table[f"{name.lower()}_in"], vdd / 2, launch, 2)
        out, _ = crossing_pairs(time, table[f"{name.lower()}_out"], vdd / 2, launch, 2)
        parts[name] = dict(zip(senses.tolist(), (out - into).tolist()))
    return parts, dict(zip(senses.tolist(), (end - start).tolist())), cpu


def compose_cell(segments, first, first_code, second, second_code, bits):
    """Each code's delay less the first code's, for each input sense, from two runs at complementary codes.

    first and second map each segment to {input sense: delay} at first_code and second_code.
    A segment's weight is its delay with its bit set less its delay with the bit clear.
    """
    if first_code ^ second_code != 2 ** bits - 1:
        raise spice.SimulationError(f"codes {first_code} and {second_code} are not complements")
    moved = {}
    for sense in (+1, -1):
        weights = np.zeros(bits)
        for name, _, _, bit in segments:
            on, off = (first, second) if (first_code >> bit) & 1 else (second, first)
            weights[bit] += on[name][sense] - off[name][sense]
        every = compose_bits(0.0, weights)
        moved[sense] = every - every[first_code]
    return moved


def unwrapped_delays(time, start_wave, end_wave, start_level, end_level, start_direction, end_direction,
                     first_delay, period):
    """Delay of every end crossing from the latest start crossing, as first_delay plus whole periods.

    The run holds a running clock, so each delay is taken modulo the period and put back within
    half a period of first_delay, the delay of the first edge from a quiet start.
    """
    starts, start_senses = measure.crossings(time, start_wave, start_level)
    ends, end_senses = measure.crossings(time, end_wave, end_level)
    starts = starts[start_senses == start_direction]
    ends = ends[end_senses == end_direction]
    ends = ends[ends > starts[0]]
    phase = (ends - starts[0]) % period
    delay = first_delay + (phase - first_delay + period / 2) % period - period / 2
    return ends, delay


# Hold each trim as long as the deskew bench's trim part does, since two periods left 3.2 ps of error
# in the composed trims at doubled wire loads. A composition error above a picosecond fails the run.
TRIM_COMPOSITION_LIMIT = 1e-12


def composed_trims(found, bits, check):
    """Every trim of each output composed from trim 0, the trims of one bit and the last trim, and the
    largest error of the composition at the trim check, which was measured as well; over the limit fails.

    A trim switches binary loads, so the code counts the load units on clk's side and its complement
    those on clkb's. Each side's delay grows a little less than in proportion to its load, so the bits'
    weights do not add up: the composition adds to the single bits' weights a term in the square of
    the code, less the squares of its bits' own weights, fitted to the last trim, which turns every bit on.
    """
    codes = np.arange(2 ** bits)
    own = ((codes[:, None] >> np.arange(bits)[None, :]) & 1) @ (4.0 ** np.arange(bits))
    interaction = codes.astype(float) ** 2 - own
    last = 2 ** bits - 1
    composed, error = {}, 0.0
    for name, per_trim in found.items():
        every = compose_bits(per_trim[0], [per_trim[1 << bit] - per_trim[0] for bit in range(bits)])
        if interaction[last] > 0:
            every = every + (per_trim[last] - every[last]) / interaction[last] * interaction
        composed[name] = every
        error = max(error, abs(every[check] - per_trim[check]))
    if error > TRIM_COMPOSITION_LIMIT:
        raise spice.SimulationError(f"the clock buffer's trims compose with {error * 1e12:.2f} ps of error at trim "
                                    f"{check}, over {TRIM_COMPOSITION_LIMIT * 1e12:.0f} ps")
    return composed, error


def check_trim(bits):
    """A trim that mixes high and low bits, and is neither a single bit nor the last trim: 42 of 64."""
    return sum(1 << bit for bit in range(1, bits, 2))


def trim_delays(corner, folder, cfar, measured=None, periods_a_trim=TRIM_PERIODS):
    """clkbuf delay from its input to clk and to clkb rising at every trim, under the lane's loads.

    A clock runs through the buffer while the trim steps through measured, one every
    periods_a_trim strobe periods, and each trim's last period is read. Every trim is composed
    from trim 0, the trims of one bit and the last trim (composed_trims), and the last of
    measured checks the composition. By default measured holds those and the check trim of
    check_trim. The buffer drives the divider and the clock lines, with the other bits' pin
    charge at their far end and D3's as the same charge at the tap.
    Returns {"clk": delays, "clkb": delays}, the composition error, and CPU seconds.
    """
    vdd = corner["vdd"]
    ports = subckt_ports(CELLS / "clkbuf.sp", "clkbuf")
    bits = sum(1 for port in ports if re.fullmatch(r"(?:trim|t)\d", port.lower()))
    if measured is None:
        measured = [0] + [1 << bit for bit in range(bits)] + [2 ** bits - 1, check_trim(bits)]
    measured = [trim for trim in measured if trim < 2 ** bits]
    start = 0.1e-9
    hold = periods_a_trim * STROBE_PERIOD
    stop = start + len(measured) * hold + 0.1e-9
    count = int(np.ceil((stop - start) / UI)) + 2
    clock = np.concatenate([np.zeros(int(round(start / UI)), dtype=np.uint8), prbs.clock_bits(count)])
    lines = [
        header(corner),
        "Vdd vdd 0 {vdd}",
        f"Vsp src_p 0 {prbs.pwl_text(prbs.pwl(clock, UI, SOURCE_EDGE, 0, vdd))}",
        f"Vsn src_n 0 {prbs.pwl_text(prbs.pwl(1 - clock, UI, SOURCE_EDGE, 0, vdd))}",
        "Xsp src_p inp vdd 0 bench_buffer second=16",
        "Xsn src_n inn vdd 0 bench_buffer second=16",
    ]

    # Step the trim bits as sources, each change half a UI ahead of the next period's edges
    nets = []
    for port in ports:
        key = port.lower()
        bit = re.fullmatch(r"(?:trim|t)(\d)", key)
        if bit:
            level = [vdd * ((trim >> int(bit[1])) & 1) for trim in measured]
            points = [(0.0, level[0])]
            for index in range(1, len(measured)):
                moment = start + index * hold - 0.5 * UI
                points += [(moment, level[index - 1]), (moment + SOURCE_EDGE, level[index])]
            lines.append(f"Vt{bit[1]} trim{bit[1]} 0 {prbs.pwl_text(points)}")
            nets.append(f"trim{bit[1]}")
        else:
            fixed = {"inp": "inp", "inn": "inn", "clk": "clk", "clkb": "clkb", "vdd": "vdd", "vss": "0"}
            if key not in fixed:
                raise spice.SimulationError(f"no net for clkbuf port {port}")
            nets.append(fixed[key])
    own = {line: value / OTHER_BITS for line, value in cfar.items()}
    lines += [
        f"Xbuf {' '.join(nets)} clkbuf",
        "Xdiv clk clkb vdd c2 c2b c4 c4b c8 vdd 0 clkdiv",
        clock_lines(cfar),
        *[f"Ctap_{net} {net}_d3 0 {own[load]:.5g}" for net, load in
          (("clk", "clk"), ("clkb", "clk"), ("c2", "c2"), ("c2b", "c2"), ("c4", "c4"), ("c4b", "c4"))],
    ]
    probes = {"input": "v(inp)-v(inn)"}
    vectors = ["input", "v(clk)", "v(clkb)"]
    table, cpu = simulate("\n".join(lines), Path(folder) / "trim", "trim", vectors, stop, probes,
                          start_from_rest=False)
    time = table["time"]

    # Take the first edges from the quiet start, then every edge within its own trim
    found = {}
    first_input, first_sense = crossing_pairs(time, table["input"], 0.0, 0.0, 1)
    for name in ("clk", "clkb"):
        ends, senses = measure.crossings(time, table[f"v({name})"], vdd / 2)
        after = ends > first_input[0]
        rising = ends[after & (senses > 0)][0]
        falling = ends[after & (senses < 0)][0]
        # the first rising output follows the first input edge, or the second a UI later
        direction = int(first_sense[0]) if rising < falling else -int(first_sense[0])
        first_delay = rising - first_input[0] - (0 if rising < falling else UI)
        times, delays = unwrapped_delays(time, table["input"], table[f"v({name})"], 0.0, vdd / 2, direction, +1,
                                         first_delay, STROBE_PERIOD)
        per_trim = {}
        for index, trim in enumerate(measured):
            window = (times > start + (index + 1) * hold - STROBE_PERIOD) & (times <= start + (index + 1) * hold)
            if not np.any(window):
                raise spice.SimulationError(f"no {name} edge read at trim {trim}")
            per_trim[trim] = float(np.median(delays[window]))
        found[name] = per_trim

    # Compose every trim from its bits
    composed, error = composed_trims(found, bits, measured[-1])
    return composed, error, cpu


def sampler_window(corner, folder, phases):
    """The clock phases at which a sampler catches a lone 1-UI pulse, from a vernier run.

    Each strobe period, one pulse exactly a UI wide (between its 50 % crossings at the sampler
    input) meets a clock edge at the next of phases, measured from the pulse's start. Returns
    the catching phases' aperture (UI less the caught span) and the sampling instant's lag
    behind the clock crossing, and CPU seconds.
    """
    vdd = corner["vdd"]
    phases = np.asarray(phases, dtype=float)
    start = 0.15e-9
    clock_edges = start + (np.arange(phases.size) + 1) * STROBE_PERIOD
    pulse_starts = clock_edges - phases
    if np.any(np.diff(pulse_starts) < UI + SOURCE_EDGE) or pulse_starts[0] < 0.05e-9:
        raise spice.SimulationError("vernier pulses overlap")
    stop = clock_edges[-1] + STROBE_PERIOD

    def pulses(high, low):
        points = [(0.0, low)]
        for begin in pulse_starts:
            points += [(begin - SOURCE_EDGE / 2, low), (begin + SOURCE_EDGE / 2, high),
                       (begin + UI - SOURCE_EDGE / 2, high), (begin + UI + SOURCE_EDGE / 2, low)]
        return points

    clock = [(0.0, 0.0)]
    for edge in clock_edges:
        clock += [(edge - SOURCE_EDGE / 2, 0.0), (edge + SOURCE_EDGE / 2, vdd),
                  (edge + UI - SOURCE_EDGE / 2, vdd), (edge + UI + SOURCE_EDGE / 2, 0.0)]
    deck = "\n".join([
        header(corner),
        "Vdd vdd 0 {vdd}",
        wave_source("dp", "dp_src", pulses(vdd, 0.0)),
        wave_source("dn", "dn_src", pulses(0.0, vdd)),
        wave_source("clk", "clk_src", clock),
        "Xdp dp_src dp vdd 0 bench_buffer",
        "Xdn dn_src dn vdd 0 bench_buffer",
        "Xclk clk_src clk vdd 0 bench_buffer",
        "Xs dp dn clk q qb vdd 0 sampler",
        "Xq q vdd 0 bench_flop_input",
        "Xqb qb vdd 0 bench_flop_input",
    ])
    probes = {"data": "v(dp)-v(dn)"}
    table, cpu = simulate(deck, Path(folder) / "sampler", "sampler", ["data", "v(clk)", "v(q)", "v(qb)"], stop,
                          probes, start_from_rest=False)
    time = table["time"]

    # Phase of each clock crossing from its pulse's start, both at the sampler's pins
    data, senses = measure.crossings(time, table["data"], 0.0)
    rises = data[senses > 0]
    clocks, clock_senses = measure.crossings(time, table["v(clk)"], vdd / 2)
    clocks = clocks[clock_senses > 0]
    if rises.size != phases.size or clocks.size != phases.size:
        raise spice.SimulationError(f"vernier run gave {rises.size} pulses and {clocks.size} clock edges")
    decided = measure.sample(time, table["v(q)"] - table["v(qb)"], clocks + UI, 0.0)
    aperture, lag = caught_span(clocks - rises, decided)
    return aperture, lag, cpu


def caught_span(phases, decided):
    """Aperture and lag of a sampler from the clock phases (from the pulse's start) and what it decided.

    The caught phases must form one run inside the phases tried, and each end lies half a
    phase step beyond the last phase caught. The aperture is a UI less the caught span, and
    the lag is how far the middle of the span lies before the pulse's middle.
    """
    phases = np.asarray(phases, dtype=float)
    decided = np.asarray(decided)
    order = np.argsort(phases)
    phases, decided = phases[order], decided[order]
    caught = np.flatnonzero(decided == 1)
    if caught.size < 2 or np.any(decided[caught[0]:caught[-1] + 1] != 1):
        raise spice.SimulationError("the sampler did not catch the pulse over one span of phases")
    if caught[0] == 0 or caught[-1] == phases.size - 1:
        raise spice.SimulationError("the vernier phases do not reach both ends of the caught span")
    low = (phases[caught[0] - 1] + phases[caught[0]]) / 2
    high = (phases[caught[-1]] + phases[caught[-1] + 1]) / 2
    return UI - (high - low), -(low + high - UI) / 2


# Figures of a corner

REFERENCE = {"deskew_code": 64, "strobe_code": 32, "trim": TRIM_MIDDLE}
STROBE_BITS_MASK = 63
# The whole strobe path against its delay cell alone, with room to spare, sets the path run's length
PATH_WINDOW = 1.45


def corner_figures(corner, folder, mode):
    """Every block run at the corner, and the model's figures made from them.

    Returns the CornerFigures, the clock-pin loads and a record of each run's figures and CPU
    seconds, for printing.
    """
    from model.figures import TRIM_CODES, CornerFigures, StepResponses

    folder = Path(folder)
    record = {}

    # Read the delay cells' structure first, so a cell that the composition cannot follow fails at once
    structure = deskew_structure(CELLS / "dly.sp")
    switched_segments(CELLS / "sdly.sp", "sdly")

    spice.progress("clock-pin loads")
    cfar, charge, record["cpu_clock_loads"] = clock_loads(corner, folder)
    spice.progress("  " + ", ".join(f"{line} {value * 1e15:.3f} fC" for line, value in charge.items()))

    spice.progress("step responses at the pads")
    responses, gain, record["cpu_steps"] = step_responses(corner, folder, mode)
    spice.progress(f"  own step {responses['own'][-1] * 1e3:.1f} mV, amplifier gain {gain:.2f}")

    other_code = STROBE_BITS_MASK ^ REFERENCE["strobe_code"]
    spice.progress(f"strobe delay cell at code {other_code}")
    other, cell_total, record["cpu_strobe_delay"] = strobe_segments(corner, folder, other_code)
    spice.progress(f"  {cell_total[1] * 1e12:.1f} ps rising, {cell_total[-1] * 1e12:.1f} ps falling")

    spice.progress("clock buffer trims")
    buffer, trim_error, record["cpu_trim"] = trim_delays(corner, folder, cfar)
    spice.progress(f"  {buffer['clk'].size} trims, clk {buffer['clk'].min() * 1e12:.1f} to "
                   f"{buffer['clk'].max() * 1e12:.1f} ps, clkb {buffer['clkb'].min() * 1e12:.1f} to "
                   f"{buffer['clkb'].max() * 1e12:.1f} ps, composition error {trim_error * 1e12:.2f} ps")

    spice.progress("deskew cell: decoder and fine section")
    selects, coarse_bits, record["cpu_decoder"] = decoder_selects(corner, folder, structure)
    fine, fine_bits, record["cpu_fine"] = fine_delays(corner, folder, structure)
    positions, record["cpu_select"] = select_positions(corner, folder, structure)
    spice.progress(f"  {len(selects)} coarse codes on bits {coarse_bits}, fine section "
                   f"{fine[1][0] * 1e12:.1f} to {fine[1][-1] * 1e12:.1f} ps on bits {fine_bits}")

    spice.progress("sampler aperture")
    aperture, lag, record["cpu_sampler"] = sampler_window(corner, folder, VERNIER)
    spice.progress(f"  aperture {aperture * 1e12:.2f} ps, sampling instant {lag * 1e12:.2f} ps after the clock")

    spice.progress("path delays through the channel")
    window = (PATH_WINDOW * max(cell_total.values())
              + (LANDMARK_WIDTH + SETTLING_EDGES + 2 * STEADY_EDGES - 1.5) * UI)
    path, record["cpu_path"] = path_delays(corner, folder, mode, cfar, charge, REFERENCE["deskew_code"],
                                           REFERENCE["strobe_code"], REFERENCE["trim"], window, structure)
    spice.progress(f"  data {path['data'] * 1e12:.1f} ps, strobe rise {path['strobe_rise'] * 1e12:.1f} ps, "
                   f"fall {path['strobe_fall'] * 1e12:.1f} ps")
    if path["strobe_codes"] != STROBE_BITS_MASK + 1 or path["trims"] != buffer["clk"].size:
        raise spice.SimulationError("the strobe slice's code and trim ports do not match sdly and clkbuf")

    # Compose the tables around the path run's codes
    segments = switched_segments(CELLS / "sdly.sp", "sdly")
    moved = compose_cell(segments, path["strobe_segments"], REFERENCE["strobe_code"], other, other_code,
                         int(np.log2(STROBE_BITS_MASK + 1)))
    reference_trim = REFERENCE["trim"] % buffer["clk"].size
    rise = (path["strobe_rise"] + moved[path["delay_direction"]][:, None]
            + (buffer["clk"] - buffer["clk"][reference_trim])[None, :])
    fall = (path["strobe_fall"] + moved[-path["delay_direction"]][:, None]
            + (buffer["clkb"] - buffer["clkb"][reference_trim])[None, :])
    data = path["data"] + compose_deskew(structure, path["deskew_parts"], selects, coarse_bits, fine, fine_bits,
                                         positions, REFERENCE["deskew_code"])
    if rise.shape[1] == 1:
        spice.progress("  clkbuf has no trim, so every trim of the tables holds the same delay")
        rise, fall = np.repeat(rise, TRIM_CODES, axis=1), np.repeat(fall, TRIM_CODES, axis=1)

    figures = CornerFigures(
        corner=corner["name"], responses=StepResponses(**responses), data_delay=data, strobe_rise=rise,
        strobe_fall=fall, amplifier_gain=gain, data_pwd=path["data_rise"] - path["data_fall"],
        strobe_dce=path["strobe_fall"] - path["strobe_rise"], aperture=max(aperture, 0.0), sampler_lag=lag)
    record.update({"gain": gain, "aperture_ps": aperture * 1e12, "sampler_lag_ps": lag * 1e12,
                   "trim_composition_error_ps": trim_error * 1e12,
                   "path": path, "trims": buffer["clk"].size})
    return figures, cfar, record


# The model at a corner, for the model and lane benches

def model_tables(figures, folder, generator, mismatch=True):
    """The model's sampler windows and its tables, written into folder/tables under a comment naming generator.

    With mismatch False the offset, pulse-width distortion and duty-cycle error are left at what
    the figures measured, for a transistor lane that has no mismatch.
    """
    from dataclasses import replace

    from model import tables, timing

    if not mismatch:
        figures = replace(figures, offset=0.0, pwd_limit=0.0, dce_limit=0.0)
    found = timing.sampler_timing(figures, REFERENCE["strobe_code"])
    written = tables.from_model(figures, found)
    tables.write(Path(folder) / "tables", written, f"Generated by {generator} at corner {figures.corner}")
    return found, written


def model_pad_eye(figures, bits, stop, skip=12):
    """The model's eye at D3's pads for a lane run of bits up to stop, with the lane's aggressors on D2 and the strobe."""
    from model.eye import pad_eye

    return pad_eye(figures, bits, stop, {"bench_aggressor": aggressor_patterns(len(bits))["d2"],
                                         "strobe_neighbour": prbs.clock_bits(len(bits))}, skip=skip)


# Deskew cell: fine loads ahead of a tapped chain, two tap multiplexers and a join

def two_port_models(subckts):
    """Inverter-like models: two signal ports named in and out, or a and y."""
    found = {}
    for model, (ports, _) in subckts.items():
        signals = [port for port in ports if port not in ("vdd", "vss")]
        if signals in (["in", "out"], ["a", "y"]):
            found[model] = signals
    return found


def deskew_structure(path, cell="dly"):
    """The parts of the deskew cell that its delays are composed from.

    Returns a dict: fine (code bit -> loaded nodes), walks (the chain nodes from inp and from
    inn), fine_out (the node one stage after the last loaded node of each walk, so that the
    slower edge of a loaded node is counted in the stage that it drives), muxes ({output net:
    [(input position, tap net, select net)]}), mux_model, joins ({output net: [input nets]})
    and decoder (instance, model, nets).
    """
    subckts = read_subckts(path)
    if cell not in subckts:
        raise spice.SimulationError(f"{path} holds no .subckt {cell}")
    ports, body = subckts[cell]
    codes = {port: int(port[1:]) for port in ports if re.fullmatch(r"c\d", port)}
    two_ports = two_port_models(subckts)

    # Fine loads hang on a chain node and take a code bit as their enable
    fine = {}
    for _, nets, model in body:
        model_ports = subckts.get(model, ([], []))[0]
        if {"node", "en"} <= set(model_ports) and nets[model_ports.index("en")] in codes:
            fine.setdefault(codes[nets[model_ports.index("en")]], []).append(nets[model_ports.index("node")])

    # Walk the chain of two-port stages from each input
    forward = {}
    for _, nets, model in body:
        if model in two_ports:
            model_ports = subckts[model][0]
            start, end = (nets[model_ports.index(port)] for port in two_ports[model])
            forward.setdefault(start, end)
    walks, fine_out = {}, {}
    loaded = {node for nodes in fine.values() for node in nodes}
    for side, start in (("p", "inp"), ("n", "inn")):
        walk = [start]
        while walk[-1] in forward and forward[walk[-1]] not in walk:
            walk.append(forward[walk[-1]])
        walks[side] = walk
        inside = [index for index, node in enumerate(walk) if node in loaded]
        if not inside or inside[-1] + 1 >= len(walk):
            raise spice.SimulationError(f"{cell}: no fine load ahead of a stage on the chain from {start}")
        fine_out[side] = walk[inside[-1] + 1]

    # Multiplexers pair tap inputs with selects; joins take two multiplexer outputs
    muxes, joins, decoder, mux_model = {}, {}, None, None
    for name, nets, model in body:
        model_ports = subckts.get(model, ([], []))[0]
        pins = dict(zip(model_ports, nets))
        taps = sorted(port for port in model_ports if re.fullmatch(r"t\d+", port))
        if taps and all(f"e{port[1:]}" in pins for port in taps):
            outputs = [port for port in model_ports if port not in ("vdd", "vss") and not re.fullmatch(r"[te]\d+", port)]
            if len(outputs) != 1:
                raise spice.SimulationError(f"{cell}: {name} has no single output")
            muxes[pins[outputs[0]]] = [(int(tap[1:]), pins[tap], pins[f"e{tap[1:]}"]) for tap in taps
                                       if pins[tap] not in ("vss", "vdd")]
            mux_model = model
        elif any(net in codes for net in nets) and not {"node", "en"} <= set(model_ports):
            decoder = (name, model, nets)
    join_model = None
    for name, nets, model in body:
        model_ports = subckts.get(model, ([], []))[0]
        inputs = [net for net in nets if net in muxes]
        if len(inputs) == 2:
            joins[nets[model_ports.index("out")]] = inputs
            join_model = model
    if not muxes or set(joins) != {"outp", "outn"} or decoder is None:
        raise spice.SimulationError(f"{cell}: no tap multiplexers, joins to outp and outn, and decoder found")
    return {"fine": fine, "walks": walks, "fine_out": fine_out, "muxes": muxes, "joins": joins,
            "decoder": decoder, "codes": codes, "mux_model": mux_model, "join_model": join_model}


def decoder_selects(corner, folder, structure):
    """The select nets that each coarse code raises, from a slow run of the deskew cell's decoder alone.

    Each code is held long enough for the decoder's slowed selects to settle. Returns {coarse
    code: set of select nets high}, with the coarse code counted over the code bits that the
    decoder takes, those bits, and CPU seconds.
    """
    vdd = corner["vdd"]
    name, model, nets = structure["decoder"]
    bits = sorted(structure["codes"][net] for net in nets if net in structure["codes"])
    selects = [net for net in nets if net not in structure["codes"] and net not in ("vdd", "vss")]
    hold = 0.6e-9
    count = 2 ** len(bits)
    lines = [header(corner), "Vdd vdd 0 {vdd}"]
    for position, bit in enumerate(bits):
        points = [(0.0, 0.0)]
        for value in range(1, count):
            old, new = vdd * ((value - 1) >> position & 1), vdd * (value >> position & 1)
            points += [(value * hold, old), (value * hold + SOURCE_EDGE, new)]
        # Keep PWL sources here: at a 20 ps step limit and without breakpoints, the decoder's
        # input inverter stalled the time step at ff_cold.
        lines.append(f"Vc{bit} c{bit} 0 {prbs.pwl_text(points)}")
    lines.append(f"{name} {' '.join('0' if net == 'vss' else net for net in nets)} {model}")
    deck, vectors = "\n".join(lines), [f"v({net})" for net in selects]
    started = cpu_seconds()
    try:
        table, _ = simulate(deck, Path(folder) / "decoder", "decoder", vectors, count * hold,
                            start_from_rest=False, longest_step=20e-12, source_stepping=True)
    except spice.SimulationError as error:
        # Repeat at a 2 ps limit when the step collapses: at ff_cold with the first estimate of the
        # wire loads the 20 ps limit stalled at an inverter output of the decoder.
        if "timestep too small" not in str(error).lower():
            raise
        spice.progress("  the decoder run's time step collapsed, so it runs again with a 2 ps step limit")
        table, _ = simulate(deck, Path(folder) / "decoder", "decoder", vectors, count * hold,
                            start_from_rest=False, longest_step=2e-12, source_stepping=True)
    cpu = cpu_seconds() - started
    found = {}
    for value in range(count):
        moment = (value + 1) * hold - 10e-12
        levels = {net: np.interp(moment, table["time"], table[f"v({net})"]) for net in selects}
        if any(0.2 * vdd < level < 0.8 * vdd for level in levels.values()):
            raise spice.SimulationError(f"a decoder select had not settled at coarse code {value}")
        found[value] = {net for net, level in levels.items() if level > vdd / 2}
    return found, bits, cpu


def fine_delays(corner, folder, structure, cell="dly"):
    """Delay from the deskew cell's input to the end of its fine section at every fine code, by input sense.

    Only the devices on the nodes up to the end of the fine section are simulated, driven by a
    converter as in the slice; a tap multiplexer's input on one of those nodes is left out.
    Each fine code takes a rising and a falling edge, then changes while the section is empty.
    Returns {input sense: array over fine codes} and CPU seconds.
    """
    vdd = corner["vdd"]
    fine_bits = sorted(structure["fine"])
    section = set()
    for side in ("p", "n"):
        walk = structure["walks"][side]
        section |= set(walk[:walk.index(structure["fine_out"][side]) + 1])
    kept = [line for line, nodes in body_lines(CELLS / f"{cell}.sp", cell)
            if any(node in section for node in nodes) and not any(node in structure["muxes"] for node in nodes)]

    slot = 3 * UI
    count = 2 ** len(fine_bits)
    start = 0.1e-9
    stop = start + count * slot
    points = [(0.0, 0.0)]
    for index in range(count):
        edge = start + index * slot
        points += [(edge, 0.0), (edge + SOURCE_EDGE, vdd), (edge + UI, vdd), (edge + UI + SOURCE_EDGE, 0.0)]
    lines = [header(corner), "Vdd vdd 0 {vdd}", "Vvss vss 0 0",
             wave_source("sp", "src_p", points),
             wave_source("sn", "src_n", [(t, vdd - v) for t, v in points]),
             "Xsp src_p drive_p vdd 0 bench_buffer",
             "Xsn src_n drive_n vdd 0 bench_buffer",
             "Xdrive drive_p drive_n inp inn vdd 0 c2c"]
    for position, bit in enumerate(fine_bits):
        level = [vdd * (index >> position & 1) for index in range(count)]
        code_points = [(0.0, level[0])]
        for index in range(1, count):
            moment = start + index * slot - 0.6 * UI
            code_points += [(moment, level[index - 1]), (moment + 5e-12, level[index])]
        lines.append(wave_source(f"c{bit}", f"c{bit}", code_points))
    lines += kept
    ends = structure["fine_out"]
    probes = {"cell_in": "v(inp)-v(inn)", "fine_out": f"v({ends['p']})-v({ends['n']})"}
    table, cpu = simulate("\n".join(lines), Path(folder) / "fine", "fine", list(probes), stop, probes,
                          start_from_rest=False)
    time = table["time"]
    into, senses = crossing_pairs(time, table["cell_in"], 0.0, start, 2 * count)
    out, _ = crossing_pairs(time, table["fine_out"], 0.0, start, 2 * count)
    if np.any(out - into <= 0) or np.any(out - into > slot - UI):
        raise spice.SimulationError("the fine section's edges did not pair with the input's")
    delays = {}
    for sense in (+1, -1):
        delays[sense] = (out - into)[senses == sense]
    return delays, fine_bits, cpu
