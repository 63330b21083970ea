"""Channel ladders and loss plot"""

import sys
from pathlib import Path

import numpy as np

from channel import network, spice
from channel.rlgc import CHANNELS, LONG, SHORT

ROOT = Path(__file__).resolve().parent.parent
LADDERS = ROOT / "build" / "channel"
PLOT = ROOT / "doc" / "img" / "channel_loss.png"
STROBE = 6.4e9


def report(message):
    print(message, file=sys.stderr, flush=True)


def write_ladders(folder=LADDERS):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for channel in CHANNELS.values():
        text = spice.ladder(channel)
        path = folder / f"{channel.name}.sp"
        path.write_text(text)
        report(f"wrote {path.relative_to(ROOT)}, {spice.element_count(text)} elements")
        paths.append(path)
    return paths


def write_plot(path=PLOT):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(50e6, 20e9, 400)
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=90)

    # Insertion loss of both channels
    for channel, colour in ((LONG, "tab:blue"), (SHORT, "tab:orange")):
        report(f"computing {channel.name} SDD21")
        loss = network.decibels(network.sdd(channel, frequency))
        axes.plot(frequency / 1e9, loss, color=colour, label=f"{channel.name} SDD21 (D3)")
        marker = network.decibels(network.sdd(channel, STROBE))[0]
        axes.plot([STROBE / 1e9], [marker], "o", color=colour)
        axes.annotate(f"{marker:.2f} dB", (STROBE / 1e9, marker), textcoords="offset points",
                      xytext=(6, 4), fontsize=8)

    # Crosstalk of the long channel
    report("computing long channel FEXT")
    for source, receiver, style in (("d2", "d3", "--"), ("d3", "s", ":")):
        fext = network.decibels(network.sdd(LONG, frequency, source, receiver))
        axes.plot(frequency / 1e9, fext, "k" + style,
                  label=f"long FEXT {source.upper()} to {receiver.upper()}")

    axes.axvline(STROBE / 1e9, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB, 100 Ohm differential")
    axes.set_xlim(0, 20)
    axes.set_ylim(-80, 1)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    report(f"wrote {path.relative_to(ROOT)}, {path.stat().st_size // 1024} kB")


def main():
    write_ladders()
    write_plot()
    for channel in CHANNELS.values():
        print(f"{channel.name}_loss_db = {network.insertion_loss(channel):.3f}")
    print(f"long_fext_data_db = {network.far_end_crosstalk(LONG, 'd2', 'd3'):.2f}")
    print(f"long_fext_strobe_db = {network.far_end_crosstalk(LONG, 'd3', 's'):.2f}")


if __name__ == "__main__":
    main()
