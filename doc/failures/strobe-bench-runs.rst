Strobe delay bench runs
=======================

The first ``sdly_figures`` stepped the code between isolated edges through one
cell, keeping several edges in flight where only the last runs switched. A
sweep of all 64 codes took 11 ns of transient and 196 CPU seconds at ss_hot,
and an edge that followed the one before it closely left up to 2 ps earlier
than one after a long gap, so the steps alternated by as much.

The bench now passes one edge through five cells at fixed codes and composes
every code from them. Its first version started from an operating point, which
took gmin and then source stepping: 39 of its 61 CPU seconds at ff_cold went to
it. Guessing every stage's level with ``.nodeset`` made it slower. The deck now
starts with ``uic`` from every stage's settled level and launches the edge after
120 ps, when the composed delay at code 31 has come within 0.03 ps of its value
from a late launch.

A longer step limit does not pay. With 4 ps instead of 2 ps the bit weights
moved by up to 0.4 ps and the largest step by 0.2 ps at ss_hot, and the
strobe's sampling-interval error at tt came out 0.3 ps low (1.5 ps against
1.8 ps, and 1.85 ps with a 1 ps limit). With 6 ps it was 1.5 ps high. Every
strobe run therefore keeps the 2 ps limit.

A 3 ps limit on sources that set no breakpoints was tried again for the duty-cycle runs of the
``mismatch`` bench. One reading of seed 6 at tt came out 1.859 ps against 1.814 ps at 1 ps, but a 2 ns
run showed the sampling intervals of that seed drifting from 1.73 to 1.94 ps, where at 2 ps they repeat
between 1.76 and 1.84 ps over 3.4 ns (``build/scratch/stt2`` and ``build/scratch/stt3``, schematic). A
period is 52 steps of 3 ps and a quarter, so the time points slide past the edges and the error beats
with them. The duty-cycle runs keep 2 ps, with the sources that set no breakpoints.
