Deskew sweep waits from the corner's own timing
===============================================

The third attempt at the ``deskew`` bench's CPU time took the sweep's waits from the corner itself. The
waits had come from tables shared by every corner, with the earliest entries and tap arrivals of ff_cold
and the latest exits and outputs of ss_hot, so every corner swept for 24.57 ns. The bench now begins with
a timing run at the corner, an edge at code 0 and one at code 15 with the odd and then the even
selection moving, 1.3 ns at a 3 ps step limit, and builds the sweep from what it measures.

The first version kept the settling times of the fine bits (10, 30 and 50 ps for bits 0, 1 and 2,
counted to the next edge's entry) and counted an enable on at 80 % of the supply and off at 0.3 V. At
ss_hot it swept for 21.16 ns and then stopped with "a code's rising and falling delays differ by 0.56 ps",
at the first codes of the odd coarse values. It also read code 3 of every coarse value about 0.85 ps
early, so that its largest step came out at 4.06 ps against 3.40 ps before (``signoff sim
signoff/ranzel.toml deskew --corner ss_hot --out build/signoff/bcpu-try1-deskew-ss_hot``, schematic).

Both waits had been short all along, and the tables hid it. The settling times had been counted to the
entry at ff_cold, so the old sweep gave bits 0, 1 and 2 about 42, 58 and 69 ps before the real entry of
the next edge at ss_hot. An old enable at 0.3 V, 45 % of the supply at ss_hot, still passes part of its
tap. The old sweep reached the old tap 194 and 215 ps after its first two odd coarse steps at ss_hot,
with the enable still near 20 % of the supply, and read the two edges of those codes 0.22 and 0.21 ps
apart. From the third odd step on it arrived after 239 ps or more, past 10 %, and read them within
0.05 ps of each other.

Runs that hold every code for 250 ps and give the enables 450 ps set the new waits. Against them, at
codes 0 to 23 at ss_hot (``build/scratch/held/ss_hot``, schematic), the sweep read the codes and the steps
within these margins.

.. list-table::
   :header-rows: 1

   * - Waits for bits 0, 1, 2 (ps)
     - Codes (ps)
     - Steps (ps)
   * - 10, 20, 30
     - 2.35
     - 1.89
   * - 20, 30, 40
     - 0.89
     - 0.41
   * - 30, 45, 55
     - 0.37
     - 0.23
   * - 45, 60, 70
     - 0.30
     - 0.22
   * - the old tables
     - 0.35
     - 0.23

Part of each margin is the held run's own, because its edges come 300 ps apart where the sweep's follow
each other by 80 to 130 ps. The sweep now waits 30, 45 and 55 ps from the end of a fine change to the
next edge's entry at the corner, and counts an enable on at 90 % and off at 10 % of the supply. With
these it swept ss_hot in 23.25 ns, tt in 20.02 ns and ff_cold in 18.29 ns, read every row within 0.11 ps
of the old sweep, and its two edges of a code agreed within 0.33, 0.06 and 0.12 ps (run folders
``build/signoff/bcpu-try2-deskew-ss_hot``, ``-tt`` and ``-ff_cold``, schematic). The 0.33 ps at ss_hot is
the cell's own, at code 7 of each coarse value, where the held run's two edges differ by 0.43 to 0.46 ps.
Against a 1 ps run of the same sweep, its 2 ps steps read the fine steps within 0.03 ps at ss_hot and
0.08 ps at ff_cold, and the coarse boundary steps 0.07 to 0.10 ps and 0.12 to 0.23 ps high
(``build/scratch/ref``).
