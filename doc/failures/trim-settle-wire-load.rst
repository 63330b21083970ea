Clock buffer trims read before they settled, at doubled wire loads
===================================================================

With every wire load doubled, ``lane_long`` lost 40 of 128 bits at ss_hot and 32 at ss_cold
(the first run of ``make wireload-leg FACTOR=2``, on the cells of commit d7c2434, whose run folder the later legs replaced, schematic, 188 bits simulated
a corner). The logic had trained the trim to 0, the end of its range, at both slow corners, and the
lane measured the rising-edge sampler 0.13 UI ahead of the falling-edge one where the model had
predicted them 0.02 UI apart.

The model's trim tables were wrong, not the buffer. The block run that builds them steps the trim
through 0, 1, 2, 4, 8 and 15 while a clock runs, and composes every trim from trim 0 and the trims of
one bit. At 0.15 fF each trim was held for two strobe periods and the composition missed the measured
trim 15 by 0.21 ps. At 0.3 fF the same run missed it by 3.19 ps, and its clk delays went 49.8, 49.4,
49.7 and 50.5 ps for trims 0, 1, 2 and 4, out of order. A trim load that switches in starts from its
floating level, and with twice the wire on that node it takes three periods to settle.

The same run at ss_hot with the trim held for 3, 4 and 5 periods composed with 0.38, 0.15 and 0.12 ps
of error, and with 4 periods clk rises monotonically from 49.0 to 56.4 ps over the 16 trims and clkb
falls from 56.8 to 49.6 ps. The run now holds each trim for four periods (23 CPU s in place of 14 at
ss_hot), and a composition error over 1 ps fails it, so a table that does not add up is never trained
on. The logic's sequencer waits its settle count (16 cycles of the 800 MHz word clock unless set
otherwise, 128 strobe periods) after each strobe step before it counts errors, so training on the
transistors would not see the slow settling.

The deskew bench's trim part also held each trim for two periods. It now holds four, which moved its
largest step at ss_hot by 0.12 ps with the same cell. Its uneven steps at these loads had another
cause, in the cell (doc/failures/clkbuf-trim-wire-load.rst).
