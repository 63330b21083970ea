Falling-edge bit lost in the deser's retime flop
================================================

The lane on transistors read 23 errors in 128 bits at ss_hot (``signoff sim`` of ``lane_long`` into
build/signoff/lane2-final-long-ss_hot). Every error lies on a bit of the falling-edge sampler, and each
reads the bit that this sampler took two UI earlier. At both samplers' sampling instants the sampler
input is open from 17 ps before to 25 ps after, with the full 0.66 V swing, so the decisions are right
and the bits are lost behind the sampler.

An 8 ns rerun of the same deck with the deser's nodes probed (build/signoff/lane2-diag2-ss_hot) shows
where. The falling-edge sampler decides 33 to 37 ps after clkb rises, and its buffered output ``oddin``
crosses mid-rail 19 to 22 ps before the next rising clk edge. At the deser, clk and clkb take about
55 ps from 10 to 90 % at ss_hot, so the master of the odd retime flop is open only while clk dips
below about 0.4 V. Its 1-fin pass gates raise the master node to 0.41 V by the time they close, short
of its inverter's threshold, and the keeper pulls it back to the old value.

The lane first trained on tables that carry the strobe's offset and duty-cycle error at their limits.
The trim then came out at 0, the end of its range, and clkb rose 69 ps before the next clk edge in
place of about 78 ps. That lost mostly rising bits, 22 at ss_hot and 17 at ss_cold. The
lane now trains on tables of its own strobe, with no mismatch, and the trim comes out at 6 or 7. That
cleared ss_cold, but ss_hot keeps its errors with ``oddin`` 20 ps ahead of clk.

The deser now retimes the odd bit in a latch that is open while clk is high, as the failure note
"Odd-bit retiming flop short of setup time at ss_hot" describes. With it the lane reads 0 errors in
128 bits at ss_hot at the same codes (build/signoff/lane2-latch-long-ss_hot). It also reads 0 errors
at tt and ss_cold with it (build/signoff/lane2-latch-long-tt, -ss_cold), and at ff_cold and ff_hot in one
run (build/signoff/int-lane-ff). Note that the runs with the flop also had a trial self-biased c2c, since
withdrawn, so the latch runs differ from them in c2c as well as in the retime.
