Driver fast edge over 22 ps at ss_hot with junction areas
=========================================================

Once every transistor carried its junction areas, the ``driver`` bench gave a
fastest-code edge of 22.9 ps at ss_hot against the limit of 22 ps, and 22.8 ps
at the crossing of ss_hot with fast passives. Before, it was 18.5 ps. Only the
rising differential edge was slow. Its falling edge was 17.5 ps.

The predriver's data inverter drove the gn pull-up and pull-down, 88 fins of
gate, from 8 fins, so db switched 17 ps after d while the pass gate put d on
dt after 7 ps. On a rising edge gp fell on time and gn rose late, both
switches stayed on for 29 ps, and the steering finished late. The added drain
junctions of the slew switches and the driver switches slowed both gates a
little more.

The inverter now has 14 fins. At ss_hot with code 0 the two edges are 19.6
and 19.9 ps in a single-code run. With 12 fins they were 20.3 and 19.3 ps,
and with 16 fins 19.1 and 20.5 ps. The whole ``driver`` bench at every corner
is recorded in ``runs/blocks.txt``.
