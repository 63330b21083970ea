"""Threshold mismatch for ngspice netlists"""

import re

SIGMA = 0.015
TRANSISTOR = re.compile(r"^(\s*N\S*\s[^;]*?\b[np]mos_\w+\b[^;]*?\bnfin=)(\{[^}]*\}|[0-9]+)([^;]*)(;.*)?$", re.IGNORECASE)


def with_mismatch(netlist, sigma=SIGMA):
    """The netlist with a threshold shift drawn for every transistor instance.

    The shift is agauss with sigma for a device of up to 2 fins and sigma * sqrt(2/nfin) for a wider
    one, as the area law gives for parallel units. ngspice draws it anew for each instance of a
    subcircuit, from the deck's .option seed, so a fixed seed gives a fixed draw.
    """
    lines, count = [], 0
    for line in netlist.splitlines():
        match = TRANSISTOR.match(line)
        if match and "delvtrand" not in line.lower():
            fins = match[2][1:-1] if match[2].startswith("{") else match[2]
            shift = f" delvtrand={{agauss(0, {sigma:g}*sqrt(2/max({fins}, 2)), 1)}}"
            line = match[1] + match[2] + match[3].rstrip() + shift + (" " + match[4] if match[4] else "")
            count += 1
        lines.append(line)
    if count == 0:
        raise ValueError("no transistor found to draw mismatch for")
    return "\n".join(lines) + "\n", count


def seed_option(seed):
    """The option line that fixes the draw.

    ngspice keeps the first .option seed it reads, and the corner header already sets one, so this
    line must come before the header.
    """
    if int(seed) < 1:
        raise ValueError(f"seed {seed} must be a positive integer")
    return f".option seed={int(seed)}"
