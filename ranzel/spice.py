"""ngspice runs for command benches"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

FAILURES = re.compile(
    r"(?im)^.*(timestep too small|transient solution failed|simulation interrupted|"
    r"could not find a valid modelname|unknown subckt|"
    r"error on line|fatal error|no such vector|unknown model|can't find model).*$")


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff set in the environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "rscale": float(os.environ.get("SIGNOFF_RSCALE", "1")),
            "cscale": float(os.environ.get("SIGNOFF_CSCALE", "1")),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is not set") from None


def cpu_seconds():
    """CPU time of this process and of every ngspice run that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def netlist_lines(text):
    """Logical lines of a netlist, with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def progress(message):
    """Progress goes to stderr so that stdout holds only figures."""
    print(message.replace("=", " is "), file=sys.stderr, flush=True)


def run(deck, folder, name, outputs=(), timeout=3600):
    """Write deck as NAME.sp in folder, run ngspice in batch mode, and return the log.

    Every file in outputs must exist afterwards, because ngspice can stop on a
    time-step failure and still exit 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if failure := FAILURES.search(log):
        raise SimulationError(f"{path}: {failure[0].strip()}")
    if done.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited {done.returncode}; see {name}.log")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise SimulationError(f"{path}: ngspice wrote no {output}; see {name}.log")
    return log


def load_wrdata(path, names, tstop=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array} with 'time' first. The run must reach tstop, to within 1 ps.
    """
    path = Path(path)
    lines = path.read_text().split("\n")
    header = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable data ({error})") from None
    if data.shape[1] != len(header) or len(header) != len(names) + 1:
        raise SimulationError(f"{path}: {len(header)} columns, expected time and {len(names)}")
    if tstop is not None and data[-1, 0] < tstop - 1e-12:
        raise SimulationError(f"{path}: run ended at {data[-1, 0]:.4g} s, before {tstop:.4g} s")
    table = {"time": data[:, 0]}
    table.update({name: data[:, index + 1] for index, name in enumerate(names)})
    return table


def measures(log, names):
    """Values of .meas results in an ngspice log; a missing or failed one is an error."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise SimulationError(f"measure {name} failed or is missing")
        found[name] = float(match[1])
    return found
