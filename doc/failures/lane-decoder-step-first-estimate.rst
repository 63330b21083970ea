Decoder run stalled at the first estimate of the wire loads
===========================================================

The first run of ``make wireload-leg FACTOR=1`` on the merged driver and termination stopped the
``lane_long``, ``model`` and ``model_short`` benches at ff_cold before any figure: the run of the deskew
cell's decoder alone, which the three benches make to read the select nets of every coarse code, ended in
"Timestep too small" at 3.63 ns, on the output of the decoder's c4 input inverter, with its 20 ps step
limit (schematic, run folder ``build/signoff/wireload-1-first``, first leg's output kept as
``runs/wireload-1-first.txt``). The same run passes at twice the wire loads at every corner, and passed at
the first estimate before ``dly`` was rebuilt.

The report generator refuses a leg with a failed run, so ``doc/wire_loads.rst`` could not be written from
that leg.

The decoder run now repeats once with a 2 ps step limit when ngspice reports a collapsed time step, and
keeps its 20 ps limit otherwise, so no run that passed changes. With the repeat, ``model`` at ff_cold
at the first estimate read the decoder in 19.0 CPU seconds and finished (``signoff sim
signoff/ranzel.toml model -D wireload=1 --corner ff_cold --out build/signoff/dec-fix-model``, residual
skew 0.0502 UI), and the first leg was run again whole.
