"""Receiver front-end offset bench"""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ranzel import measure, mismatch, spice  # noqa: E402

SEEDS = range(1, 11)
SPAN = 0.04
RAMP = 2e-9


def build_deck(corner, cells, seed):
    deck = [f"* Receiver front-end offset at {corner['name']}, seed {seed}",

            # ngspice keeps the first seed option of a deck, and the corner header sets its own.
            mismatch.seed_option(seed),
            f".include {corner['header']}",
            f".include {cells}"]

    # input and one receiver
    deck += [
        "Vsupply vdd 0 {vdd}",
        "Vcm cm 0 {vdd/2}",
        f"Vdiff diff 0 pwl(0 {-SPAN} {RAMP} {SPAN} {2 * RAMP} {-SPAN})",
        "Epos inp cm diff 0 0.5",
        "Eneg inn cm diff 0 -0.5",
        "Xamp inp inn ampp ampn vdd 0 rxamp",
        "Xc2c ampp ampn outp outn vdd 0 c2c",
    ]

    # Ramp the input up and down in a transient, because a DC sweep stalls where the cross-coupled
    # converter flips. The converter lags the ramp near its threshold, which adds to the measured
    # hysteresis and cancels in the offset.
    deck += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {2 * RAMP}",
        "let out = v(outp) - v(outn)",
        "wrdata ramp.txt v(diff) out",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def thresholds(table, seed):
    """The inputs at which the converter's outputs cross on the rising and the falling ramp."""
    times, directions = measure.crossings(table["time"], table["out"], 0.0)
    if times.size != 2 or directions[0] < 0 or directions[1] > 0:
        raise spice.SimulationError(f"seed {seed}: {times.size} output crossings on the ramp, expected 2")
    rising, falling = np.interp(times, table["time"], table["diff"])
    return float(rising), float(falling)


def main():
    corner = spice.corner()
    try:
        cells, count = mismatch.with_mismatch(corner["netlist"].read_text())
        corner["folder"].mkdir(parents=True, exist_ok=True)
        path = corner["folder"] / "cells_mismatch.spice"
        path.write_text(cells)
        spice.progress(f"rxfe_offset: threshold shifts on {count} transistors, input ramps at {corner['name']}")

        offsets, widths = [], []
        for seed in SEEDS:
            folder = corner["folder"] / f"seed{seed}"
            spice.run(build_deck(corner, path, seed), folder, "offset", outputs=["ramp.txt"])
            table = spice.load_wrdata(folder / "ramp.txt", ["diff", "out"], tstop=2 * RAMP)
            rising, falling = thresholds(table, seed)
            offsets.append((rising + falling) / 2)
            widths.append(abs(rising - falling))
            spice.progress(f"rxfe_offset: seed {seed} offset {offsets[-1] * 1e3:+.2f} mV, "
                           f"hysteresis {widths[-1] * 1e3:.2f} mV")
        if len(set(offsets)) != len(offsets):
            raise spice.SimulationError("two seeds gave the same offset, so their draws are the same")
    except (spice.SimulationError, ValueError) as error:
        print(f"rxfe_offset bench failed: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"offset_mv = {max(abs(value) for value in offsets) * 1e3:.3f}")
    print(f"offset_sigma_mv = {np.std(offsets, ddof=1) * 1e3:.3f}")
    print(f"hysteresis_mv = {max(widths) * 1e3:.3f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
