Lane start-up from rest
=======================

The first lane deck started every node at 0 V with ramped supplies, as the block benches do. The far
die's driver did not swing: its bias and common-mode loop charge 200 fF and 600 fF from a few µA, so the
tail and the sink gates took several nanoseconds to settle, longer than the run's bring-up. An operating
point of the whole lane did not converge either, because of the latches on this die, and a run that preset
the far side from a separate operating point with ``.ic`` failed too: the kit's models do not take node
initial conditions on their inner nodes, and ngspice ran out of memory under KLU when an initial condition
named a node between two inductors of the channel.

The lane now solves an operating point with this die's supplies at 0 V, which converges in seconds with
the far die, channel and terminations at their rest state, and then ramps this die's supplies up in 60 ps.
The terminations run from a supply that is on from the start, so the channel sees its load in the
operating point. The first lane also ran at a 1 ps step limit, because at 2.5 ps ngspice stopped with "timestep
too small" after 4 to 6 ns at tt.

The lane now runs at a 2 ps limit with trap. Its pattern sources are behavioural sources that
interpolate the pattern in time, because a PWL source sets a breakpoint at every corner and ngspice
cuts the step to a tenth after each one: in a 2 ns lane transient at tt the PWL sources took 1294 time
points and the behavioural ones 1020. Over the whole 15 ns run at tt on the committed cells, the 2 ps
limit took 7527 time points and 736 s of CPU against 15026 and 1244 s at 1 ps, with no rejected time
point in either. Against the 1 ps run the errors (none in 128 bits), the pad eye (86.45 against
86.51 mV, 0.715 UI), the energy (0.228 pJ/bit), the measured sampling phase (0.3 ps apart) and the
latency (1.3 ps apart) all held.
