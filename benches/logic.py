"""Logic bench: bring-up and training of the RTL around the link model's tables"""

import os
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import tables as model_tables  # noqa: E402
from ranzel import prbs, training  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
SEEDS = range(1, 21)
COMMITTED = ROOT / "tests" / "cases" / "tables"
RESIDUAL_LIMIT_UI = 0.1
REFERENCE_BIT = 3

# Edge-case figures: a deskew range of 3.6 UI, a strobe range of 2 UI and a trim of +-16 ps
DATA_BASE = 250e-12
DATA_STEP = 2.2e-12
STROBE_BASE = 600e-12
STROBE_STEP = 2.5e-12
TRIM_STEP = 0.5e-12
EYE_START = 15e-12
EYE_WIDTH = 47e-12
UI = training.UI_FS * 1e-15

# Narrow eyes whose falling-edge window lies 13 ps from the rising one at the nominal trim, 3 ps beyond
# its width
APART_OFFSET = 13e-12
APART_WIDTH = 10e-12


class Cases:
    """Count cases and list every miss."""

    def __init__(self):
        self.count = 0
        self.failures = 0
        self.crashed = 0

    def record(self, name, misses):
        self.count += 1
        if misses:
            self.failures += 1
            training.progress(f"  FAIL {name}: " + "; ".join(misses))
        else:
            training.progress(f"  pass {name}")


def edge_tables(folder, comment, bit_offsets=None, fall_offset=0.0, closed=(), width=EYE_WIDTH):
    """Edge-case tables written by the model's own table writer."""
    offsets = np.zeros(training.BITS) if bit_offsets is None else np.asarray(bit_offsets, dtype=float)
    codes = np.arange(training.DESKEW_CODES)
    strobe = STROBE_BASE + STROBE_STEP * np.arange(training.STROBE_CODES)[:, None]
    trim = TRIM_STEP * (np.arange(training.TRIMS)[None, :] - training.TRIM_NOMINAL)
    eye_start = np.full((training.BITS, 2), EYE_START)
    eye_start[:, 1] += fall_offset
    eye_width = np.full((training.BITS, 2), width)
    for bit in closed:
        eye_width[bit, :] = 0.0
    model_tables.write_case(folder, comment,
                            data_delay=DATA_BASE + offsets[:, None] * UI + DATA_STEP * codes[None, :],
                            strobe_rise=strobe + trim, strobe_fall=strobe - trim,
                            eye_start=eye_start, eye_width=eye_width)
    return folder


def trained_misses(result, tables, skews):
    """What a bring-up and training must show: run state, residual, gate order, handshakes, one word."""
    misses = []
    if not result.complete:
        misses.append("the bench did not finish")
    if result.state != "run":
        misses.append(f"state {result.state}, cause {result.cause}, lane {result.lane}")
        return misses, None
    worst = training.residuals(tables, skews, result.codes, result.strobe_code, result.trim)
    if worst.max() > RESIDUAL_LIMIT_UI:
        misses.append(f"bit {int(worst.argmax())} sits {worst.max():.3f} UI from its eye centre")
    checks = result.checks
    if checks.get("strobe_steps", 0) == 0:
        misses.append("no strobe step seen by the gate monitor")
    if checks.get("gate_violations", 1) != 0:
        misses.append(f"{checks.get('gate_violations')} strobe steps or reopenings out of order")
    if checks.get("handshakes", 0) == 0 or checks.get("stale_handshakes", 1) != 0:
        misses.append(f"{checks.get('stale_handshakes')} stale handshakes of {checks.get('handshakes')}")
    if checks.get("words", 0) == 0 or checks.get("lanes_apart", 1) != 0 or checks.get("word_errors", 1) != 0:
        misses.append(f"word: {checks.get('lanes_apart')} lanes apart, {checks.get('word_errors')} PRBS errors "
                      f"in {checks.get('words')} words")
    if checks.get("misses", 1) != 0:
        misses.append(f"{checks.get('misses')} bench checks missed: " + "; ".join(result.values["miss"]))
    return misses, worst.max()


def run_training(cases, name, tables_folder, skews, seed, folder, image, reference=None):
    try:
        tables = training.read_tables(tables_folder)
        result = training.train(tables_folder, skews, seed, folder, image=image, reference=reference)
    except training.TableError as error:
        cases.record(name, [f"table: {error}"])
        return None, None
    except training.BenchError as error:
        cases.crashed += 1
        cases.record(name, [f"simulation: {error}"])
        return None, None
    return result, tables


def committed_corner(cases, corner, folder, image):
    """Twenty fixed skew seeds of +-0.5 UI a bit on the committed tables of one corner."""
    worst = None
    for seed in SEEDS:
        skews = training.random_skews(seed)
        name = f"{corner} seed {seed}"
        result, tables = run_training(cases, name, COMMITTED / corner, skews, seed, folder / corner / f"seed{seed}",
                                      image)
        if result is None:
            continue
        misses, residual = trained_misses(result, tables, skews)
        if residual is not None:
            worst = residual if worst is None else max(worst, residual)
        cases.record(name, misses)
    return worst


def scenario(cases, name, image, folder, tables_folder, kind, skews=None, options=None):
    try:
        values, _ = training.run_bench(image, folder, tables_folder, kind, skews, 7, options, name=kind)
    except training.BenchError as error:
        cases.crashed += 1
        cases.record(name, [f"simulation: {error}"])
        return None
    return values


def table_checks(cases, image, folder, good):
    """The testbench must refuse a missing, a short and a garbled table."""
    damages = {
        "missing table": lambda path: path.unlink(),
        "short table": lambda path: path.write_text("\n".join(path.read_text().splitlines()[:-10]) + "\n"),
        "garbled table": lambda path: path.write_text(path.read_text().replace("\n", "\nxxxxxxxx\n", 1)),
    }
    for name, damage in damages.items():
        broken = folder / name.replace(" ", "_")
        shutil.rmtree(broken, ignore_errors=True)
        shutil.copytree(good, broken)
        damage(broken / "strobe_fall.hex")
        values = scenario(cases, f"bench refuses a {name}", image, broken, broken, "train")
        if values is None:
            continue
        refused = values["end"] == "0" and any(entry.startswith("strobe_fall") for entry in values["table_error"])
        cases.record(f"bench refuses a {name}", [] if refused else ["the testbench ran on it"])


def edge_cases(cases, image, folder):
    plain = edge_tables(folder / "plain", "logic bench edge case, linear delays, generated by benches/logic.py")
    table_checks(cases, image, folder, plain)

    # Eye centres at the first and the last deskew code
    first, tables = run_training(cases, "edge: strobe for the end codes", plain, [0] * training.BITS, 11,
                                 folder / "ends_first", image)
    if first is not None:
        skews = [0] * training.BITS
        skews[1] = training.skew_for_centre(tables, 1, 0, first.strobe_code, first.trim)
        skews[6] = training.skew_for_centre(tables, 6, training.DESKEW_CODES - 1, first.strobe_code, first.trim)
        result, _ = run_training(cases, "eye centres at the first and last deskew code", plain, skews, 12,
                                 folder / "ends", image)
        if result is not None:
            misses, _ = trained_misses(result, tables, skews)
            if result.codes[1] == 0 or result.codes[6] == training.DESKEW_CODES - 1:
                misses.append(f"an end code was kept: D1 {result.codes[1]}, D6 {result.codes[6]}")
            cases.record("eye centres at the first and last deskew code", misses)

    # A rise-to-fall offset that the trim must take out
    for offset in (6e-12, -7e-12):
        name = f"falling eye {offset * 1e12:+.0f} ps from the rising one"
        skewed = edge_tables(folder / f"fall{offset * 1e12:+.0f}", f"logic bench edge case, falling eye "
                             f"{offset * 1e12:+.0f} ps, generated by benches/logic.py", fall_offset=offset)
        skews = training.random_skews(100)
        result, tables = run_training(cases, name, skewed, skews, 13, folder / f"fall{offset * 1e12:+.0f}_run", image)
        if result is None:
            continue
        misses, _ = trained_misses(result, tables, skews)
        if result.state == "run":
            error = training.sampling_phases(tables, skews, result.codes, result.strobe_code, result.trim)
            apart = abs(error[REFERENCE_BIT, 0] - error[REFERENCE_BIT, 1]) * 1e-3
            untrimmed = training.sampling_phases(tables, skews, result.codes, result.strobe_code,
                                                 training.TRIM_NOMINAL)
            before = abs(untrimmed[REFERENCE_BIT, 0] - untrimmed[REFERENCE_BIT, 1]) * 1e-3
            training.progress(f"    samplers {apart:.1f} ps apart at trim {result.trim}, {before:.1f} ps at trim "
                              f"{training.TRIM_NOMINAL}")
            if apart > 2 * TRIM_STEP * 1e12:
                misses.append(f"samplers still {apart:.1f} ps apart after the trim")
        cases.record(name, misses)

    # Narrow eyes whose two samplers' windows lie apart at the nominal trim
    name = f"samplers' windows apart at trim {training.TRIM_NOMINAL}"
    apart = edge_tables(folder / "apart", "logic bench edge case, narrow eyes whose samplers' windows lie apart at "
                        f"trim {training.TRIM_NOMINAL}, generated by benches/logic.py", fall_offset=APART_OFFSET,
                        width=APART_WIDTH)
    skews = training.random_skews(105)
    tables = training.read_tables(apart)
    nominal = training.sampling_phases(tables, skews, [64] * training.BITS, 32, training.TRIM_NOMINAL)
    gap = abs(nominal[REFERENCE_BIT, 0] - nominal[REFERENCE_BIT, 1]) * 1e-3
    if gap <= APART_WIDTH * 1e12:
        cases.record(name, [f"the case is wrong: the windows overlap at trim {training.TRIM_NOMINAL} "
                            f"({gap:.1f} ps apart)"])
    else:
        training.progress(f"    windows {gap:.1f} ps apart at trim {training.TRIM_NOMINAL}, "
                          f"{APART_WIDTH * 1e12:.0f} ps wide")
        result, tables = run_training(cases, name, apart, skews, 16, folder / "apart_run", image)
        if result is not None:
            misses, _ = trained_misses(result, tables, skews)
            if result.state == "run":
                error = training.sampling_phases(tables, skews, result.codes, result.strobe_code, result.trim)
                left = abs(error[REFERENCE_BIT, 0] - error[REFERENCE_BIT, 1]) * 1e-3
                training.progress(f"    samplers {left:.1f} ps apart at trim {result.trim}")
                if left > 2 * TRIM_STEP * 1e12:
                    misses.append(f"samplers still {left:.1f} ps apart after the trim")
            cases.record(name, misses)

    # Lanes whose eyes lie whole UIs apart, aligned by the bit-slip
    spread = edge_tables(folder / "spread", "logic bench edge case, bits whole UIs apart, generated by "
                         "benches/logic.py", bit_offsets=[0, 2, -2, 0, 3, -3, 1, -1])
    skews = training.random_skews(101)
    result, tables = run_training(cases, "lanes whole UIs apart", spread, skews, 14, folder / "spread_run", image)
    if result is not None:
        misses, _ = trained_misses(result, tables, skews)
        if len(set(result.slips)) < 3:
            misses.append(f"slips {result.slips} do not spread")
        cases.record("lanes whole UIs apart", misses)

    # Calibration that cannot succeed
    for bit, cause, reference in ((5, "no deskew eye", None), (REFERENCE_BIT, "no strobe eye", None),
                                  (REFERENCE_BIT, "no deskew eye", 5)):
        name = f"D{bit} never opens" + (f", reference D{reference}" if reference is not None else "")
        closed = edge_tables(folder / f"closed{bit}", f"logic bench edge case, D{bit} never opens, generated by "
                             "benches/logic.py", closed=(bit,))
        result, _ = run_training(cases, name, closed, training.random_skews(102), 15,
                                 folder / f"closed{bit}_{reference}", image, reference=reference)
        if result is None:
            continue
        misses = []
        if not (result.complete and result.state == "error" and result.cause == cause and result.lane == bit):
            misses.append(f"ended in {result.state}, cause {result.cause}, lane {result.lane}")
        if result.checks.get("gate_violations", 1) != 0:
            misses.append("strobe steps out of order")
        cases.record(name, misses)

    # Absent strobe
    values = scenario(cases, "absent strobe", image, folder / "absent", plain, "absent")
    if values is not None:
        misses = [] if (values["end"] == "1" and values.get("state") == "8" and values.get("cause") == "1"
                        and values.get("misses") == "0") else [f"state {values.get('state')}, cause "
                                                                f"{values.get('cause')}, {values['miss']}"]
        cases.record("absent strobe", misses)

    # Time-out, then a new bring-up
    skews = training.random_skews(103)
    values = scenario(cases, "time-out and new bring-up", image, folder / "timeout", plain, "timeout", skews)
    if values is not None:
        result = training.link_result(values, [])
        first = training.link_result(values, [], prefix="first_")
        misses, _ = trained_misses(result, training.read_tables(plain), skews)
        if first.state != "error" or first.cause != "word clock stopped":
            misses.append(f"first bring-up ended in {first.state}, cause {first.cause}")
        cases.record("time-out and new bring-up", misses)

    # Registers
    skews = training.random_skews(104)
    values = scenario(cases, "registers", image, folder / "registers", plain, "registers", skews, {"bad_lane": 4})
    if values is not None:
        misses = [] if values["end"] == "1" and values.get("misses") == "0" else values["miss"] or ["did not finish"]
        cases.record("registers, overrides and error counters", misses)

    # PRBS generator against the reference sequence
    values = scenario(cases, "PRBS generator", image, folder / "prbs", plain, "prbs")
    if values is not None:
        lines = (folder / "prbs" / "prbs.result").read_text().splitlines()
        words = [int(line.split()[1], 16) for line in lines if line.startswith("prbs ")]
        while words and words[0] == 0:
            words.pop(0)
        bits = prbs.prbs7(16 * len(words))
        expected = [int("".join(map(str, bits[16 * n:16 * n + 16][::-1])), 2) for n in range(len(words))]
        misses = [] if len(words) >= 12 and words == expected and values.get("misses") == "0" else \
            [f"{len(words)} words, first {words[:3]}, expected {expected[:3]}"]
        cases.record("PRBS generator", misses)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = Cases()

    training.progress("logic: compiling the RTL and testbench")
    image = training.compile_bench(folder)

    training.progress("logic: edge cases on the model's own tables")
    edge_cases(cases, image, folder / "edge")

    worst = {}
    for corner in CORNERS:
        training.progress(f"logic: {len(SEEDS)} skew seeds on the committed {corner} tables")
        worst[corner] = committed_corner(cases, corner, folder, image)

    for corner, value in worst.items():
        if value is not None:
            print(f"residual_{corner}_ui = {value:.4f}")
    print(f"failures = {cases.failures}")
    print(f"cases = {cases.count}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 1 if cases.crashed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (training.BenchError, model_tables.TableError, OSError) as error:
        print(f"logic bench failed: {error}".replace("=", " is "), file=sys.stderr)
        sys.exit(1)
