Delay steps at the code boundaries
==================================

The first 32-stage version of ``dly`` had floating capacitor plates behind the
off switches, held only by a 2 MΩ resistor to the node, and the binary
elements spread along the chain. The ``deskew`` bench at ss_hot gave a largest
step of 7.68 ps (code 31 to 32) and a smallest of −0.24 ps (code 15 to 16),
and the rising and falling delays of one code differed by up to 6.6 ps. A
plate that floats keeps the charge of its last on state, so an element switched
off under a high node pulls its plate below ground on the next falling edge
and loads that edge through its own switch.

Each plate is now tied to its node by a one-fin PMOS while the element is off,
and the binary elements sit together in stages 15 to 18 so that the bench can
run the 16 codes of one thermometer value as a train of edges.

The next runs showed that an element's weight depends on whether its
neighbouring stages are loaded. At ss_hot the step from code 15 to 16 was
−4.6 ps and the step from code 111 to 112 was 5.9 ps, because line 1 switches
on beside unloaded stages and line 7 has two pairs of adjacent elements. The
line 1 elements are now 1.89 fF and the line 7 elements 1.53 fF against 1.7 fF
for the others, which brought those two steps to 1.14 ps and 0.58 ps at ss_hot
and to 0.51 ps and 0.33 ps at ff_cold.

The same effect inside the binary stages is not solved. The b2 element weighs
about 2 ps more at ss_hot when the b3 pair beside it is on, and the b3 pair
weighs more than b2, b1 and b0 together. With b2 trimmed to 1.55 fF the largest
step at ss_hot is 6.06 ps (codes 39 to 40, and about 5.9 ps at every step onto
b3), so ``deskew_step`` is missed there. Moving b2 to stage 18 beside line 1
made it worse (6.54 ps from code 35 to 36). A fix has to make the binary
elements' neighbours independent of the code, for example with a fixed load on
the stages on either side of the binary group, and then trim b2 and b3 again.
