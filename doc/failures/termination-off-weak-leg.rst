Weak leg of the termination-off mode closed the eye at 2 × 200 Ω
================================================================

The first plan for the termination-off mode kept a switched leg of 2 × 200 Ω at each receiver pad as the
DC load, with the driver's current cut to a quarter so that the DC swing stayed at 250 mVppd. On the short
hop the driver has no source termination and reflects near +1, so the receiver's leg sets how fast the
echoes die, and a weak leg lets them pile up into the next bits.

A plain ngspice run of the short channel (``build/channel/short.sp``) with ideal differential current
sources of 20 ps edges, no source termination, 200 PRBS7 bits and the current set for 250 mVppd at DC
gave these eyes at D3's pads (run folder ``build/legs``, 12 bits skipped). An earlier run of the same kind
gave 227, 105, 37 and 6 mV.

.. list-table::
   :header-rows: 1

   * - Leg at each pad
     - Eye height
     - Eye width
   * - 2 × 50 Ω (terminated)
     - 229.1 mV
     - 0.817 UI
   * - 2 × 100 Ω
     - 104.9 mV
     - 0.753 UI
   * - 2 × 150 Ω
     - 34.4 mV
     - 0.543 UI
   * - 2 × 200 Ω
     - −2.6 mV, closed
     - 0

At 2 × 200 Ω the reflection off the receiver is 0.6, and with +1 at the driver each echo returns 1.8 UI
later at 60 % of the one before, so the eye closes even with ideal sources.

The mode now keeps 2 × 100 Ω (reflection 0.33) and runs the driver at half current, 1.25 mA in the tail and
0.625 mA in each sink. The pad eye is then about 105 mV with ideal sources, and 123.67 mV and 0.809 UI in
the model at slew code 0 with the transistor driver and termination (``runs/slew_off.txt``, rerun on the
merged cells).
