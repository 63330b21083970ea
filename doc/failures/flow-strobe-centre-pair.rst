Strobe centring's pair search at the slow library
================================================

The first routed block missed setup on ``clk`` at the slow library by 361.1 ps, after the flow's own
timing repair. The path ran from the pair counter of ``strobe_centre`` through the selection of an even
and an odd run, the difference of their edges, the magnitude of the gap and its comparison with the best
pair into ``best_gap``, ``best_size``, ``best_even``, ``best_odd`` and ``best_both``, about 1.55 ns of
logic in one 1.25 ns period. The strobe code taken from the best pair in the last step missed by 44.0 ps
too, through the selection of the pair's edges, their sums and the rounding of the quarter code. Both
figures came from an OpenSTA session with the slow library alone on the routed block and its SPEF, in
the first run of ``make flow``, and the setup report with the first is kept as
``tests/cases/flow/setup_slow.rpt``.

The pair search now registers each candidate's gap, validity and runs, and compares the registered
candidate with the best one a cycle later. The counter runs to 17, so the search takes 18 cycles in place
of 16, and the last compare reaches the best pair before centring leaves the search. The strobe code
from the best pair is registered every cycle and read at the end of centring, which comes at least two
cycles after the last change of the best pair. The choice of pair is the same as before, because the
candidates are compared in the same order. The logic bench, run after this change and the one to
``word_deser``, gave the same residuals at tt, ss_hot and ff_cold as before them (75 cases, no failure).
The flow bench (``signoff sim signoff/ranzel.toml flow --corner tt --out build/signoff/flow-bench``) then
met setup on ``clk`` at the slow library with 76.8 ps to spare.
