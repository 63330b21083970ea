Strobe pulses lost at thermometer steps
=======================================

The ``deskew`` bench steps the code across every thermometer boundary with a
6.4 GHz clock running through the cell, and also moves the code by one whole
unit (15 to 31, 31 to 47 and so on) to reach the next boundary. At ss_hot the
32-stage cell lost one output pulse at most steps that switch a thermometer
line on: the moves from 47 upwards and the boundary steps 79 to 80, 95 to 96
and 111 to 112. No pulse was lost at the steps down (16 to 15 and so on), and
no extra pulse or runt was seen. The lost pulse shows at the output as a high
phase of about 210 to 250 ps, so one low phase disappeared in the chain.

Two changes were tried at ss_hot, counting over all 20 steps, and neither
removed the loss. With one-fin line drivers, so that the switches turn on
slowly, 17 pulses were missing. With four-fin thermometer drivers and
three-high first stages on the binary lines, so that the binary and decoded
lines switch together, 16 were missing.

The loss is still open. With the cell as it stands, the bench counts 5 missing
pulses at the boundary steps and 10 at the moves at ss_hot, 4 and 6 at
ss_cold, and none at tt, ff_cold or ff_hot. A switch that turns on under a high
node pulls its plate from the node's level to ground, and at the slow corners
each stage has little margin left for a 78 ps phase, which is where the next
attempt should look.
