Offset bench clock buffer stall
===============================

The counting run of the ``offset`` bench at tt, with Gear integration and a
10 ps step limit, stopped with "timestep too small" at the input node of the
bench clock buffer (``xclk.a``), at 9.19 ns for seed 2. That node sits behind
the 50 ohm source resistor and carries only FinFET gates. Loading it with 1 fF
let seed 2 run through, but seed 1 then stopped at 9.49 ns at the same node.
The same seed 1 deck ran through with an 8 ps or a 5 ps step limit, and with
trapezoidal integration.

The bench loads the input of both clock buffers with 1 fF, and reruns a
stalled seed at 0.8 and then 0.5 times the step limit, because a stall at one
instant depends on the step history. In the recorded run at tt, seed 1 needed
the first rerun.
