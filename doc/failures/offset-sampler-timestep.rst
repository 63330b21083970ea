Offset bench sampler sweep stalls
=================================

The clocked sweep of the ``offset`` bench at tt holds ten data slices with
both samplers running at 6.4 GHz. With a 2.5 ps step limit and trapezoidal
integration it stopped with "timestep too small" at 7.66 ns after 13 minutes
of CPU, and a shorter sweep stopped at 0.47 ns. Loading the clock buffer
input with 1 fF and switching to Gear integration moved the stall to 0.70 ns.
Every time ngspice named the input node of the bench clock buffer
(``xclk.a``). The bench now reruns a stalled deck at a 1 ps step limit.

The bench is also far over its budget of about two CPU minutes. The data
converter sweep takes about three minutes of CPU, and the clocked sweep
about 1.7 minutes for every nanosecond at 2.5 ps, mostly in the ten delay
lines. The clocked sweep has not yet completed at tt. To bring the bench
to its budget, you can clock fewer slices in each deck, or drive each
sampler from a delay line that keeps only its input and output stages. A
threshold shift inside the line moves a rail-to-rail edge in time and does
not move the decision level.
