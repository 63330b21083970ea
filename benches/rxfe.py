"""Receiver front-end bench"""

import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ranzel import measure, prbs, spice  # noqa: E402

UI = 78.125e-12
SOURCE_EDGE = 20e-12
STEP = 1e-12
PAD = 150e-15
SWING = 0.1
SOURCE_OHM = 50
INVERTER_OHM = 58
STROBE_HZ = 6.4e9
COMMON_MODES = (0.30, None, 0.40)
TEST_VOLTS = 0.05

# PRBS run: lead-in bits, then one whole period for the figures
LEAD_BITS = 8
PRBS_BITS = LEAD_BITS + prbs.PRBS7_PERIOD + 2

BENCH_CELLS = """
* bench source: 50 ohm, two inverters, then a divider with 50 ohm Thevenin resistance
.subckt bench_source in pad cm vdd vss rseries=350 rshunt=58.3
Rsource in a 50
Np1 m a vdd vdd pmos_lvt nfin=16 l=21n asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)}
Nn1 m a vss vss nmos_lvt nfin=16 l=21n asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)}
Np2 out m vdd vdd pmos_lvt nfin=128 l=21n asej={junction_area(128)} adej={junction_area(128)} psej={junction_perimeter(128)} pdej={junction_perimeter(128)}
Nn2 out m vss vss nmos_lvt nfin=128 l=21n asej={junction_area(128)} adej={junction_area(128)} psej={junction_perimeter(128)} pdej={junction_perimeter(128)}
Rseries out pad {rseries}
Rshunt pad cm {rshunt}
.ends

* amplifier and converter alone, for AC
* The delay line is left off here because its chain of inverters at mid-rail stalls the operating point.
.subckt bench_amplifier inp inn outp outn vamp vc2c vss
Xamp inp inn ampp ampn vamp vss rxamp
Xc2c ampp ampn outp outn vc2c vss c2c
.ends

* amplifier, converter and the first inverter of each delay chain
* The whole delay line keeps some stage switching at every instant and takes more than two
* minutes, while only its first inverter loads c2c.
.subckt bench_receiver inp inn outp outn vamp vc2c vdd vss
Xamp inp inn ampp ampn vamp vss rxamp
Xc2c ampp ampn outp outn vc2c vss c2c
Xfirstp outp firstp vdd vss dly_inv
Xfirstn outn firstn vdd vss dly_inv
Xnextp firstp nextp vdd vss dly_inv
Xnextn firstn nextn vdd vss dly_inv
.ends
"""


def deck_head(corner, title):
    return "\n".join([
        f"* {title} at {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        BENCH_CELLS,
        "Vsupply vdd 0 {vdd}",
    ]) + "\n"


def run_termination(corner):
    vdd = corner["vdd"]
    deck = deck_head(corner, "Termination")

    # drive both terminations differentially about a swept common mode
    deck += "\n".join([
        f"Vcm cm 0 {vdd / 2}",
        f"Vpos padp cm dc {TEST_VOLTS / 2} ac 0.5",
        f"Vneg cm padn dc {TEST_VOLTS / 2} ac 0.5",
        "Xon padp padn cton vdd vdd 0 rxterm",
        f"Vposoff padpoff cm dc {TEST_VOLTS / 2} ac 0.5",
        f"Vnegoff cm padnoff dc {TEST_VOLTS / 2} ac 0.5",
        "Xoff padpoff padnoff ctoff 0 vdd 0 rxterm",
        "* Set the enable buffers and the centre taps, because the switch gates start out singular.",
        ".nodeset v(xon.enb)=0 v(xon.enbuf)={vdd} v(cton)={vdd/2}",
        ".nodeset v(xoff.enb)={vdd} v(xoff.enbuf)=0 v(ctoff)={vdd/2}",
    ]) + "\n"
    deck += "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc Vcm 0.30 0.40 0.005",
        "let term = v(padp,padn)/(-i(Vpos))",
        "let switchp = v(xon.legp,cton)/(-i(Vpos))",
        "let switchn = v(cton,xon.legn)/(-i(Vpos))",
        "wrdata term.txt term switchp switchn",
        f"alter Vcm dc = {vdd / 2}",
        f"ac lin 1 {STROBE_HZ} {STROBE_HZ}",
        f"let capon = imag(-i(Vpos))/(2*pi*{STROBE_HZ})",
        f"let capoff = imag(-i(Vposoff))/(2*pi*{STROBE_HZ})",
        "print capon capoff",
        ".endc",
        ".end",
    ]) + "\n"

    spice.progress(f"rxfe: termination at {corner['name']}")
    log = spice.run(deck, corner["folder"], "termination", outputs=["term.txt"])
    table = spice.load_wrdata(corner["folder"] / "term.txt", ["term", "switchp", "switchn"])
    found = spice.measures(log, ["capon", "capoff"])

    # The sweep variable is written as the scale, so time holds the common mode.
    common = table["time"]
    term = float(np.interp(vdd / 2, common, table["term"]))
    switch = float(np.maximum(table["switchp"], table["switchn"]).max())
    print(f"term_ohm = {term:.3f}")
    print(f"switch_ohm = {switch:.4f}")

    # Each pad sees half the differential test voltage, so the AC current over 0.5 V is its own admittance.
    print(f"pad_cap_on_ff = {found['capon'] / 0.5 * 1e15:.3f}")
    print(f"pad_cap_off_ff = {found['capoff'] / 0.5 * 1e15:.2f}")
    spice.progress(f"rxfe: termination {term:.2f} ohm, worst switch {switch:.3f} ohm over 0.30 to 0.40 V")


def run_amplifier(corner):
    vdd = corner["vdd"]
    deck = deck_head(corner, "Amplifier AC")

    # one receiver for each input common mode
    names = range(len(COMMON_MODES))
    for k, common in enumerate(COMMON_MODES):
        level = vdd / 2 if common is None else common
        deck += "\n".join([
            f"Vcm{k} cm{k} 0 {level}",
            f"Vpos{k} inp{k} cm{k} dc 0 ac 0.5",
            f"Vneg{k} cm{k} inn{k} dc 0 ac 0.5",
            f"Vamp{k} vamp{k} 0 {{vdd}}",
            f"Vc2c{k} vc2c{k} 0 {{vdd}}",
            f"Xrx{k} inp{k} inn{k} outp{k} outn{k} vamp{k} vc2c{k} 0 bench_amplifier",
        ]) + "\n"

    lines = [".control", "set num_threads=1", "op"]
    for k in names:
        lines += [f"let ampcm{k} = (v(xrx{k}.ampp)+v(xrx{k}.ampn))/2", f"print ampcm{k}"]
    lines += ["ac dec 50 1e8 2e11"]
    for k in names:
        lines += [
            f"let gain{k} = vdb(xrx{k}.ampp, xrx{k}.ampn)",
            f"meas ac gaindb{k} find gain{k} at=1e8",
            f"let corner{k} = gaindb{k} - 3",
            f"meas ac bw{k} when gain{k}=corner{k} fall=1",
        ]
    lines += [".endc", ".end"]
    deck += "\n".join(lines) + "\n"

    spice.progress(f"rxfe: amplifier AC at {corner['name']}")
    log = spice.run(deck, corner["folder"], "amplifier")
    found = spice.measures(log, [f"{kind}{k}" for k in names for kind in ("gaindb", "bw", "ampcm")])
    for k, common in enumerate(COMMON_MODES):
        level = vdd / 2 if common is None else common
        spice.progress(f"rxfe: input common mode {level:.3f} V, gain {found[f'gaindb{k}']:.2f} dB, "
                       f"bandwidth {found[f'bw{k}'] / 1e9:.1f} GHz, output common mode {found[f'ampcm{k}']:.3f} V")
    print(f"gain_db = {min(found[f'gaindb{k}'] for k in names):.3f}")
    print(f"bw_ghz = {min(found[f'bw{k}'] for k in names) / 1e9:.3f}")
    print(f"amp_cm_v = {found['ampcm1']:.4f}")


def divider(vdd):
    """Series and shunt resistors of a 50 ohm source that gives SWING differential into the termination."""
    ratio = SWING / vdd

    # Take the output resistance of the last source inverter out of the series resistor.
    # A larger inverter would need less, but 256 fins stall the operating point.
    return SOURCE_OHM / ratio - INVERTER_OHM, SOURCE_OHM / (1 - ratio)


def edge_phases(time, wave, level, start):
    """Crossing phases against the bit grid, centred on their circular mean, and directions."""
    times, directions = measure.crossings(time, wave, level)
    angles = 2 * math.pi * (times - start) / UI
    centre = math.atan2(np.sin(angles).mean(), np.cos(angles).mean()) * UI / (2 * math.pi)
    phases = (times - start - centre + UI / 2) % UI - UI / 2 + centre
    return phases, directions


def timing(time, wave, level, start, name):
    """Duty-cycle error (mean rising less mean falling phase) and peak-to-peak spread of all edges."""
    phases, directions = edge_phases(time, wave, level, start)
    rises, falls = phases[directions > 0], phases[directions < 0]
    if rises.size < 10 or falls.size < 10:
        raise spice.SimulationError(f"{name}: only {rises.size} rising and {falls.size} falling edges")
    return float(rises.mean() - falls.mean()), float(phases.max() - phases.min())


def run_prbs(corner):
    vdd = corner["vdd"]
    bits = prbs.prbs7(PRBS_BITS)
    series, shunt = divider(vdd)
    deck = deck_head(corner, "Receiver front end PRBS7")

    # true and complement sources into the pads
    high = prbs.pwl(bits, UI, SOURCE_EDGE, 0.0, vdd)
    low = prbs.pwl(1 - bits, UI, SOURCE_EDGE, 0.0, vdd)
    deck += "\n".join([
        f"Vdatap srcp 0 {prbs.pwl_text(high)}",
        f"Vdatan srcn 0 {prbs.pwl_text(low)}",
        f"Vcm cm 0 {vdd / 2}",
        f"Xsrcp srcp padp cm vdd 0 bench_source rseries={series:.3f} rshunt={shunt:.3f}",
        f"Xsrcn srcn padn cm vdd 0 bench_source rseries={series:.3f} rshunt={shunt:.3f}",
        f"Cpadp padp 0 {PAD}",
        f"Cpadn padn 0 {PAD}",
        "Xterm padp padn ct vdd vdd 0 rxterm",
        "Vamp vamp 0 {vdd}",
        "Vc2c vc2c 0 {vdd}",
        "Xrx padp padn outp outn vamp vc2c vdd 0 bench_receiver",
        "* Start the pads and the centre tap at the common mode, because the Newton run from zero",
        "* can reach NaN in the large termination switches.",
        ".nodeset v(padp)={vdd/2} v(padn)={vdd/2} v(ct)={vdd/2}",
    ]) + "\n"
    saved = ["v(padp)", "v(padn)", "v(outp)", "v(outn)", "i(vamp)", "i(vc2c)"]
    stop = PRBS_BITS * UI
    deck += "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        f"tran {STEP * 1e12:.3g}p {stop * 1e12:.3f}p 0 {STEP * 1e12:.3g}p",
        f"wrdata prbs.txt {' '.join(saved)}",
        ".endc",
        ".end",
    ]) + "\n"

    spice.progress(f"rxfe: PRBS7 at {corner['name']}, {PRBS_BITS} bits")
    spice.run(deck, corner["folder"], "prbs", outputs=["prbs.txt"])
    table = spice.load_wrdata(corner["folder"] / "prbs.txt",
                              ["padp", "padn", "outp", "outn", "iamp", "ic2c"], tstop=stop)

    # keep one whole period after the start-up bits
    time = table["time"]
    window = (time >= LEAD_BITS * UI) & (time <= (LEAD_BITS + prbs.PRBS7_PERIOD) * UI)
    cut = {name: values[window] for name, values in table.items()}
    pad = cut["padp"] - cut["padn"]
    swing = float(np.percentile(pad, 99) - np.percentile(pad, 1))

    # time every edge against the bit grid
    _, pad_spread = timing(cut["time"], pad, 0.0, 0.0, "pads")
    results = {
        "outp": timing(cut["time"], cut["outp"], vdd / 2, 0.0, "outp"),
        "outn": timing(cut["time"], cut["outn"], vdd / 2, 0.0, "outn"),
        "differential": timing(cut["time"], cut["outp"] - cut["outn"], 0.0, 0.0, "differential"),
    }
    for name, (duty, spread) in results.items():
        spice.progress(f"rxfe: {name} duty error {duty * 1e12:+.2f} ps, edge spread {spread * 1e12:.2f} ps")

    # Each delay chain takes one side alone, so the worst side counts.
    duty = max(abs(result[0]) for result in results.values())
    ddj = max(result[1] for result in results.values())
    print(f"pad_swing_mvppd = {swing * 1e3:.1f}")
    print(f"pad_ddj_ps = {pad_spread * 1e12:.3f}")
    print(f"duty_error_ps = {duty * 1e12:.3f}")
    print(f"ddj_ps = {ddj * 1e12:.3f}")

    # average amplifier and converter supplies over the period
    current = -(np.trapezoid(cut["iamp"], cut["time"]) + np.trapezoid(cut["ic2c"], cut["time"]))
    current /= cut["time"][-1] - cut["time"][0]
    print(f"power_mw = {current * vdd * 1e3:.4f}")


def main():
    corner = spice.corner()
    try:
        run_termination(corner)
        run_amplifier(corner)
        run_prbs(corner)
    except (spice.SimulationError, ValueError) as error:
        print(f"rxfe bench failed: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
