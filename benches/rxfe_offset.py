"""Receiver front-end offset bench"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ranzel import measure, spice  # noqa: E402

SEEDS = range(1, 11)
SIGMA = 0.015
CELLS = ("rxamp", "c2c")
SPAN = 0.04
RAMP = 2e-9


def subcircuit(netlist, name):
    """Lines of one subcircuit, from .subckt to .ends."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", netlist)
    if not match:
        raise spice.SimulationError(f"the netlist holds no subcircuit {name}")
    return match[0].split("\n")


def with_mismatch(lines, name, label, generator):
    """A copy of a subcircuit named NAME_LABEL with a threshold shift on every transistor."""
    copy = []
    count = 0
    for line in lines:
        if re.match(rf"(?i)^\.subckt\s+{name}\s", line):
            line = re.sub(rf"(?i)^\.subckt\s+{name}\s", f".subckt {name}_{label} ", line)
        elif re.match(r"(?i)^\.ends", line):
            line = ".ends"
        elif line[:1] in ("N", "n"):
            # Put the shift ahead of any trailing comment, which would swallow it.
            device, _, comment = line.partition(";")
            line = f"{device.rstrip()} delvtrand={generator.normal(0.0, SIGMA):.6f}"
            if comment:
                line += f" ;{comment}"
            count += 1
        copy.append(line)
    if count == 0:
        raise spice.SimulationError(f"{name} has no transistor to shift")
    return copy


def build_deck(corner):
    netlist = corner["netlist"].read_text()
    deck = [f"* Receiver front-end offset at {corner['name']}",
            f".include {corner['header']}",
            f".include {corner['netlist']}"]

    # one mismatched copy of each cell for every seed
    for seed in SEEDS:
        generator = np.random.default_rng(seed)
        for name in CELLS:
            deck += with_mismatch(subcircuit(netlist, name), name, f"seed{seed}", generator)
        spice.progress(f"rxfe_offset: seed {seed} drawn")

    # bias, input and one receiver for every seed
    deck += [
        "Vsupply vdd 0 {vdd}",
        "Iref vdd vbn 100u",
        "Nref vbn vbn 0 0 nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}",
        ".nodeset v(vbn)=0.3",
        "Vcm cm 0 {vdd/2}",
        f"Vdiff diff 0 pwl(0 {-SPAN} {RAMP} {SPAN} {2 * RAMP} {-SPAN})",
        "Epos inp cm diff 0 0.5",
        "Eneg inn cm diff 0 -0.5",
    ]
    for seed in SEEDS:
        deck += [
            f"Xamp{seed} inp inn ampp{seed} ampn{seed} vbn vdd 0 rxamp_seed{seed}",
            f"Xc2c{seed} ampp{seed} ampn{seed} outp{seed} outn{seed} vdd 0 c2c_seed{seed}",
        ]

    # Ramp the input up and down in a transient, because a DC sweep stalls where the cross-coupled
    # converter flips. At 40 mV/ns the 20 ps delay of the chain adds about 1 mV to the measured
    # hysteresis and cancels in the offset.
    saved = " ".join(["v(diff)"] + [f"v(outp{seed},outn{seed})" for seed in SEEDS])
    deck += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {2 * RAMP}",
        f"wrdata ramp.txt {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def thresholds(table, seed):
    """The inputs at which the converter's outputs cross on the rising and the falling ramp."""
    times, directions = measure.crossings(table["time"], table[f"out{seed}"], 0.0)
    if times.size != 2 or directions[0] < 0 or directions[1] > 0:
        raise spice.SimulationError(f"seed {seed}: {times.size} output crossings on the ramp, expected 2")
    rising, falling = np.interp(times, table["time"], table["diff"])
    return float(rising), float(falling)


def main():
    corner = spice.corner()
    try:
        deck = build_deck(corner)
        spice.progress(f"rxfe_offset: input ramps at {corner['name']}")
        spice.run(deck, corner["folder"], "offset", outputs=["ramp.txt"])
        names = ["diff"] + [f"out{seed}" for seed in SEEDS]
        table = spice.load_wrdata(corner["folder"] / "ramp.txt", names, tstop=2 * RAMP)

        offsets, widths = [], []
        for seed in SEEDS:
            rising, falling = thresholds(table, seed)
            offsets.append((rising + falling) / 2)
            widths.append(abs(rising - falling))
            spice.progress(f"rxfe_offset: seed {seed} offset {offsets[-1] * 1e3:+.2f} mV, "
                           f"hysteresis {widths[-1] * 1e3:.2f} mV")
    except (spice.SimulationError, ValueError) as error:
        print(f"rxfe_offset bench failed: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {max(abs(value) for value in offsets) * 1e3:.3f}")
    print(f"offset_sigma_mv = {np.std(offsets) * 1e3:.3f}")
    print(f"hysteresis_mv = {max(widths) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
