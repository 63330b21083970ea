Receiver duty-cycle error at ss_hot with fast passives
======================================================

At the crossing of ss_hot with rscale 0.8 and cscale 0.9 (``make crossed``, ``runs/crossed.txt``) the
``rxfe`` bench gives a duty-cycle error of 3.97 ps and an edge spread of 4.02 ps on each converter
output, against 2 ps for c2c with no mismatch and 4 ps for the amplifier and converter together in the
timing budget. The other three crossings give 0.47 to 1.09 ps.

With rscale 0.8 the termination is 82 ohm and the amplifier's load resistors are a fifth below nominal,
so the pad swing falls to 86.7 mVppd and the amplifier's gain to 12.7 dB, while its output common mode
is 0.439 V. At ss_hot with rscale 1.2 the same bench gave 16.7 dB and 0.424 V. The converter then sees
a smaller and higher swing, and its rising and falling thresholds sit at different points of the
slower edges.

This is not mended. rxamp and c2c are held by their own benches at the locked corners, and the crossing
stands in ``signoff/pending`` as crossed-rxfe.
