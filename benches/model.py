"""Link model bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

# The project's root goes ahead of benches/, whose model.py would shadow the model package.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane_parts  # noqa: E402
from model import figures as model_figures  # noqa: E402
from model import tables, timing  # noqa: E402
from model.eye import BITS, BitEye  # noqa: E402
from model.figures import UI  # noqa: E402
from ranzel import prbs, spice, training  # noqa: E402

SEEDS = range(1, 21)
SKEW_SPREAD = 0.5
CELLS = ("bias", "predrv", "drv", "rxterm", "rxamp", "c2c", "dly", "sdly", "stbgate", "clkbuf", "clkdiv", "sampler",
         "deser")
GENERATORS = {
    "long": "benches/model.py, the link model bench (make tables copies its tables to tests/cases/tables)",
    "short": "benches/model.py --mode short, the link model bench on the short hop",
    "short_off": "benches/model.py --mode short_off, the link model bench on the short hop with the termination off",
}


def train_seeds(tables_folder, folder, seeds=SEEDS):
    """Training in Icarus over fixed skew seeds; returns {seed: (skews, result)}."""
    folder = Path(folder)
    image = training.compile_bench(folder)
    results = {}
    for seed in seeds:
        skews = training.random_skews(seed, SKEW_SPREAD)
        results[seed] = (skews, training.train(tables_folder, skews, seed, folder / f"seed{seed}", image=image))
    return results


def judge(found, written, results):
    """Each bit's residual skew and timing margin (UI) at every seed, checked against the harness's residual.

    A training that does not reach run leaves its bits at half a UI from their centres and
    with no margin, since no code was found for them.
    """
    rows = []
    for seed, (skews, result) in results.items():
        if not result.trained:
            rows.append({"seed": seed, "trained": False, "state": result.state, "cause": result.cause,
                         "residual": np.full(BITS, 0.5), "margin": np.full(BITS, -0.5)})
            continue
        residual = training.residuals(written, skews, result.codes, result.strobe_code, result.trim)
        ours = tables.residual_ui(written, result.codes, result.strobe_code, result.trim, skews)
        if not np.allclose(residual, ours, atol=1e-6):
            raise spice.SimulationError(f"seed {seed}: the harness and the model disagree on the residual")
        phases = timing.sampling_phases(written["data_delay"] * 1e-15, written["strobe_rise"] * 1e-15,
                                        written["strobe_fall"] * 1e-15, np.array(result.codes), result.strobe_code,
                                        result.trim, np.array(skews) * 1e-15)
        margin = timing.margins(phases, found.contours).min(axis=1) / UI
        rows.append({"seed": seed, "trained": True, "state": result.state, "cause": result.cause,
                     "residual": residual, "margin": margin, "codes": result.codes,
                     "strobe_code": result.strobe_code, "trim": result.trim})
    return rows


def worst(rows):
    """The largest residual, the smallest margin and the count of failed trainings over every seed."""
    if not rows:
        raise spice.SimulationError("no training was judged")
    return (max(float(row["residual"].max()) for row in rows), min(float(row["margin"].min()) for row in rows),
            sum(not row["trained"] for row in rows))


def bathtub_plot(figures, found, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.4))
    for bit in (0, 3, 1):
        eye = BitEye(figures, bit)
        rate = eye.worst_error(figures.offset)
        phase = (eye.phases * eye.dt - found.crossing) / UI
        axis.semilogy(phase, np.maximum(rate, 1e-30), label=f"D{bit}")
    axis.axhline(figures.target_ber, color="grey", linewidth=0.6)
    axis.set_ylim(1e-30, 1)
    axis.set_xlim(-0.25, 1.25)
    axis.set_xlabel("sampling phase at the pads from the data crossing (UI)")
    axis.set_ylabel("error probability, worst bit")
    axis.set_title(f"{figures.corner}: decision level {figures.offset * 1e3:.0f} mV, "
                   f"{figures.jitter_rms * 1e12:.0f} ps rms jitter, {figures.noise_rms * 1e3:.0f} mV rms noise",
                   fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def trace_plot(result, seed, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = result.trace
    if not trace:
        raise spice.SimulationError(f"seed {seed} left no training trace")
    steps = [entry["step"] for entry in trace]
    figure, (codes, errors) = plt.subplots(2, 1, figsize=(7.0, 4.6), sharex=True)
    for bit in range(BITS):
        codes.step(steps, [entry["codes"][bit] for entry in trace], where="post", linewidth=0.8, label=f"D{bit}")
    codes.step(steps, [entry["strobe_code"] for entry in trace], where="post", color="black", linewidth=1.2,
               label="strobe")
    codes.step(steps, [entry["trim"] for entry in trace], where="post", color="grey", linestyle="--", label="trim")
    codes.set_ylabel("code")
    codes.legend(fontsize=6, ncol=1, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    for bit in range(BITS):
        errors.step(steps, [entry["errors"][bit] for entry in trace], where="post", linewidth=0.8)
    errors.set_ylabel("errors")
    errors.set_xlabel("training step")
    codes.set_title(f"training at {corner}, skew seed {seed}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=sorted(lane_parts.MODES), default="long")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="skew seeds from 1 (a check uses 20)")
    arguments = parser.parse_args()
    mode = lane_parts.MODES[arguments.mode]
    corner = spice.corner()
    folder = corner["folder"]
    netlist = corner["netlist"].read_text().lower()
    missing = [cell for cell in CELLS if f".subckt {cell} " not in netlist]
    if missing:
        raise spice.SimulationError(f"the netlist holds no {', '.join(missing)}")
    spice.progress(f"model {arguments.mode} at {corner['name']}")

    # Run the blocks and make the figures
    figures, _, record = lane_parts.corner_figures(corner, folder, mode)
    model_figures.save(figures, folder / "figures.npz")

    # Write the tables
    found, written = lane_parts.model_tables(figures, folder, GENERATORS[arguments.mode])
    spice.progress(f"tables written to {folder / 'tables'}")

    # Train over the skew seeds
    seeds = range(1, arguments.seeds + 1)
    spice.progress(f"training in Icarus over {len(seeds)} skew seeds of +-{SKEW_SPREAD} UI")
    results = train_seeds(folder / "tables", folder / "training", seeds)
    rows = judge(found, written, results)
    for row in rows:
        cause = "" if row["trained"] else f" ({row['cause']})"
        spice.progress(f"  seed {row['seed']}: {row['state']}{cause}, residual {row['residual'].max():.4f} UI, "
                       f"margin {row['margin'].min():.4f} UI")

    # Plot the bathtub and the first seed's training
    bathtub_plot(figures, found, folder / "bathtub.png")
    trace_plot(results[seeds[0]][1], seeds[0], corner["name"], folder / "training_trace.png")

    # Report
    residual, margin, failed = worst(rows)
    eye = lane_parts.model_pad_eye(figures, prbs.prbs7(200), 200 * UI)
    print(f"residual_skew_ui = {residual:.4f}")
    print(f"timing_margin_ui = {margin:.4f}")
    print(f"trainings_failed = {failed}")
    print(f"seeds = {len(rows)}")
    print(f"cpu_s = {lane_parts.cpu_seconds():.1f}")
    print(f"pad_eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"pad_eye_width_ui = {eye.width:.4f}")
    print(f"window_min_ui = {found.windows[..., 1].min() / UI:.4f}")
    print(f"contour_min_ui = {found.contours[..., 1].min() / UI:.4f}")
    print(f"data_delay_first_ps = {figures.data_delay[0] * 1e12:.2f}")
    print(f"data_delay_last_ps = {figures.data_delay[-1] * 1e12:.2f}")
    print(f"deskew_step_max_ps = {np.diff(figures.data_delay).max() * 1e12:.3f}")
    print(f"strobe_rise_ps = {record['path']['strobe_rise'] * 1e12:.2f}")
    print(f"strobe_fall_ps = {record['path']['strobe_fall'] * 1e12:.2f}")
    print(f"strobe_range_ps = {np.ptp(figures.strobe_rise[:, lane_parts.TRIM_MIDDLE]) * 1e12:.2f}")
    print(f"trim_range_ps = {np.ptp(figures.strobe_rise[32] - figures.strobe_fall[32]) * 1e12:.2f}")
    print(f"strobe_offset_shift_ps = {found.strobe.offset_shift * 1e12:.3f}")
    print(f"strobe_crosstalk_jitter_ps = {found.strobe.crosstalk_jitter * 1e12:.3f}")
    print(f"amplifier_gain = {figures.amplifier_gain:.3f}")
    print(f"data_pwd_ps = {figures.data_pwd * 1e12:.3f}")
    print(f"strobe_dce_ps = {figures.strobe_dce * 1e12:.3f}")
    print(f"aperture_ps = {record['aperture_ps']:.2f}")
    print(f"sampler_lag_ps = {record['sampler_lag_ps']:.2f}")
    for name, value in record.items():
        if name.startswith("cpu_"):
            print(f"{name}_s = {value:.1f}")
    spice.progress("assumed: 1 ps rms jitter and 1 mV rms noise, Gaussian; offset 12 mV, pulse-width distortion "
                   "6 ps and duty-cycle error 5 ps at their limits; timing margin is an estimate")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, model_figures.FigureError, tables.TableError, training.BenchError,
            training.TableError, ValueError) as error:
        print(f"model bench failed: {error}".replace("=", " is "), file=sys.stderr)
        print(f"cpu_s = {lane_parts.cpu_seconds():.1f}", file=sys.stderr)
        sys.exit(1)
