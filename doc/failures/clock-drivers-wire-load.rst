Clock lines too slow at doubled wire loads
==========================================

``clkbuf`` drives the clk and clkb lines to the 16 sampler clock pins, and the line drivers of
``clkdiv`` drive c2, c2b, c4 and c4b to the eight deser blocks. Each line crosses the nine slices as
nine 25 um sections. At twice the first estimate of the wire loads a line carries 90 fF of wire instead
of 45 fF, and three rows that the first estimate met then failed (the first run of ``make wireload-leg FACTOR=2``, on the cells of commit d7c2434, whose run folder the later legs replaced, schematic).

.. list-table::
   :header-rows: 1

   * - Row
     - ss_hot
     - ss_cold
     - First estimate, worst corner
   * - capture_errors, of 128 bits
     - 26
     - 10
     - 0
   * - clocking_divider_errors
     - 4
     - 3
     - 0
   * - strobe_dce, worst of ten seeds
     - 5.753 ps
     - 4.22 ps
     - 3.25 ps (ss_hot)

Cause
-----

The divider's line drivers had 12 fins on each side. In the ``clocking`` bench at ss_hot, c2 and c2b
swung only between about 0.08 and 0.44 V on a 0.665 V supply, and c4 between 0.03 and 0.58 V. The first
c2 pulse after reset release was 43 ps wide, so the bench counted one and three clk edges between
rising c2 and c2b edges. c2b and c4b started from 0 V and crossed half supply only at 0.140 and 0.146
ns, after the bench's 0.1 ns settling time, and were counted as edges in reset. At the first estimate
the same driver gave c2 edges of 110 ps (20 to 80 %) at ss_hot.

The buffer's last stage had 40 n-fins and 47 p-fins. At the sampler pins clk rose in 58.5 ps and fell
in 51.3 ps at ss_hot, against 33.0 and 28.8 ps at the first estimate, and swung from 0.07 to 0.55 V.
The samplers' clock to q grew from 36.7 to 66.2 ps, and clk against clkb skew from 3.1 to 8.6 ps. The
strobe's duty-cycle error at the pins rose from 3.25 to 5.75 ps with mismatch, and from 0.26 to 0.49 ps
with none.

Doubling both drivers brought the clk edges back to 34 and 29 ps and removed the divider errors. The
``capture`` bench still read 14 errors at ss_hot, every one on d1, d3, d5 or d7, the bits of the
rising-edge sampler. The samplers' own nets carry twice the wire too. A decision on a bit that differs
from the bit before it now settles 46 to 51 ps after clk, and any other decision 31 to 35 ps after it,
where every decision had settled within 36.7 ps at the first estimate. Probes inside the deser showed
the even bit reaching the c2 flops as little as 23.0 ps ahead of the c2 crossing, against 41.7 ps at
the first estimate with the old cells.

Fix
---

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Before
     - After
   * - ``clkbuf``
     - Xp4, Xn4 (line driver)
     - 40 n, 47 p
     - 80 n, 94 p
   * - ``clkbuf``
     - Xp3, Xn3
     - 16 n, 20 p
     - 32 n, 40 p
   * - ``clkbuf``
     - Xp2, Xn2; Xhold2p, Xhold2n
     - 16; 4
     - 20; 5
   * - ``clkbuf``
     - Trim elements, each plus the wire
     - 0.546, 1.116, 2.227, 4.469 fF; 4, 6, 10, 20 fins
     - 1.063, 2.100, 4.147, 8.277 fF; 8, 12, 20, 40 fins
   * - ``clkbuf``
     - Always-on element on n3
     - 0.38 fF, 1 fin
     - 0.76 fF, 2 fins
   * - ``clkdiv``
     - Line drivers Xyt, Xyb
     - 12 n, 12 p
     - 32 n, 40 p
   * - ``clkdiv``
     - Stages ahead of them
     - 3 fins, 1-fin hold pair
     - 3 n and 4 p with a 2-fin hold pair, two delay stages of 3 n and 4 p, a taper of 6 n and 8 p and of 14 n and 18 p

Doubling Xp3 halves the delay that each trim element adds on p3, so the elements doubled and were set
again from the steps that the doubled buffer measured at ss_hot. The stronger hold pair in the divider
brings c2b's edges within 6 ps of c2's at ss_hot, where a 1-fin pair left them 11 ps apart.

The two delay stages are there on purpose. With the four-stage taper alone and a 1-fin hold pair, c2
reached the deser 107 to 113 ps after rising clk at ss_hot and the ``capture`` bench read 1 error, with
30.4 ps of setup for the even bit. With the delay stages c2 arrives 127 to 135 ps after rising clk, the
even bit has 50.8 ps of setup, and the odd bit still changes 72.8 ps after the c2 crossing at the
least. At ff_cold the figures are 28.8 ps and 113.1 ps.

Results
-------

Every figure below is from ``signoff sim`` at the sign-off wire loads on the schematic, in run folders
``build/signoff/clock-capture``, ``build/signoff/clock-clocking`` and ``build/signoff/clock-mismatch``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Capture errors, of 128 bits
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Sampler clock to q
     - 30.7 ps
     - 51.1 ps
     - 41.8 ps
     - 23.6 ps
     - 24.7 ps
   * - Deser output change to rdclk edge
     - 235.4 ps
     - 211.5 ps
     - 215.8 ps
     - 257.2 ps
     - 250.5 ps
   * - Divider errors; runt pulses
     - 0; 0
     - 0; 0
     - 0; 0
     - 0; 0
     - 0; 0
   * - Clock skew; duty-cycle error
     - 1.78; 2.49 ps
     - 3.33; 3.61 ps
     - 2.54; 3.01 ps
     - 1.28; 1.94 ps
     - 1.27; 1.92 ps
   * - Strobe duty-cycle error, worst of ten seeds; no mismatch
     - 1.809; 0.146 ps
     - 3.496; 0.254 ps
     - 2.667; 0.144 ps
     - not run
     - not run

The ``capture`` bench took 83 to 121 CPU s a corner, the ``clocking`` bench 47 to 68 s and the
``mismatch`` bench 350 to 367 s. The data path's pulse-width distortion in the ``mismatch`` bench is
unchanged, at 4.63 ps worst (ss_hot). The supply of ``clkbuf`` and ``clkdiv`` draws 1.51 mW at tt in
the ``capture`` bench instead of 1.13 mW, about 0.004 pJ more a data bit when shared over eight bits.

The trim part of the ``deskew`` bench, run alone on each corner's netlist from
that first run with the new cells in place, steps clk against clkb by 1.04 to 1.11 ps at
ss_hot over -8.55 to +7.45 ps, and by 0.96 to 1.01 ps at ss_cold over -7.97 to +6.99 ps. The rising
edges step by 0.97 to 1.14 ps and 0.94 to 1.06 ps. At tt the steps are 0.67 to 0.71 ps over -5.53 to
+4.85 ps, and at ff_cold 0.40 to 0.45 ps over -3.37 to +2.93 ps. At the first estimate of the wire
loads (``build/signoff/clock-capture-1x`` and ``build/signoff/clock-clocking-1x``) the ``capture``
bench reads 0 errors at ss_hot with c2 101 to 109 ps after rising clk, and the ``clocking`` bench shows
no divider error, 1.95 ps of skew and 2.22 ps of duty-cycle error.
