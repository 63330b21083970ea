"""Receiver front-end bench"""

import math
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

# termination states: en and weak of each instance, and the pad admittance's fit frequencies
STATES = {"on": ("vdd", "0"), "weak": ("0", "vdd"), "off": ("0", "0")}
FIT_HZ = (1e9, STROBE_HZ)
DC_COLUMNS = ("term", "switchp", "switchn", "weakterm", "weakswitchp", "weakswitchn")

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


def series_rc(frequencies, admittances):
    """Resistance and capacitance of a series RC with the same reactive admittance at two frequencies.

    Im(Y)/omega of a series RC is C / (1 + (omega R C)^2), so its inverse is linear in omega^2 and two
    frequencies fix both R and C. A resistance in parallel changes only Re(Y) and is left out.
    """
    low, high = (float(frequency) for frequency in frequencies)
    values = [complex(admittance) for admittance in admittances]
    if len(values) != 2:
        raise ValueError(f"series RC fit needs two admittances, got {len(values)}")
    if not all(math.isfinite(number) for number in (low, high, *(part for value in values
                                                                  for part in (value.real, value.imag)))):
        raise ValueError("series RC fit: frequency or admittance is not finite")
    if not 0 < low < high:
        raise ValueError(f"series RC fit needs 0 < f1 < f2, got {low:g} and {high:g} Hz")
    omegas = [2 * math.pi * frequency for frequency in (low, high)]
    susceptances = [value.imag / omega for value, omega in zip(values, omegas)]
    if min(susceptances) <= 0:
        raise ValueError("series RC fit: the admittance is not capacitive at both frequencies")

    # 1 / (Im(Y)/omega) = 1/C + omega^2 R^2 C
    slope = (1 / susceptances[1] - 1 / susceptances[0]) / (omegas[1] ** 2 - omegas[0] ** 2)
    inverse = 1 / susceptances[0] - omegas[0] ** 2 * slope
    if slope < 0 or inverse <= 0:
        raise ValueError("series RC fit: Im(Y)/omega rises with frequency, so no series RC matches")
    return math.sqrt(slope * inverse), 1 / inverse


def run_termination(corner):
    vdd = corner["vdd"]
    deck = deck_head(corner, "Termination")

    # drive each termination differentially about a swept common mode
    lines = [f"Vcm cm 0 {vdd / 2}"]
    for state, (enable, weak) in STATES.items():
        lines += [
            f"Vpos{state} padp{state} cm dc {TEST_VOLTS / 2} ac 0.5",
            f"Vneg{state} cm padn{state} dc {TEST_VOLTS / 2} ac 0.5",
            f"X{state} padp{state} padn{state} ct{state} {enable} {weak} vdd 0 rxterm",
        ]
    deck += "\n".join(lines + [
        "* Set the gate drivers and the centre taps, because the switch gates start out singular.",
        ".nodeset v(xon.enb)=0 v(xon.enbuf)={vdd} v(xon.weakon)=0 v(xon.weakoff)={vdd} v(cton)={vdd/2}",
        ".nodeset v(xweak.enb)={vdd} v(xweak.enbuf)=0 v(xweak.weakon)={vdd} v(xweak.weakoff)=0 v(ctweak)={vdd/2}",
        ".nodeset v(xoff.enb)={vdd} v(xoff.enbuf)=0 v(xoff.weakon)=0 v(xoff.weakoff)={vdd} v(ctoff)={vdd/2}",
    ]) + "\n"

    # DC sweep, then the pad admittances at each fit frequency
    lines = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc Vcm 0.30 0.40 0.005",
        "let term = v(padpon,padnon)/(-i(Vposon))",
        "let switchp = v(xon.legp,cton)/(-i(Vposon))",
        "let switchn = v(cton,xon.legn)/(-i(Vposon))",
        "let weakterm = v(padpweak,padnweak)/(-i(Vposweak))",
        "let weakswitchp = v(xweak.weakp,ctweak)/(-i(Vposweak))",
        "let weakswitchn = v(ctweak,xweak.weakn)/(-i(Vposweak))",
        f"wrdata term.txt {' '.join(DC_COLUMNS)}",
        f"alter Vcm dc = {vdd / 2}",
    ]
    for index, frequency in enumerate(FIT_HZ):
        lines += [f"ac lin 1 {frequency} {frequency}"]
        names = []
        for state in STATES:
            lines += [f"let y{state}{index} = -i(Vpos{state})/v(padp{state})",
                      f"let re{state}{index} = real(y{state}{index})",
                      f"let im{state}{index} = imag(y{state}{index})"]
            names += [f"re{state}{index}", f"im{state}{index}"]
        lines += [f"print {' '.join(names)}"]
    deck += "\n".join(lines + [".endc", ".end"]) + "\n"

    spice.progress(f"rxfe: termination at {corner['name']}")
    log = spice.run(deck, corner["folder"], "termination", outputs=["term.txt"])
    table = spice.load_wrdata(corner["folder"] / "term.txt", list(DC_COLUMNS))
    found = spice.measures(log, [f"{part}{state}{index}" for part in ("re", "im") for state in STATES
                                 for index in range(len(FIT_HZ))])
    admittance = {state: [complex(found[f"re{state}{index}"], found[f"im{state}{index}"])
                          for index in range(len(FIT_HZ))] for state in STATES}

    # The sweep variable is written as the scale, so time holds the common mode.
    common = table["time"]
    term = float(np.interp(vdd / 2, common, table["term"]))
    switch = float(np.maximum(table["switchp"], table["switchn"]).max())
    weak_term = float(np.interp(vdd / 2, common, table["weakterm"]))
    weak_switch = float(np.maximum(table["weakswitchp"], table["weakswitchn"]).max())
    print(f"term_ohm = {term:.3f}")
    print(f"switch_ohm = {switch:.4f}")
    print(f"weak_term_ohm = {weak_term:.3f}")
    print(f"weak_switch_ohm = {weak_switch:.4f}")
    spice.progress(f"rxfe: termination {term:.2f} ohm, worst switch {switch:.3f} ohm over 0.30 to 0.40 V")
    spice.progress(f"rxfe: weak legs {weak_term:.2f} ohm, worst weak switch {weak_switch:.3f} ohm")

    # With en high the pad sees about 50 ohm to ct, so Im(Y)/omega is the capacitance on the pad itself.
    strobe = admittance["on"][FIT_HZ.index(STROBE_HZ)]
    print(f"pad_cap_on_ff = {strobe.imag / (2 * math.pi * STROBE_HZ) * 1e15:.3f}")

    # Fit the capacitance behind the legs in the weak and the off state.
    for state, name in (("weak", "pad_weak"), ("off", "pad_off")):
        ohm, farad = series_rc(FIT_HZ, admittance[state])
        shunt = 1 / admittance[state][-1].real
        print(f"{name}_ohm = {ohm:.2f}")
        print(f"{name}_ff = {farad * 1e15:.2f}")
        spice.progress(f"rxfe: {state} state pad load {farad * 1e15:.1f} fF behind {ohm:.1f} ohm, "
                       f"{shunt:.1f} ohm shunt at {FIT_HZ[-1] / 1e9:g} GHz")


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
        "Xterm padp padn ct vdd 0 vdd 0 rxterm",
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
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
