"""Reset test: every output of the logic known after reset, with the gate closed and the word clock stopped"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ranzel import training  # noqa: E402

TESTBENCH = ROOT / "benches" / "reset_tb.sv"
FIGURE = re.compile(r"^(unknown_outputs|outputs_checked) (\d+)$", re.M)


def figures(log):
    """Both figures, each printed exactly once by the testbench."""
    found = FIGURE.findall(log)
    names = [name for name, _ in found]
    if sorted(names) != ["outputs_checked", "unknown_outputs"]:
        raise training.BenchError(f"the testbench printed {names}, not each figure once")
    return {name: int(value) for name, value in found}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    training.progress("reset: compiling the RTL and testbench")
    image = training.compile_bench(folder, TESTBENCH)

    # Run and keep the log
    training.progress("reset: power-up reset, then a reset after a run, word clock stopped both times")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "reset.log").write_text(log)
    if done.returncode != 0:
        raise training.BenchError(f"vvp exited with {done.returncode}")
    for line in log.splitlines():
        if line.startswith("reset_tb:"):
            training.progress("  " + line)

    values = figures(log)
    print(f"unknown_outputs = {values['unknown_outputs']}")
    print(f"outputs_checked = {values['outputs_checked']}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (training.BenchError, OSError) as error:
        print(f"reset test failed: {error}".replace("=", " is "), file=sys.stderr)
        sys.exit(1)
