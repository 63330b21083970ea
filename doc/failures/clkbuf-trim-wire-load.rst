Clock buffer trim steps uneven at doubled wire loads
====================================================

At twice the first estimate of the wire loads, the deskew bench's trim part gave steps of 0.72 to
1.53 ps at ss_hot (the first run of ``make wireload-leg FACTOR=2``, on the cells of commit d7c2434, whose run folder the later legs replaced, schematic), against at most 1.2 ps at the slow corners
in the timing budget, where the first estimate had given 1.11 to 1.19 ps. The largest step was the one
from trim 7 to trim 8, where the heaviest element turns on as the three lighter ones turn off.

An element that is off ties its plate to the node, so the node still carries the plate's wire and its
switch's junction. That load does not scale with the element's weight, and doubling the wire moved
the light elements' weights further from binary than the heavy one's. Adding the wire back to every
element's capacitor (``c={0.613f+cwire}`` and so on) overshot: steps 0.84 to 1.22 ps at ss_hot, the
lightest element now the heaviest per unit. The four capacitors were then set from the weights that
run measured, to 0.546, 1.116, 2.227 and 4.469 fF plus the wire, at the sign-off loads.

The trim part alone at ss_hot and ss_cold with doubled wire loads (the deskew bench's ``trim_figures``
on the corner's netlists, schematic) now steps 0.98 to 1.10 ps and 0.93 to 1.00 ps, and the rising
edges, on which the samplers fire, 0.94 to 1.17 ps. The span is -8.55 to +7.34 ps at ss_hot and -7.86
to +6.79 ps at ss_cold, a little under the 16 ps of the first estimate. At the first estimate of the
wire loads the lightest element is now light, so its steps are less even there.
