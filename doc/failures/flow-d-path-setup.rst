The d path at the slow library
==============================

In the first run of the stock flow (``make flow``, work folder ``build/flow``), with the provisional
arrival window of d (380 to 430 ps at the slow corner, 330 to 390 ps at the fast one), the routed block
missed setup at the slow library by 6.4 ps on ``rdclk``. The worst path ran from ``d[44]`` through an
input buffer, the checker's XOR of the new bit against bits 6 and 7 before it and the OR of the flags into
``even_flag`` of lane 5's ``prbs_check``. The bit-slip shift from ``d[56]`` into ``word[127]`` met setup by
only 6.8 ps. Both paths take d straight from the pins through five or six gates in the half period after
its latest change, and the slow corner's 104 ps of clock tree latency at the capture registers was all
that held them close to zero. Those figures came from an OpenSTA session with the slow library alone,
the extracted SPEF and the committed constraints, the session that the flow bench now runs. Its setup
report is kept as ``tests/cases/flow/setup_slow.rpt``, since the run's folder was reused. The
synthesis could not help, because Yosys and ABC see no input delay.

``word_deser`` now registers the group taken on the rising edge (``second``) and holds the falling
edge's group beside it (``held``), so ``window``, the shift and the checkers' flags see registers only.
The word then comes one ``rdclk`` cycle (1.25 ns) later: the latency probe (``tests/test_latency.py``)
gives five ``rdclk`` edges from the taking edge to the word for slips 0 to 7 and four for slips 8 to 15,
two more than before. With the change the flow bench
(``signoff sim signoff/ranzel.toml flow --corner tt --out build/signoff/flow-bench``) gave a worst
``rdclk`` setup slack of 246.8 ps at the slow library, from ``d[16]`` into its new register. The logic
bench and the reset test pass as before (75 cases, no failure, the same residuals at tt, ss_hot and
ff_cold, and 0 of 351 outputs unknown), and the ``word_sync_reset`` fault patch was rewritten for the new
registers and still leaves the 128 word bits unknown. On the transistors, the long-channel lane at ss_hot
(``signoff sim signoff/ranzel.toml lane_long --corner ss_hot --out build/signoff/flow-lane``) gave a
latency of 4.7692 ns against the row's 5 ns, 1.2497 ns more than the 3.5195 ns of the CI run in
``runs/ci.txt``.
