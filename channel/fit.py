"""Channel parameter fit"""

import dataclasses
import sys

from scipy.optimize import brentq

from channel.network import far_end_crosstalk, insertion_loss
from channel.rlgc import LONG, SHORT, Coupling

STROBE = 6.4e9
LONG_LOSS = 8.0
SHORT_LOSS = 2.0
DATA_FEXT = -30.0
STROBE_FEXT = -40.0


def report(message):
    print(message, file=sys.stderr, flush=True)


def fit_skin(channel, loss):
    def error(value):
        return insertion_loss(dataclasses.replace(channel, skin_resistance=value), STROBE) - loss

    return brentq(error, 150, 450, xtol=0.01)


def fit_coupling(channel, field, source, receiver, target):
    """Scale a coupling, keeping its inductive to capacitive ratio, to meet target FEXT."""
    base = getattr(channel, field)

    def error(scale):
        coupling = Coupling(base.inductive * scale, base.capacitive * scale)
        changed = dataclasses.replace(channel, **{field: coupling})
        return far_end_crosstalk(changed, source, receiver, STROBE) - target

    scale = brentq(error, 0.2, 2, xtol=1e-4)
    return Coupling(base.inductive * scale, base.capacitive * scale)


def fit_length(channel, loss, low, high):
    def error(value):
        return insertion_loss(dataclasses.replace(channel, length=value), STROBE) - loss

    return brentq(error, low, high, xtol=1e-6)


def main():
    # Fit skin loss on the long channel
    report("fitting skin resistance to the long channel loss")
    skin = fit_skin(LONG, LONG_LOSS)
    long = dataclasses.replace(LONG, skin_resistance=skin)

    # Fit coupling to the FEXT targets
    report("fitting data and strobe coupling")
    data = fit_coupling(long, "data_coupling", "d2", "d3", DATA_FEXT)
    long = dataclasses.replace(long, data_coupling=data)
    strobe = fit_coupling(long, "strobe_coupling", "d3", "s", STROBE_FEXT)

    # Fit the short hop length on the same trace
    report("fitting the short hop length")
    short = dataclasses.replace(SHORT, skin_resistance=skin)
    length = fit_length(short, SHORT_LOSS, 0.8 * SHORT.length, 1.1 * SHORT.length)

    print(f"skin_resistance = {skin:.2f}")
    print(f"data_inductive = {data.inductive:.5f}")
    print(f"data_capacitive = {data.capacitive:.5f}")
    print(f"strobe_inductive = {strobe.inductive:.5f}")
    print(f"strobe_capacitive = {strobe.capacitive:.5f}")
    print(f"short_length = {length:.6f}")


if __name__ == "__main__":
    main()
