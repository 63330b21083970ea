Mismatch bench runs
===================

The ``mismatch`` bench runs the data path through ``dly`` and the strobe path to the sampler pins once
with no mismatch and once for each of ten seeds. Three ways to make its 22 runs cheaper did not work,
and a shorter strobe run needed a longer reading.

One deck that holds the data path once for each of several seeds costs more than the separate decks. Two
copies in one deck at tt took the same 342 time points and 1341 Newton iterations as one copy (1336), and
13.8 and 16.5 CPU seconds in two runs, against 5.3 to 6.6 s for one copy alone (``build/scratch/mtt``,
schematic). ngspice also draws every copy from the deck's one seed, so such a deck would no longer hold
the draws of seeds 1 to 10. Each seed keeps its own deck.

A 4 ps step limit reads the data path's pulse widths up to 0.8 ps off. At tt it read the widest width
error with no mismatch as 0.82 ps against 0.031 ps at 1 ps, and seed 4 as 3.29 ps against 2.77 ps. At
3 ps the two came out 0.043 and 2.80 ps (``build/scratch/mtt``, schematic), so the data runs take 3 ps.

With their shorter stop the strobe runs at first still read 1.6 periods, and the worst seed at ss_hot
came out 0.11 ps lower than before (3.385 against 3.496 ps, ``signoff sim signoff/ranzel.toml mismatch --corner
ss_hot --out build/signoff/bcpu-try1-mismatch-ss_hot``, schematic). A 2.2 ns run of seed 6 there showed
why (``build/scratch/sshot/drift``). The sampling intervals repeat over two strobe periods, at -3.50,
+3.36, -3.31 and +3.42 ps, most likely through the first stage of the gate's counter, which the strobe
toggles every period, and 1.6 periods hold three of the four. The earlier reading had held the worst of them by the
position of its window alone. Each strobe run now finds where its own regular train of edges began at
the pins and reads the two periods that start a period later, which hold four whole intervals.

A 3 ps step limit on the strobe runs lets their error beat with the time grid, and they keep 2 ps
(``doc/failures/strobe-bench-runs.rst``).
