Strobe centring on a partial run
================================

The first ``strobe_centre`` measured the two samplers' offset from the first run of strobe codes open on
both samplers. Where one sampler's run began at code 0, its true opening edge lay outside the range, and
the logic took the common run's first code in its place. In the ``logic`` bench's case with the falling
eye 6 ps late, the sweep at trim 15 met such a run. The measured offset was -8 half codes against about
-17, the trim came out at 7 instead of 4 or 5, and the samplers stayed 5 ps apart.

An edge now counts only where a failing code lies beside it inside the range. The offset is taken from
both pairs of edges where both samplers' runs opened and closed inside the range, and otherwise from the
one pair that was seen. The same case now ends 1 ps apart at trim 5. The logic bench's two cases of a
falling eye 6 ps late and 7 ps early, and the harness test of a 6 ps offset, cover it.
