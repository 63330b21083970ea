Clock-pin charge read high at long time steps
=============================================

The ``capture`` bench took the clock-pin charge as the integral of the positive part of each pin
current. At ff_cold the sampler pin charge came out at 0.355 fC a cycle with 5 ps steps and 0.368 fC
with 8 ps steps, against 0.301 fC in a run with 1 ps steps. At tt all three agreed within 1 %.

The trapezoidal rule rings on the pin currents from one time point to the next when the steps are
long against the edges, and clipping the current at zero counts every positive half of that ringing
as charge. The ringing carries no net charge.

The bench now integrates the whole current and takes the swing of that integral over each period of
the line (one strobe period for the sampler clocks, two for c2 and four for c4). Over the same three
runs at ff_cold the sampler pin charge is 0.292, 0.289 and 0.287 fC, and at tt 0.229, 0.229 and
0.227 fC. The far-end loads of the clock lines come from the same figure.
