Run time of the lane's block runs
=================================

The ``lane_long``, ``lane_short``, ``model`` and ``model_short`` benches all start with the same block
runs, from which the model takes its figures. In the ``model`` bench at tt they took 109 CPU s, 59 of
them the path run through the channel, and training and tables 18 s more (the run before the change
in the last table). Three things in them cost time without adding to a figure.

Most operating points cost more than they should. Those of the decoder and the strobe delay cell failed
plain Newton, then dynamic and true gmin stepping, before source stepping found them. At tt the
decoder's took 5935 iterations and the strobe delay cell's 2353, more than their transients, and the tap
multiplexer's 720 in dynamic gmin stepping. The lane and the path run, whose operating points are taken
with this die's supplies at 0 V, took 141 to 308 iterations at tt, ss_hot and ff_hot, 234 and 705 at
ff_cold, 1375 and 1740 on the short hop at tt, and about 3100 at ss_cold, where gmin stepping fails
again. At ss_cold that was about 50 CPU s in the lane and 30 to 40 s in the path run.

These runs now find their operating points by source stepping alone, with ngspice's transient operating
point deselected (``optran 1 0 1 0 1u 0`` in the control section), which took 171, 174 and 319
iterations for the decoder, delay cell and multiplexer at tt, 248 for the lane and the path run at tt,
about 80 at ss_hot and ff_hot, 266 and 237 on the short hop and 618 and 330 at ss_cold. Where source
stepping alone fails, as it did in a scratch deck of the lane at ff_cold, it fails within about 200
iterations, and the run is repeated with ngspice's whole ladder, which the bench reports. The circuits
have one operating point each (this die is unpowered in the lane and the path run), and the waveforms of
the decoder and the delay cell came out identical to the last digit, those of the multiplexer within
0.2 µV, and the path run's delays within 0.00001 ps.

PWL sources set a breakpoint at each corner, after which ngspice cuts the step to a tenth. They added
13 % to the path run's time points, 29 % to the sampler's, and 11 to 14 % to those of the fine section and
the multiplexer. These runs now use behavioural sources that interpolate their points in time, as the
lane's transient already did. At tt the path run took 1239 time points in place of 1405, the sampler run
2975 in place of 3830.

The strobe delay cell's run went on to 0.8 ns, while its last probe crosses at 0.51 ns at ss_hot. It now
stops at 0.65 ns.

Against the same bench before the change, the figures that feed the model and the lane moved as follows
(``build/signoff/before-model-tt``, ``before-lane-ss_hot`` and ``before-model-ss_cold`` against
``build/signoff/cpu-model-tt``, ``cpu-lane-ss_hot`` and ``cpu-model-ss_cold``, schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
   * - Data path delay, largest change over the 128 codes (ps)
     - 0.11
     - 0.09
     - 0.12
   * - Strobe rise and fall delays, largest change over every code and trim (ps)
     - 0.26, 0.35
     - 0.18, 0.16
     - 0.36, 0.17
   * - Sampler aperture (ps)
     - 0.08 to 0.06
     - 0.10 to 0.10
     - 0.09 to 0.08
   * - Sampler lag (ps)
     - 8.45 to 8.40
     - 10.02 to 9.96
     - 8.43 to 8.43
   * - Amplifier gain
     - 8.885 to 8.870
     - 6.395 to 6.375
     - 6.394 to 6.394
   * - Own step response, largest change (mV)
     - 0.15 of 263
     - 0.18 of 275
     - 0.19 of 207

Every delay stays within 0.5 ps of the run before. The model's residual skew and timing margin at tt
went from 0.0745 to 0.0752 UI and from -0.0143 to -0.0120 UI, and at ss_cold from 0.0761 to 0.0754 UI
and -0.4421 to -0.4407 UI. The lane's predicted phase at ss_hot went from 0.4238 to 0.4236 UI.

The ``model`` bench before and after the change, each run as ``signoff sim signoff/ranzel.toml model
--corner C`` at the same time as the other, the run before on a copy of the tree before the change, took
the CPU seconds below (run folders ``build/signoff/pair2-model-tt`` and ``pair2-model-ss_cold`` of the
tree after it, model on the schematic's block runs). The clock-pin load, step and trim runs did not
change, and their spread shows how much the load of the machine moved the figures.

.. list-table::
   :header-rows: 1

   * - Part
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
   * - Clock-pin loads
     - 7.9
     - 10.6
     - 6.3
     - 8.2
   * - Step responses
     - 11.6
     - 13.2
     - 9.2
     - 12.5
   * - Strobe delay cell
     - 7.8
     - 2.4
     - 6.4
     - 2.5
   * - Clock buffer trims
     - 9.1
     - 11.9
     - 10.3
     - 9.7
   * - Decoder
     - 7.1
     - 2.1
     - 2.0
     - 1.7
   * - Fine section
     - 1.3
     - 1.1
     - 1.3
     - 1.3
   * - Tap multiplexer
     - 3.3
     - 2.0
     - 2.4
     - 2.6
   * - Sampler
     - 2.0
     - 1.6
     - 2.2
     - 1.6
   * - Path run
     - 58.8
     - 54.0
     - 116.3
     - 71.3
   * - Whole bench
     - 126.6
     - 117.5
     - 175.4
     - 131.9

Tried and not kept:

- Behavioural sources in the clock-pin load run. Without the breakpoints, trap rang from point to point
  on the ammeters' currents, about 6 µA each way, and the positive charge a cycle on clk came out at
  1.105 fC against 0.336 fC. That run keeps its PWL sources.
- Behavioural sources as first written. ngspice extends the last segment of a behavioural PWL past its
  last point, so the fine-section run, whose input ends on a falling edge, drove its input on below
  0 V and read 13 extra crossings. Every behavioural source now holds its last value with a point a
  second later.
- Behavioural sources in the strobe delay run. They saved 12 of its 421 time points, but its segment
  delays, composed with the path run's, moved the strobe delay table at ff_cold by up to 0.60 ps at
  some codes against the run before, over the 0.5 ps that a change of step may move a delay. That run
  keeps its PWL sources, and the table then moved by at most 0.45 ps.
- Behavioural sources in the decoder run, whose step limit is 20 ps. At ff_cold the time step
  stalled at 2.4 ns on the inverter of code bit 4, so the decoder keeps its PWL sources.
- Source stepping alone with ngspice's transient operating point left armed (``gminsteps=0``). Where
  source stepping failed, in the path run at ff_cold, ngspice went on to a transient operating point
  of 10 µs and ran for over 5 minutes.
- Seeding the far side with ``.nodeset`` from the step run's operating point. It took the path run at
  ss_cold from 3186 to 230 iterations but the lane from 3094 to 6539.
- Looser Newton tolerances on the path run at tt (``reltol=2e-3``, or ``vntol=1e-5`` with
  ``abstol=1e-10``). They cut its iterations by 2 %, from 5369 to 5272 and 5247, and left the delays
  within 0.01 ps.
- Device bypass (``bypass=1``). The kit's OSDI models do not use it, and the strobe delay run took the
  same iterations and time.
- A 3 or 4 ps step limit on the step run. It cut its time points to 2249 and 1690 from 3369, but the own
  response moved up to 0.93 and 2.5 mV and the amplifier gain from 8.870 to 8.914 and 8.616, more than
  the 0.15 mV and 0.015 that the other changes moved them.
