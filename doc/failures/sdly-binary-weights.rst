Binary weights of the strobe delay cell
=======================================

The first ``sdly`` had 17 groups of two loaded stages and one unloaded stage,
and one edge at a time stepped through the codes. A stage's added delay depends
on its neighbours: in a standalone chain at ss_hot a 14 fF element added
12.5 ps with both neighbours unloaded, 14.4 ps beside one loaded neighbour and
16.3 ps between two. The unloaded stage behind each group took this away
between groups, but not entirely. A delay composed from every group's delay
with all loads off and all on missed the delay at code 31 by 0.44 ps and at
code 32 by 0.41 ps at ss_hot, so the composed step from 31 to 32 was 3.13 ps
against 3.97 ps measured.

The cell now has one run of loaded stages for each bit, with an unloaded stage
between runs, and the bench times every run in all four states of itself and
the run ahead. That composition meets a direct run at code 31 within 0.03 ps
at ss_hot and 0.13 ps at ff_cold.

The first stage of each run is driven by an unloaded stage and weighs less than
the others, so it has a larger capacitor. The share of such first stages
differs from bit to bit, and their deficit differs from corner to corner, so the
step at code 31 to 32 moved with the corner. With the bit 5 stages 2 % heavier
the step was 4.45 ps at ss_cold and about 3.8 ps at ss_hot, and with them
unchanged it was 1.34 ps at ss_hot. With them 1 % heavier every step lies
between 2.9 and 3.9 ps at both slow corners.
