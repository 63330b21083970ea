"""Flow bench: the logic through the kit's stock OpenROAD flow, timed at the slow and fast libraries"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ranzel.spice import cpu_seconds  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
ARRIVAL = ROOT / "flow" / "arrival.tcl"
TIMING = ROOT / "flow" / "timing.tcl"
PLACE = Path("asap7") / "ranzel" / "base"

# Threads of every OpenROAD step: CI runs eight benches side by side
NUM_CORES = 2

LIBRARIES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
TIME_UNITS = {"1ps": 1e-3, "1ns": 1.0}

# Arcs shorter than this, in the report's time unit, are too short to read a derate from. OpenSTA
# keeps arrivals in single precision, so a 2 ps arc reads its derate to about 0.01 %, and the
# figure is given to 0.1 %.
SHORTEST_ARC = 2.0


class FlowError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


# Report readers

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
GROUP = re.compile(r"^Path Group: (.+?)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$")


def worst_slack(text, delay, groups=("clk", "rdclk")):
    """Worst slack of an OpenSTA report_checks listing, in the report's time unit.

    Every path must be of the given type (max or min), every named group must have a path, and each
    path must end in a slack that reads as a number.
    """
    slacks = {}
    group = None
    kind = None
    for line in text.splitlines():
        found = GROUP.match(line)
        if found:
            group, kind = found.group(1), None
            continue
        found = PATH_TYPE.match(line)
        if found:
            kind = found.group(1)
            continue
        if "slack" in line:
            found = SLACK.match(line)
            if not found:
                raise FlowError(f"unread slack line: {line.strip()}")
            if group is None or kind != delay:
                raise FlowError(f"a slack with no {delay} path above it: {line.strip()}")
            try:
                value = float(found.group(1))
            except ValueError:
                raise FlowError(f"unread slack: {line.strip()}") from None
            slacks[group] = min(value, slacks.get(group, value))
            group = None
    missing = [name for name in groups if name not in slacks]
    if missing:
        raise FlowError(f"no {delay} path of group {', '.join(missing)}")
    return min(slacks.values())


def time_scale(text):
    """Nanoseconds in the time unit of a report_units listing."""
    found = re.search(r"^\s*time\s+(\S+)\s*$", text, re.M)
    if not found or found.group(1) not in TIME_UNITS:
        raise FlowError("no time unit of 1ps or 1ns in the units report")
    return TIME_UNITS[found.group(1)]


def route_violations(report, log):
    """Violations of the final detailed route, from its DRC report, checked against its log's count."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"unread line in the DRC report: {line.strip()}")
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", log, re.M)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    try:
        last = int(counts[-1])
    except ValueError:
        raise FlowError(f"unread count of violations: {counts[-1]}") from None
    if last != count:
        raise FlowError(f"the DRC report lists {count} violations and the router's log {last}")
    return count


def derate_points(text):
    """Path points from the timing session's derate listing: {(delay, state): [(pin, arrival)]}."""
    points = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4 or fields[0] not in ("max", "min") or fields[1] not in ("derated", "plain"):
            raise FlowError(f"unread line in the derate listing: {line.strip()}")
        try:
            arrival = float(fields[3])
        except ValueError:
            raise FlowError(f"unread arrival in the derate listing: {line.strip()}") from None
        points.setdefault((fields[0], fields[1]), []).append((fields[2], arrival))
    return points


def instance_of(pin):
    return pin.rsplit("/", 1)[0] if "/" in pin else ""


def arc_ratios(derated, plain):
    """Ratio of the derated to the plain delay of the longest cell arc and the longest net arc."""
    if [pin for pin, _ in derated] != [pin for pin, _ in plain]:
        raise FlowError("the path with the derate taken off is not the same path")
    longest = {}
    for k in range(1, len(plain)):
        pin, before = plain[k][0], plain[k - 1][0]
        kind = "cell" if instance_of(pin) and instance_of(pin) == instance_of(before) else "net"
        delay = plain[k][1] - plain[k - 1][1]
        if delay > longest.get(kind, (0.0, 0))[0]:
            longest[kind] = (delay, k)
    ratios = {}
    for kind in ("cell", "net"):
        delay, k = longest.get(kind, (0.0, 0))
        if delay < SHORTEST_ARC:
            raise FlowError(f"the path has no {kind} arc of at least {SHORTEST_ARC} to read the derate from")
        ratios[kind] = (derated[k][1] - derated[k - 1][1]) / delay
    return ratios


def derate_pct(text):
    """Smallest derate, in percent, of a cell arc and a net arc, late on a max path and early on a min path."""
    points = derate_points(text)
    changes = []
    for delay, sign in (("max", 1.0), ("min", -1.0)):
        if (delay, "derated") not in points or (delay, "plain") not in points:
            raise FlowError(f"the derate listing has no {delay} path")
        ratios = arc_ratios(points[(delay, "derated")], points[(delay, "plain")])
        changes += [sign * (ratio - 1.0) for ratio in ratios.values()]
    return round(100.0 * min(changes), 1)


def cell_counts(text):
    """Logic cells and their area from the timing session's count."""
    try:
        values = dict(line.split() for line in text.splitlines() if line.strip())
        return int(values["cells"]), float(values["area_um2"])
    except (KeyError, ValueError):
        raise FlowError("the cell count is missing or garbled") from None


# Flow and timing runs

def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def flow_variables(work, names):
    """Values of the flow's own make variables for this design."""
    done = subprocess.run(["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
                           f"WORK_HOME={work}"] + [f"print-{name}" for name in names],
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if done.returncode != 0 or missing:
        raise FlowError(f"the flow does not give {', '.join(missing) or 'its variables'}")
    return values


def run_flow(work, folder):
    progress(f"flow: the stock flow from the RTL to a routed block in {work}, {NUM_CORES} threads")
    log = folder / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(["make", "-C", str(ROOT), "flow", f"FLOW_WORK={work}", f"NUM_CORES={NUM_CORES}"],
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow failed with exit code {done.returncode}; see {log}")


def time_corner(corner, libraries, results, folder, spef, rc):
    out = folder / "timing" / corner
    out.mkdir(parents=True, exist_ok=True)
    env = {**os.environ, "TIMING_LIBRARIES": " ".join(libraries), "TIMING_ODB": str(results / "6_final.odb"),
           "TIMING_CORNER": corner, "TIMING_SDC": str(SDC), "RANZEL_ARRIVAL": str(ARRIVAL),
           "TIMING_SPEF": str(spef) if spef else "", "TIMING_RC": str(rc), "TIMING_OUT": str(out)}
    with open(out / "openroad.log", "w") as output:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(TIMING)],
                              env=env, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the timing session at the {corner} library failed; see {out / 'openroad.log'}")
    return out


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow-bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    work = folder / "flow"

    run_flow(work, folder)
    results = work / "results" / PLACE
    variables = flow_variables(work, ["RCX_RULES", "SET_RC_TCL", *LIBRARIES.values()])

    # Extracted parasitics where the platform has extraction rules, else estimated ones
    spef = results / "6_final.spef"
    if variables["RCX_RULES"] and Path(variables["RCX_RULES"][0]).is_file():
        read(spef)
    else:
        spef = None

    figures = {}
    derates = []
    for corner, name in LIBRARIES.items():
        progress(f"flow: timing the routed block at the {corner} library alone")
        out = time_corner(corner, variables[name], results, folder, spef, variables["SET_RC_TCL"][0])
        progress(f"  parasitics {read(out / 'parasitics.txt').strip()}")
        scale = time_scale(read(out / "units.rpt"))
        figures[f"setup_slack_{corner}_ns"] = worst_slack(read(out / "setup.rpt"), "max") * scale
        figures[f"hold_slack_{corner}_ns"] = worst_slack(read(out / "hold.rpt"), "min") * scale
        derates.append(derate_pct(read(out / "derate.txt")))
        progress(f"  setup {figures[f'setup_slack_{corner}_ns']:.4f} ns, hold {figures[f'hold_slack_{corner}_ns']:.4f} "
                 f"ns, derate {derates[-1]:.3f} %")

    figures["route_violations"] = route_violations(read(work / "reports" / PLACE / "5_route_drc.rpt"),
                                                   read(work / "logs" / PLACE / "5_2_route.log"))
    figures["derate_pct"] = min(derates)
    figures["cells"], figures["area_um2"] = cell_counts(read(folder / "timing" / "slow" / "cells.txt"))

    print(f"parasitics: {'extracted SPEF' if spef else 'estimated from the global routes'}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}".replace("=", " is "), file=sys.stderr)
        sys.exit(1)
