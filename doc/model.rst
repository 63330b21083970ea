Link model
==========

The link model is a NumPy statistical eye of all eight data bits, built at each corner from transistor
runs of the lane's own blocks at that corner. It gives you three things: the eye at the receiver pads
for an exact bit pattern, which the transistor lane checks it against; the delay and eye tables that the
logic bench trains on in Icarus; and, after that training, the residual skew of every bit and an estimate
of the timing margin at a bit error rate of 1e-12. The model lives in ``model/``, the block runs that feed
it in ``benches/lane_parts.py``, and the ``model`` bench that runs both in ``benches/model.py``.

The bench models the long channel at slew code 0 by default. With ``--mode short`` (the ``model_short``
bench) it builds the same figures on the short hop's channel at slew code 1, the code that the short-hop
lane uses, and trains on those tables. With ``--mode short_off`` (the ``model_short_off`` bench) its step
and path runs have the termination off, the receivers' 2 × 100 Ω weak legs on and the drivers at half
current, at slew code 0, so its pulse responses hold the echoes of both unterminated ends. The model itself
is the same in every mode. In that mode the step settles within 1 % of its final value 8.5 UI after it
arrives, 31.6 UI before the end of the 42 UI window (``runs/slew_off.txt``, tt, schematic step runs).

Every figure it prints is from the model, made from schematic netlists (no layout). A rate from it is an
estimate that assumes Gaussian jitter of 1 ps rms and Gaussian noise of 1 mV rms at the pads.

How it works
------------

Eye at the pads
~~~~~~~~~~~~~~~

A transistor run sends one step on D3 and, separately, one on D2 from the lane's bench aggressor source,
and records the differential voltage at the receiver pads of D3, D2 and the strobe. Each response is kept
for 42 UI from its launch, which is at least 32 UI after the step arrives, so the echo off the
unterminated driver (about 14 UI later) is inside it. The pad waveform of a bit sending bits *b* is the
superposition

    v(t) = v0(b[0]) + Σ\ :sub:`k` (b[k] − b[k−1]) s(t − k UI)

with *s* the step response, held at its last value after the window, and the line held at its first bit
before the pattern starts. Crosstalk adds the same sum over each aggressor's bits with its own step
response. ``model.eye.pad_eye`` folds that waveform with ``ranzel.measure.eye``, the measurement of the
transistor lane, so both eye heights use one definition over the same bits.

Statistical eye
~~~~~~~~~~~~~~~

For the timing margin each bit sends PRBS7, period 127. The pulse response p(t) = s(t) − s(t − UI) gives
the voltage y[m, φ] of every bit *m* of the period at every phase φ. The channel couples only facing
conductors of neighbouring pairs, so D0 and D7 have one data neighbour, D3 and D4 have one data neighbour
and the guarded strobe, and the other bits have two data neighbours. The D3-to-D2 response stands for
every data neighbour and the D3-to-strobe response for the strobe's coupling both ways.

A neighbour's data is random and its skew free, so each neighbour is taken at the phase where its cursors
add up to the most, and the distribution of its pull is the convolution of one two-point distribution a
cursor. Added to the Gaussian noise, this gives the distribution of the disturbance Z, and a bit errs at
phase φ with probability

    P[m, φ] = F\ :sub:`Z`\ (v\ :sub:`th` − y[m, φ]) for a 1, and 1 − F\ :sub:`Z`\ (v\ :sub:`th` − y[m, φ]) for a 0,

averaged over a Gaussian jitter of the sampling instant. The 1e-12 contour is where no bit of the
pattern errs more often than 1e-12 (for noise alone, 7.03 sigma). The decision level v\ :sub:`th` is the
receiver's offset of 12 mV. The window that training sees is the same contour at 1e-3, about the lowest
rate that one training step can see, since it counts errors over 64 cycles, 512 bits a sampler.

Timing at the samplers
~~~~~~~~~~~~~~~~~~~~~~

Both windows are moved from the pads to the sampler. The delay tables run from pad crossing to sampler
crossing, so a window measured from the pads' 1010 crossing is the same window measured from the data
crossing at the sampler input. Each window then loses the data path's pulse-width distortion, the
sampler's aperture and twice the strobe's crosstalk jitter, half on each side, and moves earlier by the
sampler's lag (its sampling instant lies that far behind the clock crossing), because the tables hold
windows of the clock's phase.

The strobe tables are the measured ones with the mismatch figures at their limits. The duty-cycle error
(clkb's firing less clk's, at the reference code and the middle trim) is raised to 5 ps with the sign it
has, and the strobe receiver's 12 mV offset moves one edge by offset / slew at the strobe's pad crossing
and the other the opposite way, in the direction that adds to it.

Training, residual skew and timing margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench writes the tables, then runs the RTL in Icarus through ``ranzel.training.train`` for each of 20
fixed seeds of ±0.5 UI random skew per bit. Each bit's sampling phase for an edge is

    p = (strobe delay[code, trim] − skew − data delay[bit, deskew code]) mod UI

A bit's residual is the larger over its two samplers of \|p − window centre\|, in UI, and
``residual_skew_ui`` is the worst bit over all seeds. A bit's timing margin is twice the distance from *p*
to the nearer end of its 1e-12 window (negative outside it), and ``timing_margin_ui`` is the worst bit and
sampler over all seeds. A training that does not reach the run state counts as a residual of 0.5 UI for
every bit.

With the offset and the duty-cycle error at their limits, the reference bit's two samplers fire up to
about 14 ps apart at the nominal trim, which at ss_cold is more than the bit's training window. Strobe
centring in the logic finds each sampler's own run of passing codes and pairs the two closest runs, so it
trains although the two windows do not overlap there.

Inputs at a corner
------------------

Every input comes from a block run that the same bench makes at the corner. The lane bench calls the same
function, ``lane_parts.corner_figures``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Block run
   * - Clock-pin charge of a bit (samplers and deser), for the far end of the clock lines
     - ``clock_loads``: one bit's samplers and deser behind the divider
   * - Step responses at the pads, the amplifier's gain at the crossing
     - ``step_responses``: far-die drivers, the long channel, terminations and D3's and the strobe's
       amplifiers and converters
   * - Pad-to-sampler delay of D3 at deskew code 64, pad-to-clock-pin delays of the strobe at code 32 and
       trim 32, every probed node of both delay cells
     - ``path_delays``: far die, channel, D3's slice (its deser as its clock-pin charge) and the strobe
       slice with the lane's clock lines, each pad driven by the channel's own waveform, with the settled
       read below
   * - Strobe delay at every code
     - ``strobe_segments`` at code 31, with the path run at code 32: each switched group's delay with its
       loads on and off
   * - Trim of the clock buffer
     - ``trim_delays``: trims 0, 1, 2, 4, 8, 16, 32 and 63 under a running clock, each held four strobe
       periods, the rest composed from the single bits' weights and a term in the square of the code
       fitted to trim 63, because each side's delay grows less than in proportion to its load; trim 42
       as a check that fails the run if the composition misses it by over 1 ps
   * - Deskew delay at every code
     - ``decoder_selects``, ``fine_delays`` and ``select_positions``: the taps each coarse code selects,
       the fine section at every fine code, and one tap multiplexer's delay from each input position;
       the taps, multiplexers and joins themselves come from the path run
   * - Sampler aperture and lag
     - ``sampler_window``: a vernier of 1-UI pulses against the clock
   * - Offset, data pulse-width distortion, strobe duty-cycle error with mismatch
     - not simulated here; their limits (12 mV, 6 ps, 5 ps) are used, since they need ten mismatch seeds

The path run sends a 3-UI pause and then a landmark pulse two bits wide, and traces every delay from the
landmark's rising edge. A lone 1 after the pause reaches the last taps of ``dly`` as a runt on the short
hop at the slow corners and vanishes, which would pair each crossing with a later one. The pause also
moves the strobe path's delay for about four strobe cycles, so the delays are read from the ninth
crossing after the landmark on, and the run fails unless at least two settled crossings of each sense
come through (``doc/failures/model-path-settling.rst``).

A delay at any code is the path run's delay at its reference code plus the change that the smaller runs
give between the two codes. The deskew change adds the fine section's change to the change of the later
of the two taps that the coarse code selects; each multiplexer keeps the delay measured in the path run,
moved by the difference between its two input positions, and each join keeps its measured delay.

Running it
----------

Run the bench at one corner while you work::

    signoff sim signoff/ranzel.toml model --corner tt --out build/signoff/model-dev

Run ``model_short`` in the same way for the short hop. Its command is ``python3 benches/model.py --mode
short``.

Its run folder holds ``figures.npz`` (every input, readable with ``model.figures.load``), ``tables/``,
``bathtub.png``, ``training_trace.png`` and a folder of each block run. ``make tables`` runs the bench at
tt, ss_hot and ff_cold, copies their tables to ``tests/cases/tables/<corner>/`` for the logic bench, the
ss_hot bathtub to ``doc/img/bathtub_ss_hot.png`` and the tt training trace to
``doc/img/training_trace.png``, and records what it printed in ``runs/model.txt``.

Outputs
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``residual_skew_ui``
     - worst bit's distance from its eye centre after training, over 20 skew seeds
   * - ``timing_margin_ui``
     - worst bit's window around its sampling phase inside the 1e-12 contour, over the same seeds
       (estimate)
   * - ``trainings_failed``, ``seeds``
     - trainings that did not reach the run state, and the seeds trained
   * - ``pad_eye_height_mv``, ``pad_eye_width_ui``
     - eye at D3's pads over 200 PRBS7 bits with the lane's aggressors
   * - ``window_min_ui``, ``contour_min_ui``
     - narrowest training window and narrowest 1e-12 window at the samplers
   * - ``data_delay_first_ps``, ``data_delay_last_ps``, ``deskew_step_max_ps``
     - pad-to-sampler delay at deskew codes 0 and 127, and the largest step
   * - ``strobe_rise_ps``, ``strobe_fall_ps``, ``strobe_range_ps``, ``trim_range_ps``
     - strobe path at code 32 and trim 32, its range over the codes, and the trim's range of clk's rising
       edge against clkb's
   * - ``strobe_offset_shift_ps``, ``strobe_crosstalk_jitter_ps``
     - the strobe edge's move for 12 mV of offset, and for the neighbours' worst pull
   * - ``amplifier_gain``, ``data_pwd_ps``, ``strobe_dce_ps``, ``aperture_ps``, ``sampler_lag_ps``
     - transistor figures with no mismatch
   * - ``cpu_*_s``, ``cpu_s``
     - CPU seconds of each block run and of the whole bench

Results
-------

The ``model`` and ``model_short`` benches trained all 20 skew seeds at every corner, in one run of ``make
wireload-leg FACTOR=2`` at the sign-off wire loads (``runs/wireload_2.txt``, run folder
``build/signoff/wireload-2``). Every figure is from the model, built from schematic runs of the blocks.
Those runs had the 4-bit ``clkbuf`` trim, and the table below is theirs. The residual skew
meets its limit of 0.1 UI at every corner on both channels. The timing margin is an estimate that assumes
1 ps rms jitter and 1 mV rms noise, and it meets its stretch aim of 0.2 UI at no corner of the long
channel and at every corner of the short hop.

.. list-table::
   :header-rows: 1

   * - Corner and channel
     - ``residual_skew_ui``
     - ``timing_margin_ui``
     - ``contour_min_ui``
     - ``trim_range_ps``
     - ``cpu_s``
   * - tt, long
     - 0.0745
     - -0.0143
     - 0.1253
     - 10.67
     - 200.3
   * - ss_hot, long
     - 0.0619
     - -0.0331
     - 0.0750
     - 15.98
     - 174.8
   * - ss_cold, long
     - 0.0761
     - -0.4421
     - 0
     - 15.57
     - 228.8
   * - ff_cold, long
     - 0.0925
     - -0.2238
     - 0.0104
     - 6.63
     - 195.4
   * - ff_hot, long
     - 0.0830
     - 0.0068
     - 0.1643
     - 7.09
     - 209.7
   * - tt, short
     - 0.0570
     - 0.4816
     - 0.5957
     - 10.67
     - 265.4
   * - ss_hot, short
     - 0.0542
     - 0.4530
     - 0.5612
     - 15.98
     - 221.5
   * - ss_cold, short
     - 0.0491
     - 0.4443
     - 0.5424
     - 15.57
     - 239.9
   * - ff_cold, short
     - 0.0617
     - 0.4599
     - 0.5833
     - 6.63
     - 239.4
   * - ff_hot, short
     - 0.0622
     - 0.5087
     - 0.6331
     - 7.09
     - 199.3

At ss_cold the narrowest 1e-12 window at the samplers on the long channel is closed under these
assumptions, and that corner gives the lowest margin. The short hop has no crosstalk in its channel model,
so its strobe crosstalk jitter is zero.

With the 6-bit trim and the rebuilt output latch of ``dly``, ``make tables`` ran the ``model`` bench at tt,
ss_hot and ff_cold on the long channel
(``runs/model.txt``, run folder ``build/signoff/tables``, model). Every seed trained, and the wider trim
takes out more of the strobe's duty-cycle error and offset. At ff_cold every seed still trains the trim to
its end code 0 (``doc/failures/clkbuf-trim-range.rst``). The trim run composed trim 42 within 0.02 to 0.09
ps and took 16 to 18 CPU seconds. The other corners and the short hop have not been run with it.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``residual_skew_ui``
     - ``timing_margin_ui``
     - ``trim_range_ps``
     - ``cpu_s``
   * - tt
     - 0.0328
     - 0.0667
     - 37.09
     - 133.3
   * - ss_hot
     - 0.0474
     - -0.0166
     - 54.96
     - 142.7
   * - ff_cold
     - 0.0552
     - -0.1292
     - 23.03
     - 126.4

Using it from the lane
----------------------

.. list-table::
   :header-rows: 1

   * - Function
     - Use
   * - ``lane_parts.corner_figures(corner, folder, mode)``
     - every block run and the model's ``CornerFigures``; also returns the clock-line loads
   * - ``lane_parts.model_tables(figures, folder, generator)``
     - the sampler windows and tables, written to ``folder/tables``
   * - ``ranzel.training.train(folder / "tables", skews, seed, folder)``
     - the codes that training finds with given skews
   * - ``lane_parts.model_pad_eye(figures, bits, stop)``
     - the model's eye at D3's pads for the lane's bits and aggressors, to compare with the lane's
   * - ``model.timing.nominal_phases(figures, codes, strobe_code, trim)``
     - the sampling phases with no mismatch, to print beside the lane's measured phase
   * - ``figures.data_delay[127] - figures.data_delay[code]``
     - the extra delay at the last deskew code against the lane's code, for the latency

Assumptions and limits
----------------------

- Jitter 1 ps rms and noise 1 mV rms at the pads, Gaussian; offset 12 mV, pulse-width distortion 6 ps and
  duty-cycle error 5 ps at their limits, all in the direction that hurts.
- Every data bit has D3's data path and delays; mismatch between bits is not modelled.
- Superposition assumes the drivers and terminations are linear; each response is truncated 42 UI after
  its launch.
- Delays at other codes are composed from parts measured at two codes; the composition leaves out how a
  stage's delay depends on its neighbours' loads beyond the stage after each fine load.
- The strobe's own response is taken equal to D3's, and its coupling from D3 equal to its coupling to D3.
  In the pad eye for the lane, D4's bench aggressor, which reaches D3 only through the strobe pair, is
  left out.

Tests
-----

``python3 -m pytest -q tests/test_model.py tests/test_model_tables.py tests/test_model_bench.py`` checks the
model against hand results (a single-pole channel's eye and its 1e-12 contour, a pure delay's crossing,
the Gaussian width of a jittered edge), the table files against their layout, the block-run measurements
against waveforms with known delays, and that missing or garbled inputs fail.
