"""Mismatch bench of the data and strobe delays"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ranzel import measure, mismatch, prbs, spice  # noqa: E402
import deskew  # noqa: E402

SEEDS = range(1, 11)
CODE = deskew.CODES - 1
UI = deskew.UI
# Ten bits of PRBS7: a single high bit after a low run, a single low bit between high runs
PATTERN_OFFSET = 67
PATTERN_BITS = 10

# The chain starts at its settled levels and the outputs settle within 50 ps, so the first edge
# is launched at FIRST_EDGE. The clean run stops TAIL after the pattern, and a seed once the
# clean run's last output edge is SEED_MARGIN behind it; mismatch moves the delay by a few ps.
FIRST_EDGE = 100e-12
TAIL = 0.6e-9
SEED_MARGIN = 30e-12

# Against a 1 ps limit, a 3 ps limit reads every pulse width within 0.03 ps at tt, with and
# without mismatch, and a 4 ps limit 0.8 ps off.
MAX_STEP = 3e-12

# Two seeds whose edges land within this of each other did not change the draw.
SAME_DRAW = 0.01e-12


def cell_subckts(text, top="dly"):
    """Names of the subcircuits that a cell instantiates, itself included."""
    found, pending = set(), [top]
    blocks = subckt_blocks(text)
    while pending:
        name = pending.pop()
        if name in found:
            continue
        if name not in blocks:
            raise spice.SimulationError(f"the netlist holds no subcircuit {name}")
        found.add(name)
        for line in blocks[name].splitlines()[1:]:
            words = line.split(";")[0].split()
            if words and words[0][0] in "xX":
                pending.append([word for word in words[1:] if "=" not in word][-1].lower())
    return found


def subckt_blocks(text):
    """Every subcircuit's text from .subckt to .ends, by lower-case name."""
    return {match[1].lower(): match[0] for match in
            re.finditer(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*", text)}


def with_cell_mismatch(text, top="dly"):
    """The netlist with a threshold shift on every transistor of one cell and of nothing else."""
    blocks = subckt_blocks(text)
    count = 0
    for name in cell_subckts(text, top):
        shifted, found = mismatch.with_mismatch(blocks[name]) if "nfin=" in blocks[name] else (blocks[name], 0)
        text = text.replace(blocks[name], shifted.rstrip("\n"))
        count += found
    return text, count


def pattern_points(vdd):
    """The pattern's source corners, with its first edge at FIRST_EDGE, and the time of its end."""
    bits = prbs.prbs7(PATTERN_OFFSET + PATTERN_BITS)[PATTERN_OFFSET:]
    if bits[0]:
        raise ValueError("the pattern must start low")
    start = FIRST_EDGE - int(np.argmax(bits)) * UI
    points = prbs.pwl(bits, UI, deskew.SOURCE_EDGE, 0.0, vdd, start=start)
    return [(0.0, 0.0)] + [(time, level) for time, level in points if time > 0], start + PATTERN_BITS * UI


def deck(corner, netlist, seed, stop, levels):
    vdd = corner["vdd"]
    points, _ = pattern_points(vdd)
    complement = [(time, vdd - level) for time, level in points]
    start = " ".join(f"v(xdut.{net})={level:.4g}" for net, level in sorted(levels.items()))
    lines = [f"* Data path mismatch at {corner['name']}, " + (f"seed {seed}" if seed else "no mismatch")]

    # ngspice keeps the first seed option of a deck, and the corner header holds one already.
    if seed:
        lines.append(mismatch.seed_option(seed))
    return "\n".join(lines + [
        f".include {corner['header']}",
        f".include {netlist}",
        f".include {deskew.BENCH_CELLS}",
        f"Vsupply vdd 0 {vdd}",
        f"Bsrcp srcp 0 v = {deskew.breakless(points)}",
        f"Bsrcn srcn 0 v = {deskew.breakless(complement)}",
        deskew.code_sources([(0.0, CODE)], vdd),
        deskew.BENCH,
        f".ic v(ap)=0 v(an)={vdd:g} v(dinp)=0 v(dinn)={vdd:g} {start}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "option klu",
        "set filetype=binary",
        f"tran {deskew.STEP:g} {stop:.6e} 0 {MAX_STEP:g} uic",
        "write wave.raw v(dinp) v(dinn) v(doutp) v(doutn)",
        "rusage time",
        ".endc",
        ".end",
    ]) + "\n"


def width_errors(time, table, after):
    """Each data pulse's width at the cell's output less its width at the input, differentially."""
    inputs, in_senses = deskew.differential_crossings(time, table["v(dinp)"], table["v(dinn)"], after)
    outputs, out_senses = deskew.differential_crossings(time, table["v(doutp)"], table["v(doutn)"], after)
    if inputs.size < 2 or outputs.size != inputs.size or np.any(out_senses != in_senses):
        raise spice.SimulationError(f"{inputs.size} edges went in and {outputs.size} came out")
    delays = outputs - inputs
    if np.any(delays <= 0):
        raise spice.SimulationError("an edge left the cell before it entered")
    return np.diff(delays), delays, in_senses


def widest(errors):
    """The largest width error in magnitude over pulses or seeds."""
    errors = np.asarray(list(errors), dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no width error to judge")
    return float(np.max(np.abs(errors)))


def run(corner, netlist, seed, levels, label, stop=None):
    """One data run; returns the width errors, delays and senses of its edges, and its last output edge.

    The run stops TAIL after the pattern unless told when.
    """
    if stop is None:
        stop = pattern_points(corner["vdd"])[1] + TAIL
    folder = Path(corner["folder"]) / label
    spice.run(deck(corner, netlist, seed, stop, levels), folder, label, outputs=["wave.raw"])
    table = deskew.read_raw(folder / "wave.raw")
    if table["time"][-1] < stop - 1e-12:
        raise spice.SimulationError(f"{label}: the run ended early")
    after = FIRST_EDGE - deskew.SOURCE_EDGE
    errors, delays, senses = width_errors(table["time"], table, after)
    outputs, _ = deskew.differential_crossings(table["time"], table["v(doutp)"], table["v(doutn)"], after)
    return errors, delays, senses, float(outputs[-1])


# Driver bias: one operating point of each data state, both modes, on one bias
DRIVER_CELLS = ("bias", "predrv", "drv")
DRIVER_PADS = ["padp", "padn", "redp", "redn"]

# Two seeds whose swings agree within this did not change the draw.
SAME_SWING = 1e-6


def driver_deck(corner, netlist, seed):
    vdd = corner["vdd"]
    lines = [f"* Driver mismatch at {corner['name']}, " + (f"seed {seed}" if seed else "no mismatch")]
    if seed:
        lines.append(mismatch.seed_option(seed))
    vectors = " ".join(f"v({pad})" for pad in DRIVER_PADS)
    return "\n".join(lines + [
        f".include {corner['header']}",
        f".include {netlist}",
        f".include {deskew.BENCH_CELLS}",
        f"Vsupply vdd 0 {vdd}",
        "Iref iref 0 100u",
        "Xbias iref vbp vbn vdd 0 bias",
        f"Ven en 0 {vdd}",
        "Vdata data 0 0",
        "Xdata data d vdd 0 bench_buffer",

        # full current into 100 ohm
        "Xpredrv d en 0 0 0 gp gn vdd 0 predrv",
        "Xdrv gp gn vbp en 0 padp padn vdd 0 drv",
        "Rload padp padn 100",

        # reduced current into two 100 ohm legs to a decoupled centre tap
        "Xpredrvreduced d en 0 0 0 gpr gnr vdd 0 predrv",
        "Xdrvreduced gpr gnr vbp en en redp redn vdd 0 drv",
        "Rlegp redp ct 100",
        "Rlegn redn ct 100",
        "Cct ct 0 1p",
        ".options rshunt=1e9 noopiter",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vdata 0 {vdd:g} {vdd:g}",
        f"wrdata driver.txt {vectors}",
        ".endc",
        ".end",
    ]) + "\n"


def driver_levels(table):
    """Swing (V, peak to peak differential) and common mode of the full and the reduced driver.

    The table holds the pads at data low and data high; data high must drive padp up.
    """
    if len(table.get("time", [])) != 2:
        raise spice.SimulationError("the driver run must hold exactly the two data states")
    found = {}
    for mode, (p, n) in (("full", ("padp", "padn")), ("reduced", ("redp", "redn"))):
        pads = np.array([table[p], table[n]], dtype=float)
        if not np.all(np.isfinite(pads)):
            raise spice.SimulationError(f"the {mode} driver's pads hold NaN or infinity")
        diff = pads[0] - pads[1]
        swing = float(diff[1] - diff[0])
        if swing <= 0:
            raise ValueError(f"the {mode} driver's swing of {swing * 1e3:.1f} mVppd has the wrong sign")
        found[mode] = (swing, float(np.mean(pads)))
    return found


def driver_run(corner, netlist, seed, label):
    folder = Path(corner["folder"]) / label
    spice.run(driver_deck(corner, netlist, seed), folder, label, outputs=["driver.txt"])
    return driver_levels(spice.load_wrdata(folder / "driver.txt", DRIVER_PADS))


def driver_cells_mismatch(text):
    """The netlist with threshold shifts on bias, predrv and drv, and the count of shifted lines."""
    total = 0
    for cell in DRIVER_CELLS:
        text, count = with_cell_mismatch(text, cell)
        total += count
    return text, total


def driver_mismatch(corner, text):
    """Swing and common mode of both driver modes at every seed; returns the CPU time spent."""
    started = deskew.cpu_seconds()
    clean = driver_run(corner, corner["netlist"], None, "driver_clean")
    spice.progress(f"mismatch: driver at {corner['name']}, no mismatch: "
                   f"{clean['full'][0] * 1e3:.1f} mVppd at {clean['full'][1]:.4f} V, reduced "
                   f"{clean['reduced'][0] * 1e3:.1f} mVppd at {clean['reduced'][1]:.4f} V")
    previous = None
    for seed in SEEDS:
        shifted, count = driver_cells_mismatch(text)
        netlist = Path(corner["folder"]) / f"driver_seed{seed}.spice"
        netlist.write_text(shifted)
        levels = driver_run(corner, netlist, seed, f"driver_seed{seed}")
        if previous is not None and abs(levels["full"][0] - previous) < SAME_SWING:
            raise spice.SimulationError(f"seeds {seed - 1} and {seed} gave the same driver swing, so the seed "
                                        "did not reach the draw")
        previous = levels["full"][0]
        for prefix, mode in (("driver", "full"), ("driver_reduced", "reduced")):
            swing, common = levels[mode]
            print(f"{prefix}_swing_mvppd = {swing * 1e3:.2f}")
            print(f"{prefix}_cm_v = {common:.4f}")
        spice.progress(f"mismatch: driver seed {seed}, {count} transistor lines of bias, predrv and drv shifted: "
                       f"{levels['full'][0] * 1e3:.1f} mVppd at {levels['full'][1]:.4f} V, reduced "
                       f"{levels['reduced'][0] * 1e3:.1f} mVppd at {levels['reduced'][1]:.4f} V")
    return deskew.cpu_seconds() - started


def strobe_duty():
    """The strobe path's duty-cycle function, written beside this bench."""
    import strobe_parts
    return strobe_parts.strobe_duty_cycle


def main():
    started = deskew.cpu_seconds()
    corner = spice.corner()
    name = corner["name"]
    vdd = corner["vdd"]
    text = Path(corner["netlist"]).read_text()
    levels = deskew.chain_levels(text, vdd)

    # Data path at the last code, first with no mismatch
    errors, clean, _, last = run(corner, corner["netlist"], None, levels, "clean")
    clean_pwd = widest(errors)
    stop = last + SEED_MARGIN
    spice.progress(f"mismatch: data at code {CODE}, {name}, no mismatch: delay {np.mean(clean) * 1e12:.1f} ps, "
                   f"widest width error {clean_pwd * 1e12:.2f} ps; the seeds stop at {stop * 1e9:.3f} ns")
    by_seed, previous = {}, None
    for seed in SEEDS:
        shifted, count = with_cell_mismatch(text)
        netlist = Path(corner["folder"]) / f"cells_seed{seed}.spice"
        netlist.write_text(shifted)
        errors, delays, senses, _ = run(corner, netlist, seed, levels, f"seed{seed}", stop)
        if previous is not None and np.max(np.abs(delays - previous)) < SAME_DRAW:
            raise spice.SimulationError(f"seeds {seed - 1} and {seed} gave the same delays, so the seed did not "
                                        "reach the draw")
        previous = delays
        pwd = by_seed[seed] = widest(errors)
        spice.progress(f"mismatch: seed {seed}, {count} transistor lines of dly shifted: delay "
                       f"{np.mean(delays) * 1e12:.1f} ps, rising less falling "
                       f"{(np.mean(delays[senses > 0]) - np.mean(delays[senses < 0])) * 1e12:+.2f} ps, "
                       f"widest width error {pwd * 1e12:.2f} ps")
    print(f"data_pwd_clean_ps = {clean_pwd * 1e12:.3f}")
    worst = widest(by_seed.values())
    spice.progress(f"mismatch: worst seed {max(by_seed, key=by_seed.get)}, {worst * 1e12:.2f} ps")
    print(f"data_pwd_ps = {worst * 1e12:.3f}")
    data_cpu = deskew.cpu_seconds() - started

    # Strobe duty-cycle error at the sampler clock pins, first with no mismatch
    duty_cycle = strobe_duty()
    clean_duty = duty_cycle(corner, Path(corner["folder"]) / "strobe")
    duty = duty_cycle(corner, Path(corner["folder"]) / "strobe", seeds=SEEDS, steady=clean_duty["steady"])
    print(f"strobe_dce_clean_ps = {clean_duty['duty_error_ps']:.3f}")
    print(f"strobe_dce_ps = {duty['duty_error_ps']:.3f}")

    # Driver swing and common mode, both modes
    driver_cpu = driver_mismatch(corner, text)
    spice.progress(f"mismatch: CPU {deskew.cpu_seconds() - started:.0f} s, of which the data path {data_cpu:.0f} s, "
                   f"the strobe path {clean_duty['cpu_s'] + duty['cpu_s']:.0f} s and the driver {driver_cpu:.0f} s")
    print(f"cpu_s = {deskew.cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.progress(f"mismatch: {error}")
        sys.exit(1)
