Deskew sweep read codes before their loads settled
==================================================

The first sweep of the coarse-and-fine ``dly`` at ss_hot stopped with "a code's rising and falling
delays differ by 0.83 ps". The first edge after each coarse step from code 96 up came 0.7 to 0.8 ps
early against the second. The same sweep read the steps from code 5 to 6 and from 6 to 7 in every
coarse value as 1.3 ps and 4.8 ps, so the largest step looked like 4.84 ps against 4.5 ps.

With each code held for 200 ps before its edges, the cell gives 150.04, 152.92 and 156.22 ps at codes
5, 6 and 7 at ss_hot, steps of 2.88 and 3.30 ps, and its largest step over codes 0 to 8 is 3.40 ps.
The sweep was wrong, not the cell. A switched load that turns on pulls its node by charge sharing,
and the stage takes some tens of picoseconds to restore it. The sweep launched the edge that measures
code 6 only 10 ps after the bit 2 change had ended, counted to that edge's earliest entry at ff_cold.
At each coarse step the sweep also returned the fine bits to the first code together with the coarse
bits, just ahead of the first measured edge.

Runs that held codes 2 and 6, 5 and 7, and 0 and 1 at ss_hot and launched the edge at several times
after the change set the waits. An edge launched 30 ps after bit 2 turns on reads within 0.05 ps of
the settled delay, and one launched with the change reads 0.9 ps early. Counted to the next edge's
earliest entry at ff_cold, a change of bit 2 must end 50 ps before it, of bit 1 30 ps and of bit 0
10 ps. The sweep now keeps those waits, and at a coarse step it returns the fine bits as soon as the
last measured edge has left the fine stages. This lengthens the sweep from 22.97 to 24.57 ns. At
ss_hot the rising and falling delays of each checked code now agree within 0.26 ps, and the largest
step is 3.36 ps, from code 75, close to the held-code runs (``signoff sim signoff/ranzel.toml deskew
--corner ss_hot``, schematic).

The sweep has since taken its waits from a timing run at each corner, and the settling times are now
counted to the next edge's entry at that corner rather than at ff_cold, at 30, 45 and 55 ps for bits 0,
1 and 2 (``doc/failures/deskew-corner-waits.rst``).
