Common-mode noise on the short channel from the time step
=========================================================

After the channel ladders were rebuilt with lossless lines between their lossy sections, the
``driver_cm`` bench stopped on the short channel at tt, ss_hot, ff_cold and ff_hot with "the common
mode still drifts at the end of the run". It had passed on the earlier ladders of LC sections. The
failure was repeated at tt with ``signoff sim signoff/ranzel.toml driver_cm --corner tt --out
build/signoff/cm2-dev-tt``. In the last 2.9 ns of that run the common mode at the pads moved by
1.02 mV, 10.4 % of its 9.8 mV excursion, against the 1 % that the check allows.

The movement was not the loop. The common mode at the pads and at the far pads carried a ring of about
1 mV peak to peak near 22.5 GHz, with a weaker part near 8.4 GHz. The ring started at 0.6 ns, before
the current step at 1 ns, while every source in the deck was still at its DC value. The same deck at a
1 ps step limit had no ring at the pads, at the far pads or at the termination's centre tap. Its tail
moved by 0.4 uV, and the step gave 9.99 % overshoot and 9.69 ns of settling, against 9.98 % on the
earlier ladders (``runs/blocks.txt``). With trapezoidal integration at 10 ps the noise grew to 8.8 mV.
The 100 ohm bench load, which has no line, showed no ring and gave 4.54 % and 7.51 ns at both 10 ps
and 1 ps.

The cause is the bench's time step against the ladder's line delays. The deck let ngspice take steps of
up to 10 ps, and the short ladder's shortest lines are 3.5 ps long (6.85 ps on the long ladder). When
a step is longer than a line's delay, ngspice has no stored wave at the delayed time and extrapolates
it from the line's last three points. The extrapolated wave enters the matrix as a fixed source,
outside the integration method, so Gear integration does not damp its error. The long ladder showed
the same effect, much weaker, as 9 uV of noise in its tail against 3.5 uV at 1 ps.

The bench now reads the ladder, finds its shortest line delay and keeps every step of a channel run
below 0.85 of it. That gives 2.99 ps on the short ladder and 5.82 ps on the long one, and the bench
load keeps its 10 ps limit. At tt, runs at 2 ps and 3 ps on the short channel and at 6 ps on the
long one match runs at 1 ps within 0.01 points of overshoot and 2 ps of settling time. The drift
check and the rows are unchanged. Over the five corners the bench now gives 60.7 to 105 degrees of phase
margin and at most 22.2 % overshoot (long channel, ss_hot). It takes 55 to 64 s of CPU a corner
(``build/signoff/cm2-a``, ``cm2-b`` and ``cm2-c``).

The lane benches step at 2 ps at most, which is below every line delay of both ladders. If you run a
ladder in a new bench, keep its steps below the ladder's shortest line delay in the same way.
