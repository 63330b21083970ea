Driver bench operating point
============================

The first ``driver`` bench placed eight predrivers in one deck. At ss_cold and
ff_cold ngspice did not find the operating point: gmin and source stepping
both failed, and the node voltages went to NaN. A deck with one predriver
converged and a deck with two did not, with or without the slew capacitors.
Setting ``rshunt=1e9`` with ``itl1=1000`` cured those two corners, but a later
run failed in the same way in the PRBS deck at ff_hot and in the long-channel
deck of ``driver_cm`` at tt, while ``rshunt=1e8`` and ``1e10`` both passed.

Both benches now set ``.options rshunt=1e9 noopiter``. The plain Newton start
from all-zero node voltages is skipped, and ngspice goes straight to gmin
stepping. With these options the operating point of every deck of both benches
converged at all five corners. The 1 Gohm shunts change no printed figure.
A deck that holds several predrivers (the lane, for example) may need the
same options.
