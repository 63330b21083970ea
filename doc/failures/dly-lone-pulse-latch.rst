Lone pulses through the deskew cell's output latch
==================================================

The output latch of ``dly`` set only while both selections passed a high tap and reset only while both
of the other polarity's did, so a lone pulse had its width less the spacing of the two selected taps to
flip it. The hold lines were added so that the selection holding the later tap moves the latch alone in
steady state. This note records the versions that were tried on the way and what each one lost. All
figures are from the schematic at ss_hot, from the single-pulse part of the ``deskew`` bench run on a
scratch netlist with one code at a time (``build/scratch`` of this work, not kept), unless a run folder
is named.

Before the change, the single-pulse part of the ``deskew`` bench, run on the old cell from a copy of the
previous commit with the new bench (``signoff sim signoff/ranzel.toml deskew --corner ss_hot --out
build/signoff/base-pulse-ss_hot``), passed the 50 ps pulses, the widest sent, at every code, 29 ps wide
at code 127, and lost or cut short every 46 ps pulse.

Attempts
--------

Bypass beside the later selection's device, next to the latch node
   A hold device in parallel with the other selection's device in each stack. Steady state then set and
   reset on the same tap of the two chains at the same moment, and the reset, which goes through one
   more inverter, let go about 20 ps after the set began. The two fought, the latch node's 20-80 % edge
   grew to 24.5 ps against the 20 ps of ``dly_edge``, and the delay at code 63 rose by 4 ps.

A cut device in the hold branch of each reset stack, gated by the latch's own set selection
   No more fight, and the delay fell back to that of the old cell within 0.05 ps. Lone pulses of 40 ps
   were still lost. The earlier selection, whose tap carries its own copy of the pulse, kept switching
   the devices of the plain stacks, which shared charge with the latch node, and the set stack of two
   3-fin PMOS moved the latch node by only 0.3 V in the 35 ps that a set lasted.

The other selection's output forced on, with its NOR's pull-up switched off
   This keeps the stacks static, but the switch in series with the NOR's three stacks slowed the
   selection's release edge to 39.6 ps.

A cut on every reset stack, gated by both set selections
   A lone 0 then reset one latch only through the release of the other chain's selection, and that
   release is a runt for a narrow pulse (0.53 V at its peak for a 40 ps pulse), so the cut stayed half
   on and the latch node dipped to 0.23 V and came back.

What limits the pulse
---------------------

Each chain carries a lone pulse as a high pulse at some nodes and a low pulse at others, and the two
chains carry it the opposite way. The converter's outputs and the first inverter of each chain already
make one chain's copy about 5 ps narrower than the other's (31.9 ps and 36.7 ps at the first node for a
35 ps source pulse), and the fine stages with all four loads on, at fine code 7, lose a 35 ps pulse on
the narrower copy before the first tap. A 40 ps pulse on the wider copy still shrinks to 25 ps at the
last tap. The latch needs both chains' copies, so at codes 63 and 127 the chains, not the latch, set the
narrowest pulse. Stronger PMOS in the fine and coarse stages (10 fins against 8 NMOS) brought the two
copies within 3 to 4 ps of each other, but a 36 ps pulse still did not reach the last tap at code 127,
and that change would move every delay and step of the line, so it was not taken.

Fix
---

The latch keeps its two stacks of each kind and gains one 3-fin hold device beside the other
selection's device in one set stack and one reset stack, on the side away from the latch node. The hold
lines come from c3 through a stacked NMOS discharging a 6 or 7 fF plate, as the enable lines fall, and
two inverters, so they follow the enable lines over the corners. The NAND and NOR of the selections,
the turn inverters and the latch were made stronger so that a narrower pulse still swings fully, and
every stage edge stays under 20 ps. With this cell the narrowest pulse at ss_hot is 46 ps at codes 63,
64 and 127 and 42 ps at codes 0 and 10 (``build/signoff/dly-deskew``). The figures at every corner are in the
Ranzel datasheet, Deskew delay line.
