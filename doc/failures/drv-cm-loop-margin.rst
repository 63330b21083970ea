Driver common-mode loop on the 10 cm line
=========================================

The first common-mode loop was compensated by 500 fF from the amplifier
output (the sink gates) to ground. On the ``driver_cm`` bench at tt it had
80 degrees of phase margin with the 100 ohm bench load, but only 48 degrees
on the short channel and 23 degrees on the long one. The line adds about
25 pF to the pads' common mode, which moves the pad pole down to about
15 MHz, and the common mode rang with a period of about 16 ns after a
current step.

A Miller capacitor from the sensed common mode to the sink gates cured the
margin, but 1 pF left a slow pole-zero pair, so the common mode took 15 to
25 ns to settle. At ss_hot the amplifier's 2-fin PMOS load also ran its output
device at 0.19 V, which cut the loop gain to 14 and left the common mode
14 mV above its target. That read as 65 % overshoot on the long channel,
because the slow tail crossed the final value.

The loop now uses 500 fF of Miller capacitance and 100 fF to ground, and the
amplifier load has 16 fins, so its diode sits near the sink-gate voltage at
every corner. Over the five corners and three loads the bench now gives 62 to
102 degrees of phase margin and at most 19 % overshoot (long channel, ss_hot),
and the common mode settles within 18 ns.
