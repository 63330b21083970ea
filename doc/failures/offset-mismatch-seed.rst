Offset bench mismatch seed
==========================

The mismatch writer draws every threshold shift in ngspice from the deck's
``.option seed``, and the offset bench first placed that option after the
corner header, as the writer's description asks. A test deck of three
mismatched inverters at tt gave the same three output voltages with the seed
option set to 1, 2 and 3 after the header. ngspice keeps the first seed option
in a deck, and the corner header that signoff writes already holds
``.option seed=1``, so every seed would have drawn the same mismatch. With the
option ahead of the header include the three decks gave different voltages.

The ``offset`` and ``rxfe_offset`` benches now put the seed option on the line
after the title, ahead of the header. The ``offset`` bench also fails when two
seeds give the same amplifier output at the start of the ramp, and a test holds
the option ahead of the header.
