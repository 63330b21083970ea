"""Slew code of the termination-off mode"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

# The project's root goes ahead of benches/, whose model.py would shadow the model package.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane_parts  # noqa: E402
from model.figures import FigureError, StepResponses  # noqa: E402
from ranzel import measure, prbs, spice  # noqa: E402

UI = lane_parts.UI
MODE = "short_off"
CODES = range(8)
BITS = 200
# Ringing counts as died once the step stays within 1 % of its final value, read over the last 10 UI
SETTLE_TOLERANCE = 0.01
SETTLE_TAIL = 10 * UI


def best_code(eyes):
    """The slew code whose pad eye has the largest height times width, from {code: (height, width)}.

    An eye closed in height or width scores zero, and a tie goes to the lower code.
    """
    if not eyes:
        raise ValueError("no pad eye to choose from")
    scores = {}
    for code, (height, width) in eyes.items():
        for name, value in (("height", height), ("width", width)):
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                    or not np.isfinite(value):
                raise ValueError(f"the eye {name} at code {code} is not a number: {value!r}")
        scores[code] = max(height, 0.0) * max(width, 0.0)
    best = max(scores.values())
    if best <= 0:
        raise ValueError("the pad eye is closed at every code")
    return min(code for code, score in scores.items() if score == best)


def main():
    corner = spice.corner()
    folder = corner["folder"]
    spice.progress(f"slew codes of {MODE} at {corner['name']}")
    bits = prbs.prbs7(BITS)
    eyes, rows = {}, []
    for code in CODES:
        mode = dict(lane_parts.MODES[MODE], slew=code)
        responses, _, cpu = lane_parts.step_responses(corner, Path(folder) / f"code{code}", mode)
        steps = StepResponses(**responses)
        eye = lane_parts.model_pad_eye(SimpleNamespace(responses=steps), bits, BITS * UI)
        time = np.arange(steps.own.size) * steps.dt
        after = time >= steps.arrival()
        settled = measure.settling(time[after], steps.own[after], SETTLE_TOLERANCE * steps.own[-1], SETTLE_TAIL)
        edge = measure.edges(time, steps.own, 0.0, settled.final)
        rise = float(edge[0][0]) if len(edge[0]) else float("nan")
        eyes[code] = (eye.height, eye.width)
        rows.append((code, eye, settled, steps, rise, cpu))
        spice.progress(f"  code {code}: pad eye {eye.height * 1e3:.2f} mV, {eye.width:.4f} UI, step "
                       f"{settled.final * 1e3:.1f} mV, settled within 1 % {settled.time / UI:.1f} UI after arrival, "
                       f"{settled.tail_deviation * 1e3:.2f} mV over the last 10 UI, {cpu:.0f} CPU seconds")
    chosen = best_code(eyes)

    for code, eye, settled, steps, rise, _ in rows:
        print(f"eye_height_mv_{code} = {eye.height * 1e3:.2f}")
        print(f"eye_width_ui_{code} = {eye.width:.4f}")
        print(f"step_mv_{code} = {settled.final * 1e3:.2f}")
        print(f"settle_ui_{code} = {settled.time / UI:.2f}")
        print(f"window_left_ui_{code} = {(lane_parts.STEP_WINDOW * UI - steps.arrival() - settled.time) / UI:.2f}")
        print(f"tail_ringing_mv_{code} = {settled.tail_deviation * 1e3:.3f}")
        print(f"pad_step_rise_ps_{code} = {rise * 1e12:.2f}")
    print(f"best_code = {chosen}")
    print(f"mode_code = {lane_parts.MODES[MODE]['slew']}")
    print(f"cpu_s = {lane_parts.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, FigureError, ValueError) as error:
        print(f"slew bench failed: {error}".replace("=", " is "), file=sys.stderr)
        print(f"cpu_s = {lane_parts.cpu_seconds():.1f}", file=sys.stderr)
        sys.exit(1)
