"""Driver common-mode loop bench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from driver import cpu_seconds  # noqa: E402
from ranzel import spice  # noqa: E402

STEP_AT = 1e-9
STOP = 30e-9
STEP = 10e-12
SETTLE_BAND = 0.05

# Keep every step of a channel run below the ladder's shortest line delay. When a step
# outruns a lossless line's delay, ngspice extrapolates the line's delayed wave from its
# last points, and on the short ladder that left a millivolt of noise in the common mode.
LINE_DELAY_SHARE = 0.85

# Push a small equal current into both pads, so the loop answers in its linear range.
PUSH = 100e-6

# bench load as in the driver bench, then both channels with the receiver termination, and the
# reduced mode into the termination-off load: the bench's, and the short channel's far end
LOADS = {
    "bench": (None, False),
    "long": ("long", False),
    "short": ("short", False),
    "bench_reduced": (None, True),
    "short_reduced": ("short", True),
}

# two 100 ohm legs to a centre tap that carries no DC
OFF_LEGS = ["Rlegp {p} {ct} 100", "Rlegn {n} {ct} 100", "Cleg {ct} 0 1p"]

BENCH_CELLS = ROOT / "benches" / "bench_cells.sp"
LADDERS = ROOT / "build" / "channel"

# D3 carries the driver; every other pad of the channel sees 50 ohm to mid-supply
CHANNEL_PORTS = ["t_d2p", "t_d2n", "t_d3p", "t_d3n", "t_sp", "t_sn", "t_d4p", "t_d4n",
                 "r_d2p", "r_d2n", "r_d3p", "r_d3n", "r_sp", "r_sn", "r_d4p", "r_d4n"]
DRIVEN = {"t_d3p": "padp", "t_d3n": "padn", "r_d3p": "farp", "r_d3n": "farn"}


def ladder_path(channel):
    path = LADDERS / f"{channel}.sp"
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing; run python3 -m channel.build")
    return path


def longest_step(ladder):
    """Largest time step through a ladder's text: STEP, or a share of its shortest line delay."""
    delays = []
    for line in ladder.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Tt":
            continue
        found = [word[3:] for word in words if word.lower().startswith("td=")]
        try:
            delay = float(found[0]) if len(found) == 1 else None
        except ValueError:
            delay = None
        if delay is None or not np.isfinite(delay) or delay <= 0:
            raise spice.SimulationError(f"line {words[0]} of the ladder has no single positive td")
        delays.append(delay)
    if not delays:
        return STEP
    return min(STEP, LINE_DELAY_SHARE * min(delays))


def run_step(channel):
    return STEP if channel is None else longest_step(ladder_path(channel).read_text())


def load_lines(channel, reduced=False):
    pads = ["Cpadp padp 0 150f", "Cpadn padn 0 150f"]
    if channel is None and reduced:
        return [line.format(p="padp", n="padn", ct="ct") for line in OFF_LEGS] + pads
    if channel is None:
        return ["Rload padp padn 100"] + pads
    path = ladder_path(channel)
    nodes = [DRIVEN.get(port, port) for port in CHANNEL_PORTS]
    lines = [f".include {path}", f"Xchannel {' '.join(nodes)} chan_{channel}",
             "Xterm farp farn ct vdd 0 vdd 0 rxterm"]
    if reduced:
        lines = lines[:2] + [line.format(p="farp", n="farn", ct="ct") for line in OFF_LEGS]
    lines += [f"Rquiet{port} {port} mid 50" for port in CHANNEL_PORTS if port not in DRIVEN]
    return lines


def deck(corner, name, channel, reduced=False):
    step = run_step(channel)
    lines = [
        f"* Driver common mode, {name} load, at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {BENCH_CELLS}",
        "Vsupply vdd 0 {vdd}",
        "Vmid mid 0 {vdd/2}",
        "Iref iref 0 100u",
        "Xbias iref vbp vbn vdd 0 bias",
        "Xenable vdd en vdd 0 bench_buffer",
        "Vdata dataraw 0 {vdd}",
        "Xdata dataraw d vdd 0 bench_buffer",
        "Vcode code 0 0",
        "Xpredrv d en code code code gp gn vdd 0 predrv",
        f"Xdrv gp gn vbp en {'en' if reduced else '0'} padp padn vdd 0 drv",
        *load_lines(channel, reduced),
        *[f"Ipush{pad} 0 {pad} pwl(0 0 {STEP_AT * 1e12:.0f}p 0 {STEP_AT * 1e12 + 100:.0f}p {PUSH:g})" for pad in ("padp", "padn")],

        # Skip the plain Newton start, which went to NaN at some corners, and use
        # gear, because trapezoidal steps stalled at the enable edge of an earlier deck.
        ".options rshunt=1e9 noopiter method=gear",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(padp) v(padn)",
        f"tran {step * 1e12:.4g}p {STOP * 1e9:.1f}n 0 {step * 1e12:.4g}p",
        f"wrdata {name}.txt v(padp) v(padn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_response(time, common):
    """Recovery of the common mode from the current step.

    The overshoot is the swing past the final value, in % of the first excursion,
    and the settling time runs from the step to the last point outside 5 % of it.
    """
    if not np.all(np.isfinite(common)):
        raise spice.SimulationError("the common mode holds NaN or infinity")
    after = time >= STEP_AT
    start = np.interp(STEP_AT, time, common)
    tail = time >= STOP - 0.1 * (STOP - STEP_AT)
    final = float(np.mean(common[tail]))
    excursion = common[after] - final
    peak = excursion[np.argmax(np.abs(excursion))]
    if abs(peak) < 1e-3:
        raise spice.SimulationError(f"the common mode moved only {peak * 1e3:.2f} mV after the step")

    # Fail a tail that still drifts by a fifth of the band, because its mean hides the drift from the band test.
    if np.ptp(common[tail]) > SETTLE_BAND / 5 * abs(peak):
        raise spice.SimulationError("the common mode still drifts at the end of the run")
    overshoot = max(0.0, float(-(excursion / peak).min())) * 100
    outside = np.flatnonzero(np.abs(excursion) > SETTLE_BAND * abs(peak))
    settled = time[after][outside[-1]]
    if settled >= time[tail][0]:
        raise spice.SimulationError("the common mode had not settled by the end of the run")
    return overshoot, settled - STEP_AT, final - start


def open_loop_cells(netlist):
    """The driver with its common-mode loop broken at the sink gates, as drv_open."""
    text = Path(netlist).read_text()
    start = text.find(".subckt drv ")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise spice.SimulationError("no drv subcircuit in the netlist")
    body = text[start:end].split("\n")
    body[0] = body[0].replace(".subckt drv ", ".subckt drv_open ") + " inject"
    broken = set()
    for index, line in enumerate(body):
        words = line.split()
        if not words or not words[0].lower().startswith("nsink") or words[0].lower() == "nsinkoff":
            continue
        terminals = ["sgbreak" if word == "sg" else word for word in words[1:5]]
        if terminals != words[1:5]:
            body[index] = " ".join(words[:1] + terminals + words[5:])
            broken.add(words[1] if words[2] == "sg" else "segment")
    if not {"padp", "padn"} <= broken:
        raise spice.SimulationError("the driver's sink devices on sg were not found on both pads")

    # close the loop at DC only
    body += ["Lbreak sg sgbreak 10", "Cbreak sgbreak inject 10u", ".ends drv_open"]
    return "\n".join(body) + "\n"


def ac_deck(corner, name, channel, reduced=False):
    lines = deck(corner, name, channel, reduced).split("\n")
    lines = [line for line in lines if not line.startswith(("Xdrv ", "Vsupply "))]
    control = lines.index(".control")
    lines[control:] = [
        "Vsupply vdd 0 {vdd}",
        "Vinject inject 0 dc 0 ac 1",
        f"Xdrv gp gn vbp en {'en' if reduced else '0'} padp padn vdd 0 inject drv_open",
        open_loop_cells(corner["netlist"]),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 40 100k 20g",
        "let loop = -v(xdrv.sg)/v(xdrv.sgbreak)",
        "let magnitude = mag(loop)",
        "let phase = cph(loop)",
        f"wrdata {name}_ac.txt magnitude phase",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def phase_margin(table):
    """Phase margin (degrees) at the first unity crossing of the loop gain."""
    magnitude, phase = table["magnitude"], np.degrees(table["phase"])
    if not (np.all(np.isfinite(magnitude)) and np.all(np.isfinite(phase))):
        raise spice.SimulationError("the loop gain holds NaN or infinity")
    if magnitude[0] <= 1:
        raise spice.SimulationError(f"the loop gain at {table['time'][0]:.3g} Hz is only {magnitude[0]:.3g}")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise spice.SimulationError("the loop gain never falls below one")
    k = below[0]
    fraction = (np.log(magnitude[k - 1])) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    frequency = table["time"][k - 1] * (table["time"][k] / table["time"][k - 1]) ** fraction

    # refer the phase to its low-frequency value, which cph may start at a multiple of 360
    return 180 + crossing - 360 * round(phase[0] / 360), frequency, magnitude[0]


def main():
    corner = spice.corner()
    try:
        for name, (channel, reduced) in LOADS.items():
            figure = "cm_reduced" if reduced else "cm"
            spice.progress(f"driver_cm: {name} load at {corner['name']}, "
                           f"longest step {run_step(channel) * 1e12:.4g} ps")

            # step the pad current
            spice.run(deck(corner, name, channel, reduced), corner["folder"], f"cm_{name}", outputs=[f"{name}.txt"])
            table = spice.load_wrdata(corner["folder"] / f"{name}.txt", ["p", "n"], tstop=STOP)
            common = (table["p"] + table["n"]) / 2
            overshoot, settle, offset = step_response(table["time"], common)
            spice.progress(f"driver_cm: {name} load settles {offset * 1e3:.2f} mV from where it started")
            print(f"{figure}_overshoot_pct = {overshoot:.2f}")
            print(f"{figure}_settle_ns = {settle * 1e9:.3f}")

            # break the loop for its phase margin
            spice.run(ac_deck(corner, name, channel, reduced), corner["folder"], f"ac_{name}",
                      outputs=[f"{name}_ac.txt"])
            table = spice.load_wrdata(corner["folder"] / f"{name}_ac.txt", ["magnitude", "phase"])
            margin, crossing, gain = phase_margin(table)
            spice.progress(f"driver_cm: {name} load, loop gain {gain:.1f} at 100 kHz, unity at {crossing / 1e6:.0f} MHz")
            print(f"{figure}_phase_margin_deg = {margin:.1f}")
    except (spice.SimulationError, ValueError) as error:
        print(f"driver_cm bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
