Design review
=============

The plan was read before any design work by reviewers who had no part in it and who were given only the
Ranzel specification and the plan. They worked concrete cases by hand, and no circuit was simulated for the
review. Every fault below was fixed in the plan before the blocks were drawn, and no limit of the
specification was eased. A second reading of the plan added the cases R1 to R4, which are handled in the
same way.

The last column names the test or run that covers each case. Where that test is not built yet, the row
says so, and the missing part is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - serious
     - A 6-bit delay line with 80 ps at the fast corners has a largest step of 5.1 to 6.1 ps at the slow
       ones once the capacitor spread is counted, and sizing it to 5 ps there leaves only 66 to 78 ps of
       range at the fast corners.
     - A 7-bit code whose top three bits drive seven equal units, so the step stays near the mean.
     - ``deskew`` bench at every corner (rows deskew_step, deskew_range, deskew_monotonic). The
       coarse-and-fine ``dly`` of DR18 meets all three, with a largest step of 4.34 ps at ff_hot and a
       smallest of 0.84 ps at ff_cold (``runs/wireload_2.txt``, schematic).
   * - DR2
     - serious
     - At ff_cold a range of 1.02 UI holds only parts of two eyes when a bit's eye centre lies near code 0,
       so centring lands 0.12 to 0.14 UI off and residual skew fails for about half of all skew draws.
     - Range of at least 1 UI plus the widest eye at the fast corners, now 2 UI after R1.
     - ``deskew`` range at ff_cold and ff_hot, 175.1 and 196.4 ps (schematic). The model bench's
       residual_skew over 20 seeds is at most 0.0925 UI at the five corners (model). Both are from
       ``runs/wireload_2.txt``.
   * - DR3
     - serious
     - The model's sampling phase left out the strobe's gate, buffer, wire and loads (40 to 60 ps at the
       slow corners), and the lane's codes came from a run with random skew on D3, so the lane sampled 16
       to 39 ps off centre.
     - Measured pad-to-sampler delays of the data path at the deskew code and of the strobe path at the
       strobe codes, with the lane's own loads. D3 leaves the far die with no skew against the strobe.
     - ``lane_long`` trains the RTL in Icarus on the model's tables of its corner, built from its own
       block runs with the lane's loads and no skew on any bit, and runs D3 on transistors at the codes
       found. The measured sampling phase lies 0.75 to 1.26 ps before the predicted one at four corners
       and 0.76 ps after it at ss_hot on the long channel, and 0.77 ps after it on the short hop at tt
       (``runs/wireload_2.txt``, schematic). The short hop and the long channel at four corners read 0
       errors in 128 bits, and the long channel at ss_hot 1 (DR13, DR22).
   * - DR4
     - serious
     - Centring the strobe before deskew needs a window common to all eight bits, which exists in only 0.6
       to 6 % of skew draws, so strobe centring times out.
     - Centre the strobe on one reference bit with every deskew code at mid-range, then deskew each bit,
       then align the lanes with the bit-slip.
     - The logic bench trains over 20 skew seeds at tt, ss_hot and ff_cold on the tables of
       ``make tables`` (logic). All 60 trainings pass, with a worst residual of 0.0925 UI (ff_cold), and
       so do its 15 edge cases (``build/signoff/s3-logic``, on the tables of the sign-off wire loads). The model's residual_skew after the same training is at most 0.0925 UI at the five
       corners, with no training failed (``runs/wireload_2.txt``, model).
   * - DR5
     - serious
     - A binary code step from 31 to 32 switches six loads; an edge in flight sees a mix of old and new
       loads, can swallow a strobe pulse and slip the divider by 2 UI.
     - Thermometer top bits, strobe code steps only with the gate closed and the divider held, and counts
       of the first words after a deskew step dropped.
     - ``deskew`` bench steps the code up and down across each of the 15 coarse boundaries with data
       running and counts extra, missing and runt pulses at the outputs. It found none at any corner (row
       deskew_glitches, schematic). The sequencer in ``rtl/`` steps the strobe only with the gate closed,
       and the logic bench's gate monitor fails 8 of its 14 edge cases on a copy that loads the strobe
       code before closing the gate (logic).
   * - DR6
     - serious
     - A synchronous divider reset asserted while the gate is closed never acts, rdclk registers never see
       an edge in reset, and after a time-out one half of a handshake keeps a stale count.
     - Divider reset held from before the gate opens to at least 16 strobe cycles after, released on the
       strobe's low phase; rdclk registers reset asynchronously through a synchroniser.
     - ``clocking`` bench and the lane's bring-up, which opens the gate with the divider held. The
       ``reset`` bench in Icarus finds no unknown output in 349 checked (logic), and 128 on a copy with the
       planted fault ``word_sync_reset``.
   * - DR7
     - moderate
     - At rscale 1.2 the termination is up to 132 ohm, the unterminated driver returns an echo 15 UI later
       of up to 20 mV and 6 ps, which takes most of the eye margin at ss_hot.
     - Termination switch of at most 3 % of a leg, pulse responses at least 32 UI long, and a leg trim if
       the eye rows miss at ss_hot.
     - ``rxfe`` bench prints the switch resistance at every corner, at most 1.40 ohm (ss_hot) with the
       switches of 4400 NMOS and 8100 PMOS fins (row rxterm_switch, ``build/signoff/rxterm-ss_hot``,
       schematic). With them ``lane_long`` at ss_hot gives a pad eye of 80.01 mVppd and 0.652 UI and no
       errors (``runs/rxterm.txt``). The figures that follow ran with the earlier switches of 1.29 ohm.
       ``lane_long`` gives a pad eye of 80.00 mVppd and 0.652 UI at ss_hot and 66.19 mVppd and 0.690 UI
       at ss_cold (``runs/wireload_2.txt``, schematic), so the leg trim was not added. The model's pad eye
       is within 0.66 to 6.76 % of the transistors' at the five corners and 0.50 % on the short hop at
       tt (row model_agreement, at most 20 %).
   * - DR8
     - moderate
     - Faults aimed at a five-corner lane row repeat the lane's block work at every corner, so CI takes 24
       to 46 minutes against its aim of 30.
     - Block runs inside a bench stay under 2 CPU minutes a corner, and faults aim at short benches.
     - CI wall time, recorded in the README. A whole CI run on a clean clone of commit 776f922 took 36
       minutes (222 CPU minutes) on 8 cores, over the aim of 30, and its six lane runs of 976 to 1122 CPU s,
       five deskew runs of 573 to 620 s and three mismatch runs of 414 to 421 s are most of it
       (``runs/ci.txt``, ci-time in ``signoff/pending``). That run was at the first estimate of the wire
       loads. At the sign-off loads a whole run of commit 8d18dbd took 53 minutes (246 CPU minutes) on 8
       cores while a wire-load leg shared the machine, with lane runs of 876 to 1031 CPU s (README).
       Three faults are written, ``word_sync_reset`` and the circuit faults of L6 and L7, and
       the layout fault is not.
   * - DR9
     - moderate
     - With -30 dB from D3 and D4, both switching at the strobe's crossing move every sampling instant by
       4 to 6 ps, which leaves under 1 ps of timing margin at ss.
     - Guard the strobe pair in the flex model (-40 dB from its neighbours), and put crosstalk onto the
       strobe into the model and the budget.
     - Channel tests of both coupling figures. The model takes the strobe's crosstalk jitter from the
       D3-to-strobe response, 1.85 to 2.09 ps at the five corners, and narrows each sampler's window by
       it (``runs/wireload_2.txt``, model).
   * - DR10
     - moderate
     - With equal predriver capacitors the PMOS gates cross where both switches are off, the tail
       collapses for part of each slow edge and the common mode moves about 65 mV.
     - Make-before-break predriver, whose slew capacitors act only on the gate that turns its switch off.
     - ``driver`` bench prints the tail node minimum and the common-mode ripple over PRBS7 at the slowest
       code, at least 0.436 V (ss_hot) and at most 59.0 mV (ff_cold) on the schematic
       (``runs/wireload_2.txt``). The planted fault of L7 checks that a swapped predriver is caught.
   * - DR11
     - moderate
     - The timing budget ignored that offset and noise narrow the eye at the decision level, and that the
       strobe's own offset moves each edge by 4.7 ps.
     - Budget the margin at the decision level, count the strobe's offset as duty-cycle error, and train on
       both edges' errors.
     - The ``offset`` bench gives 5.91 mV for the data receiver and 5.83 mV for the strobe, worst of
       ten seeds at tt (schematic). The model's timing_margin, an estimate at the decision level with
       12 mV of offset, lies between -0.442 UI (ss_cold) and +0.007 UI (ff_hot), short of its 0.2 UI
       stretch aim at every corner (model). Both are from ``runs/wireload_2.txt``.
   * - DR12
     - moderate
     - Only D3's deser loaded c2 and c4 in the lane, so the tree's capture edges came 20 to 40 ps early at
       ss and their power was missing from the energy row.
     - Every clock line crosses the slices as an RC ladder loaded with the other seven bits' clock-pin
       charge, and that power is in the strobe's share.
     - ``lane_long`` measures the clock-pin charge at its corner and loads each line with it, and the
       strobe's share of the energy holds that power. The energy is 0.294 pJ/bit at tt, and the PRBS
       rows are met at every corner but ss_hot, where the long channel read 1 error in 128 bits
       (``runs/wireload_2.txt``, schematic, DR13).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - On the short hop at a fast corner, with D3 unskewed and another bit half a UI late, the eyes of that
       bit fall at -6 to 58 ps and 72 to 136 ps of deskew delay, and a 130 ps range holds neither whole.
     - Delay range of at least 2 UI (157 ps) at the fast corners.
     - ``deskew`` range at ff_cold and ff_hot, 175.1 and 196.4 ps with the coarse-and-fine ``dly``
       (schematic). ``model_short`` trains the short hop at every corner and leaves at most 0.0622 UI
       of residual skew (model, L5). Both are from ``runs/wireload_2.txt``.
   * - R2
     - serious
     - rdclk toggles on a c4 edge, and deser outputs that change on the same edge race the logic's flops,
       so some lanes or corners take a mix of old and new bits while every row passes.
     - The deser outputs change on the c4 edge midway between rdclk edges. The flow's input constraints
       against c8 are to be taken from the transistors at the slow and fast corners.
     - ``capture`` bench prints the smallest time from a deser output change to an rdclk edge, 211.5 ps
       at ss_hot and 235.4 ps at tt (``runs/wireload_2.txt``, schematic). The lane samples the
       outputs just ahead of each rdclk edge. The flow's input delays now come from the transistors
       (DR29).
   * - R3
     - moderate
     - Mismatch in the delay chains and strobe buffers changes pulse widths by a few ps sigma, which no
       budget holds and no bench measures.
     - Draw thresholds in the delay line as well, and print the worst duty-cycle and data pulse-width
       errors over fixed seeds.
     - ``mismatch`` bench over ten seeds at tt, ss_hot and ss_cold (``runs/wireload_2.txt``, schematic).
       The data pulse-width distortion through ``dly`` at code 127 is at most 4.63 ps (ss_hot) against 6
       ps, and the strobe's duty-cycle error at the sampler clock pins at most 3.50 ps (ss_hot) against 5
       ps (rows data_pwd and strobe_dce). The model and the timing budget take both at these limits. The
       fast corners are not run.
   * - R4
     - moderate
     - The driver's common-mode loop, compensated on a bench load of 0.3 pF, sees about 25 pF on the 10 cm
       line and may ring or oscillate after enable, which a 13 ns lane run cannot show.
     - A common-mode step and enable test into the bench load and both terminated channels, run until
       settled.
     - ``driver_cm`` bench at every corner into the bench load and both channels, terminated. The first
       loop had 23 degrees of phase margin on the long channel at tt. After the fix the worst overshoot
       is 22.19 % (long channel, ss_hot) and the smallest phase margin 60.6 degrees (long channel,
       ff_cold), on the schematic, and every load settles within the bench's drift check
       (``runs/wireload_2.txt``).

Revision after the first lane
-----------------------------

The first lane on transistors showed the cases DR13 to DR17, and the plan was revised. A reading of the
revision by hand calculation from the first lane's records, the plan review, added DR18 to DR23. No limit
of the specification was eased. Figures in the last column name their run and say whether they come from
the schematic, the logic in Icarus or the model.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR13
     - serious
     - In the first lane at ss_hot a single-UI pulse 0.73 UI wide at the pads reached the sampler input
       0.05 UI wide, and the lane lost 12 bits at ss_hot and 2 at ss_cold in 144. The 32-stage ``dly``
       switched its inner nodes with edges up to 27 ps at ss_hot, and its largest step was 6.1 ps there.
     - Every stage's 20-80 % edge at most 20 ps at the slow corners with its largest load, more and lighter
       stages, and a step of at most 4.5 ps by design.
     - The coarse-and-fine ``dly`` has its slowest stage edge at 19.0 ps (ss_hot) over a sweep of all 128
       codes, each stage at its largest load, and its largest step at 3.40 ps there (``deskew`` bench,
       row dly_edge, schematic). It lost or added no pulse at any corner. On the strobe path ``sdly`` has
       its slowest stage edge at 19.2 ps and its largest step, composed from single edges, at 3.87 ps at
       ss_hot (row sdly_edge). With the strobe running, its step from code 31 to 32 misses 4.5 ps at ss_hot.
       ``lane_long`` with these cells, the deser's odd-bit latch and the clock drivers of L2 reads 0
       errors in 128 bits compared of 188 simulated at tt, ss_cold, ff_cold and ff_hot, and 1 error at
       ss_hot, a lone weak 1 after four 0s that the data path lost ahead of the samplers (``doc/failures/lane-lone-pulse-wire-load.rst``), so prbs_long is missed at the
       sign-off loads (``runs/wireload_2.txt``, schematic). At the first estimate of the wire loads it
       read 0 errors at all five corners (``runs/lane_long.txt``). With the earlier odd-bit flop and a
       trial ``c2c`` it read 23 errors at ss_hot, all on bits that the falling-edge sampler had decided
       correctly (``doc/failures/lane-odd-retime.rst``). A run of 128 bits proves no low error rate.
   * - DR14
     - serious
     - Over ten seeds at 15 mV the 32-stage chain distorted a data pulse by up to 27 ps at ss_cold and the
       strobe's duty cycle by up to 24.5 ps, against 2 ps in the timing budget, while the lane, which has
       no mismatch, passed.
     - Budgets of 6 ps of pulse-width distortion through ``dly`` and 5 ps of strobe duty-cycle error at
       the sampler pins, worst of ten seeds. A separate, shorter strobe delay ``sdly``. Wide devices.
     - The ``mismatch`` bench gives the worst of ten seeds at tt, ss_hot and ss_cold
       (``runs/wireload_2.txt``, schematic). The data pulse-width distortion through the coarse-and-fine
       ``dly`` at code 127 is 2.77, 4.63 and 4.16 ps, within 6 ps (row data_pwd). The strobe's duty-cycle
       error at the sampler clock pins is 1.81, 3.50 and 2.67 ps, within 5 ps (row strobe_dce). With no
       mismatch they are at most 0.38 and 0.25 ps. The model takes both at their limits, and its timing
       margin misses its stretch aim at every corner (DR11).
   * - DR15
     - serious
     - The logic's training was to run in Icarus around the model with no interface between them, so the
       logic bench could not close its loop on anything measured.
     - The model writes delay tables of both paths at every code and each bit's open sampling phases, and
       the Icarus bench reads them with ``$readmemh`` around a behavioural front end.
     - The ``logic`` and ``model`` benches exist. ``make tables`` writes the model's tables of tt, ss_hot
       and ff_cold into ``tests/cases/tables/`` (``runs/model.txt``). The logic bench runs 75 cases, 60
       trainings on those tables and 15 edge cases, and fails none (``build/signoff/s3-logic``, logic).
       The model's residual skew and timing margin are recorded at all five corners
       (``runs/wireload_2.txt``).
   * - DR16
     - serious
     - The netlists carried no junction areas and the kit's model cards leave them at zero, so every delay,
       edge and clock load in the first lane was optimistic.
     - One per-fin rule for ``asej``, ``adej``, ``psej`` and ``pdej`` on every transistor, and a test that
       fails on a transistor without them.
     - Every transistor carries them from the rule in ``spice/ranzel.inc``, and ``tests/test_junctions.py``
       checks the netlists. With them the ``rxfe`` bandwidth fell from 29 to 62 GHz to at least 14.3 GHz,
       and the predriver's fast edge at ss_hot grew to 22.9 ps until its data inverter was widened (19.97
       ps at the sign-off wire loads, ``runs/wireload_2.txt``, schematic). The driver, driver_cm,
       capture, clocking and rxfe benches ran again at every corner. The coarse-and-fine ``dly`` carries them as well, and every figure of it in
       this review is with them.
   * - DR17
     - moderate
     - A lane run cost about 25 CPU minutes and CI took 32 minutes on 8 cores with neither model, logic,
       flow nor faults.
     - A lane run held to a CPU budget, and each run prints its CPU time. Faults go on short benches or on
       rows held at tt.
     - ``lane_long`` took 822 to 946 CPU s at the five corners, of which block runs and tables took 217
       to 282 s and the transient 599 to 660 s, and ``lane_short`` 845 s at tt (``runs/wireload_2.txt``).
       Every run is within the budget of 960 s, where at the first estimate of the wire loads only the long
       channel at tt was (``runs/lane_long.txt``), and the CI run of DR8 took 976 to 1122 s
       (lane-block-time in ``signoff/pending``). Each transient takes 7367 time points at its 2 ps
       step limit, none rejected. The ``deskew`` bench took 425 to 465 CPU s a corner and the
       ``mismatch`` bench 380 to 405 s, against 180 s for a block bench, and the ``model`` bench 175 to
       229 s, within its 300 s. With their schedules cut they took 225 to 296 s and 174 to 183 s on a
       busy machine, and 271 s (deskew, tt) and 141 s (mismatch, ss_hot) against 345 s and 235 s for the
       earlier benches run beside them (``runs/bench_cpu.txt``). In the ``.ci/run`` of commit 590a21a, alone
       on the machine, ``mismatch`` took 158.7 to 164.7 s and ``deskew`` 317.6 to 345.3 s
       (``runs/ci-590a21a.txt``, deskew-bench-time in ``signoff/pending``).
   * - DR18
     - serious
     - Only the switched part of a loaded stage adds range, so the revised chains gave 65 to 100 ps at
       ff_cold, under the 156 ps that training needs.
     - ``dly`` becomes a tapped coarse chain behind a thermometer-selected multiplexer and a short fine
       section. ``sdly`` counts its range from the switched part alone.
     - The coarse-and-fine ``dly`` has 32 coarse stages tapped every two, two tap multiplexers and four
       fine stages with switched loads. It spans 175.1 ps at ff_cold and 196.4 ps at ff_hot, over the 156
       ps, with a largest step of 3.40 ps at ss_hot and 3.00 ps at ss_cold, under 4.5 ps (``deskew``
       bench, schematic). ``sdly`` spans 92.0 ps at ff_cold and 104.7 ps at ff_hot, over its 86 ps. The
       model's residual skew after training is at most 0.0925 UI over the five corners (model). All are
       from ``runs/wireload_2.txt``.
   * - DR19
     - serious
     - Delay cells of parallel unit instances would take a lane run to 24 to 42 CPU minutes.
     - Mismatch written per instance as 15 mV times the square root of 2/nfin, so every device stays one
       line, and a lane run held to 16 CPU minutes for about 175 bits.
     - ``ranzel/mismatch.py`` gives each transistor line a threshold shift with a sigma of 15 mV times
       the square root of 2/nfin, and ``tests/test_mismatch.py`` checks that every transistor gets one.
       The ``offset`` and ``mismatch`` benches use it. ``rxamp`` is now one device a side with the same
       gain and bandwidth at tt as the 32-unit version (``rxfe``, schematic). The lane simulates 188
       bits in 822 to 946 CPU s at the five corners and in 845 s on the short hop
       (``runs/wireload_2.txt``), within the 16 minutes. In the CI run of commit 776f922 a lane run took
       976 to 1122 CPU s (``runs/ci.txt``, DR8, lane-block-time in ``signoff/pending``).
   * - DR20
     - serious
     - With one code per bit, the strobe's duty-cycle error and its offset leave each sampler 0.13 UI from
       its eye centre, over the 0.1 UI of residual skew.
     - A clk-to-clkb trim in ``clkbuf``, set by ``strobe_centre``. It had 4 bits of about 8 ps each way
       at the slow corners, and now has 6 bits of at least 10 ps each way at every corner, because the 4-bit
       trim ended at an end code on the model's tables (``doc/failures/clkbuf-trim-range.rst``).
     - The rising edges on which the samplers fire move 11.72 and 11.35 ps each way from trim 32 at
       ff_cold and 28.05 and 26.97 ps at ss_hot, in steps of at most 1.01 ps at the slow corners (``deskew``
       bench, ``runs/trim.txt``, schematic), held by the rows trim_span_early, trim_span_late and
       trim_step. ``strobe_centre`` pairs each sampler's own runs of passing codes, so it trains when the
       two samplers' windows do not overlap (``doc/failures/strobe-centre-apart-windows.rst``), and it
       sweeps at trims 16 and 48 so that no pair lies half a UI apart. The logic bench's case "samplers'
       windows apart at trim 32", with windows 10 ps wide and 13 ps apart, passes with the samplers 0.0 ps
       apart at trim 19 (``build/signoff/int2-logic``, logic). The strobe's offset is 5.83 mV at tt
       (schematic, ``runs/wireload_2.txt``). With the offset at 12 mV and the duty-cycle error at 5 ps, the
       model's residual skew is at most 0.0552 UI at tt, ss_hot and ff_cold (``runs/model.txt``, model),
       though training ends at trim 0 at ff_cold (``build/signoff/int2-logic``, logic, and
       trim-ff-cold-end-code in ``signoff/pending``).
   * - DR21
     - moderate
     - The logic bench had no corners and no model tables in a clean clone, and a check written with ``!=``
       would pass on unknown values.
     - Tables made by ``make tables`` from the model at tt, ss_hot and ff_cold, committed under
       ``tests/cases/``, and a bench that fails on a missing, short or unknown table.
     - ``make tables`` ran the model at tt, ss_hot and ff_cold and wrote their tables under
       ``tests/cases/tables/`` (``runs/model.txt``). The logic bench reads them and fails none of its 75
       cases, among them its own checks that it refuses a missing, a short and a garbled table
       (``build/signoff/s3-logic``, logic). ``tests/test_logic_training.py`` checks that the bench stops
       on a missing, short or unknown table.
   * - DR22
     - moderate
     - The first lane's predicted sampling phase was 2.2 to 5.2 ps later than the measured one at all six
       runs, with no budget line for it.
     - Path-delay runs driven by the channel's own pad waveform, and a budget line of 3 ps between
       predicted and measured phase.
     - ``lane_long`` and ``lane_short`` print both phases, from path-delay runs driven by the channel's
       pad waveform at the corner. Measured less predicted is -0.75 ps at tt, +0.76 ps at ss_hot, -1.26
       ps at ss_cold, -0.85 ps at ff_cold and -1.00 ps at ff_hot on the long channel and +0.77 ps on the
       short hop at tt (``runs/wireload_2.txt``), all schematic and within the 3 ps. The measured phase
       counts the crossings that end a 0-1-0 or 1-0-1 pattern, as the model's phases run from a toggling
       pattern. Each sampler alone lies further off.
       On the long channel the rising-edge sampler's edge comes 2.4 to 4.2 ps earlier than predicted at
       four corners and 0.3 ps later at ss_hot, and the falling-edge sampler's 0.8 to 1.4 ps later. The
       short hop has run at tt only.
   * - DR23
     - moderate
     - The lane's bit sits near mid-code with no bit-slip, so its latency is about 0.76 ns under the worst
       case and the row would pass without that case being measured.
     - The row holds the lane's figure plus the extra delay of the last deskew code and the cycles of the
       largest bit-slip.
     - ``lane_long`` prints latency_ns with both added, the worst of ``word_deser``'s bit-slips in Icarus
       and the model's extra delay to the slowest deskew code, 84.6 to 336.2 ps. It is 3.348 ns at tt,
       3.532 ns at ss_hot, 3.473 ns at ss_cold, 3.230 ns at ff_cold and 3.264 ns at ff_hot
       (``runs/wireload_2.txt``, schematic, with the logic's cycles from the RTL in Icarus), against 5 ns.

Revision for the layout step's doubled wire loads
-------------------------------------------------

Ahead of layout, every estimated wire load is signed off at twice its first estimate, 0.3 fF on each net
inside a block and 10 fF on each 25 µm section of the six clock lines, 90 fF a line. The first run at
these loads, on the cells of commit d7c2434, failed rows that the first estimate had met, and the cases
below, numbered L1 to L7, came from it and from the runs that followed. No limit of the specification
was eased. Every figure
in the last column is from ``runs/wireload_2.txt`` (run folder ``build/signoff/wireload-2``, the
present cells at the sign-off loads) unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - serious
     - Every wire load in the netlists is an estimate, and a margin that holds at the estimate can fail
       once layout adds wire. At twice the estimate ``lane_long`` lost 40 of 128 bits at ss_hot and 32
       at ss_cold, while every transistor row had passed at the estimate.
     - Sign off at twice the estimate, chosen by the ``wireload`` entry of the sign-off configuration.
       ``make wireloads`` runs every transistor row's bench at 1 and 2 times the estimate and
       ``lane_long`` and ``deskew`` at 1.5 times it at tt and ss_hot, and ``python3 -m ranzel.wireloads``
       writes ``doc/wire_loads.rst`` and its plot from the three legs.
     - Every transistor row is met at twice the estimate except prbs_long. ``lane_long`` read 1 error in
       128 bits at ss_hot, a lone weak 1 after four 0s that the data path lost ahead of the samplers (``doc/failures/lane-lone-pulse-wire-load.rst``), and 0 at the
       other four corners (schematic). The pad eye is at least 66.19 mVppd (ss_cold) and 0.652 UI
       (ss_hot), the energy 0.294 pJ/bit at tt and the largest deskew step 4.34 ps (ff_hot). The other
       legs are in ``runs/wireload_1.txt`` and ``runs/wireload_1.5.txt``, and the report compares them.
   * - L2
     - serious
     - A clock line at twice the estimate carries 90 fF. The divider's line drivers swung c2 only from
       0.08 to 0.44 V at ss_hot, and clk rose in 58.5 ps at the sampler pins. ``capture`` read 26 errors
       in 128 bits at ss_hot and 10 at ss_cold, ``clocking`` 4 and 3 divider errors, and the strobe's
       duty-cycle error with mismatch reached 5.75 ps.
     - ``clkbuf``'s last two stages doubled and its trim elements set again from measured weights, and
       ``clkdiv``'s line drivers raised from 12 to 32 n and 40 p fins behind a taper and two delay
       stages that keep the even bit's setup at the deser (``doc/failures/clock-drivers-wire-load.rst``,
       ``doc/failures/clkbuf-trim-wire-load.rst``).
     - ``capture`` reads 0 errors in 128 bits at every corner, with a sampler clock to q of 51.1 ps at
       ss_hot. ``clocking`` finds no divider error or runt pulse. The strobe's duty-cycle error is at most
       3.50 ps (ss_hot, worst of ten seeds), and the trim steps the rising edges by 0.94 to 1.14 ps at
       the slow corners (schematic).
   * - L3
     - serious
     - A trim load that switches in starts from its floating level and, with twice the wire, settles in
       three strobe periods. The model's trim run held each trim two periods, missed the measured trim
       15 by 3.19 ps at ss_hot, and the logic trained the trim to 0, which caused the lane's 40 and 32
       errors of L1.
     - Hold each trim four periods in the model's trim run and in the ``deskew`` bench's trim part, and
       fail the run on a composition error over 1 ps (``doc/failures/trim-settle-wire-load.rst``).
     - The ``model`` and ``model_short`` benches compose trim 15 within 0.03 to 0.21 ps at the five
       corners (each corner's ``command.log``, model), and the lane trained trims 5 to 7. With the 6-bit
       trim the run adds a term in the square of the code and checks trim 42, within 0.02 to 0.09 ps at
       tt, ss_hot and ff_cold (``runs/model.txt``, model).
   * - L4
     - serious
     - The path run read the strobe's first crossings after its 3-UI pause, while ``sdly`` and ``clkbuf``
       were still settling, and on the short hop at ss_hot a lone landmark pulse vanished in ``dly``. The
       first ``model_short`` run gave the strobe -14.0 ps of duty-cycle error at ss_cold and missed the
       residual skew with 0.1159 UI, and on the long channel 12 of 20 trainings at ss_cold found no
       deskew eye.
     - A landmark pulse two bits wide, delays read from the ninth crossing after it on, and a run that
       fails without two settled crossings of each sense (``doc/failures/model-path-settling.rst``).
     - Every training of ``model`` and ``model_short`` reaches the run state at the five corners. The
       model's strobe duty-cycle error with no mismatch lies between -2.12 ps (ss_cold) and +0.79 ps,
       and its residual skew is at most 0.0925 UI (ff_cold, model).
   * - L5
     - serious
     - Training on the short hop, the case that the 2 UI delay range is sized for (R1), had not run at
       any corner, so a fault of range or training there would pass every row.
     - The ``model`` bench's short mode, ``model_short``, on the short hop's channel at slew code 1, and
       the row residual_skew_short of at most 0.1 UI at every corner.
     - ``model_short`` trains all 20 skew seeds at each corner and leaves 0.0570 UI at tt, 0.0542 UI at
       ss_hot, 0.0491 UI at ss_cold, 0.0617 UI at ff_cold and 0.0622 UI at ff_hot (model), in 199 to 265
       CPU s a corner.
   * - L6
     - moderate
     - Two code bits crossed at the tap decoder of ``dly`` select the taps of coarse codes 2 to 5 and 10
       to 13 out of order, so the delay is no longer monotonic in its code and training may settle on a
       wrong tap.
     - The planted fault ``tests/faults/dly_crossed_code_bits.patch``, applied to a copy, which
       ``spec:residual_skew`` must catch.
     - A faults run at the sign-off loads before the last mends, in a scratch copy that was not kept,
       gave a residual skew with the fault of 0.1766 UI at tt, 0.1545 UI at ss_hot, 0.1440 UI at ff_cold
       and 0.1821 UI at ff_hot, against 0.076 to 0.088 UI clean (model). The faults check of the whole
       ``.ci/run`` of commit 8d18dbd, on the present cells, passed with this fault caught.
   * - L7
     - moderate
     - A predriver whose gate-driver pull-up and pull-down sizes are swapped lets the slew capacitors slow
       the edge that turns each switch on, the case that the make-before-break predriver of DR10 removes.
     - The planted fault ``tests/faults/predrv_slow_turn_on.patch``, applied to a copy, which
       ``spec:driver_swing`` must catch.
     - The same faults run gave a driver swing with the fault of 176.2 mVppd at ss_hot and 193.1 mVppd
       at ss_cold, against at least 218.7 mVppd clean and a limit of 200 mVppd (schematic). The faults
       check of the whole ``.ci/run`` of commit 8d18dbd passed with this fault caught.

Review at the doubled wire loads
--------------------------------

The design as built at the doubled wire loads was read by a reviewer who had no part in it, from the
netlists, benches and recorded runs, and three cases were run to check the reading: ``lane_long`` at
ss_hot with the nodes of D3's data path saved, a DC operating point of ``bias`` and ``drv`` over 20
seeds of the project's mismatch convention, and the logic's training on the committed model tables. No
limit of the specification was eased. DR26, DR27 and DR28 are closed by the rebuilt driver bias, the
termination-off mode and the two-frequency fit of the pad load, each with the runs named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR24
     - serious
     - ``lane_long`` at ss_hot, deskew code 10: a lone 1 after four 0s is 47 ps wide and full swing at
       both selected taps of ``dly`` and never reaches the sampler input. The output latch set only
       while both selections were high and reset only while both of the other polarity's were, so a
       pulse had its width less the tap spacing (about 22 ps at ss_hot) to flip it.
     - The selection that holds the later tap moves the latch alone in steady state, and both
       selections must agree only across a code step, through hold lines from c3 that turn off within
       three gate delays and on once the moving selection has let go of its old tap
       (``doc/failures/lane-lone-pulse-wire-load.rst``, ``doc/failures/dly-lone-pulse-latch.rst``).
     - ``lane_long`` reads no error in 128 bits at ss_hot and ss_cold with the rebuilt cell
       (``build/signoff/dly-lane``, ``build/signoff/dly-lane-ss_cold``, schematic) and at every corner
       in the CI run (``runs/ci.txt``). The ``deskew`` bench sends lone 1s and 0s of 50 down to 30 ps at
       codes 0, 10, 63, 64 and 127 (row dly_min_pulse, at most 35 ps): 33.0 ps at tt and 30.0 ps at the
       fast corners pass, but at ss_hot only 46.0 ps and at ss_cold 42.0 ps do
       (``build/signoff/int-deskew``, schematic), because the chains' loaded stages narrow a lone pulse
       before the taps. The row stands in ``signoff/pending`` with four recorded attempts. Every other
       ``dly`` row is met there, and the data pulse-width distortion is at most 5.89 ps (ss_hot, row
       data_pwd, ``build/signoff/int2-mismatch``).
   * - DR25
     - moderate
     - On the committed model tables, training ended with the clkbuf trim at an end code in every skew
       case. The 4-bit trim spanned 6.6 ps in all at ff_cold against about 9.6 ps one way that the
       duty-cycle limit and the strobe offset's edge shift need.
     - A 6-bit trim, t0 to t5 about code 32, because a 4-bit trim has only seven steps above its
       nominal code and 7 × 1.2 ps falls short of 10 ps. Each bit's loads are spread over the outputs of
       the first three stages, and the last stage is wider (``doc/failures/clkbuf-trim-range.rst``).
     - The ``deskew`` bench's trim part moves the rising clk edge at least 11.72 and 11.35 ps each way
       from code 32 at ff_cold, in steps of at most 1.01 ps at ss_hot (rows trim_span_early,
       trim_span_late and trim_step, ``runs/trim.txt``, schematic). On the tables of ``make tables``
       (``runs/model.txt``) the model's residual skew is 0.0328, 0.0474 and 0.0552 UI at tt, ss_hot and
       ff_cold, and training ends at trims 10 to 12 and 43 to 48 at tt and ss_hot, but at trim 0 in
       every seed at ff_cold (``build/signoff/int2-logic``, logic), where the centres lie 12.97 ps apart
       (trim-ff-cold-end-code in ``signoff/pending``).
   * - DR26
     - serious
     - The driver's 2.5 mA tail comes through three mirror hops of small devices, and over 20 mismatch
       seeds its swing into 100 Ω spreads over 131 to 397 mVppd at tt.
     - The tail takes its gate from the 16-fin reference diode on ``vbp`` through a transmission gate,
       so the reference diode and the 480-fin tail are the only matched pair. The common-mode
       amplifier's input pair has 16 fins and its load 64 (``doc/failures/drv-tail-mismatch.rst``).
     - The ``mismatch`` bench draws mismatch on ``bias``, ``predrv`` and ``drv`` over its ten seeds and
       gives 221.5 to 268.6 mVppd and 0.315 to 0.360 V into 100 Ω at tt, ss_hot and ss_cold (rows
       driver_mismatch_swing and driver_mismatch_common_mode, ``runs/driver.txt``, run folders
       ``build/signoff/drv-mismatch-tt``, ``-ss_hot`` and ``-ss_cold``, schematic).
   * - DR27
     - serious
     - With the termination off, the only DC path across the pads is the driver's 8 kΩ of sense
       resistors, so the current-steering driver has no load to develop a bounded swing, and the hop
       rings near 3.6 GHz. ``drv`` has no pin that reduces its current.
     - The receiver keeps 2 × 100 Ω weak legs to its decoupled centre tap as the DC load, because 2 × 200 Ω
       closed the eye of the hop (failure note "Termination-off weak leg value"). ``drv`` has a pin
       ``reduced`` that switches off one of two equal tail segments and one of two equal segments of each
       sink, for 1.25 mA into that 200 Ω load. The slew code is 0, the largest pad eye of the eight codes
       in the off mode (``make slew-off``, ``runs/slew_off.txt``, model at tt).
     - ``rxfe`` prints the weak legs' DC load and switch (rows rxterm_weak_load and rxterm_weak_switch,
       ``runs/rxterm.txt``). ``driver`` prints the reduced mode's swing and common mode at every code (rows
       driver_reduced_swing and driver_reduced_common_mode), ``driver_cm`` steps and opens the loop in
       that mode (rows driver_cm_reduced_phase_margin and driver_cm_reduced_overshoot), and ``mismatch``
       gives the reduced mode over ten seeds (``runs/driver.txt``). ``lane_short_off`` carries PRBS7
       through the hop at tt on the codes that the logic found on the off mode's model (rows
       prbs_short_off_typical, prbs_short_off_typical_bits, model_agreement_short_off and
       energy_short_off). At tt it read no error in 128 bits of 170 simulated, a pad eye of
       124.2 mVppd and 0.810 UI against the model's 123.7 mVppd (0.45 %), and 0.236 pJ/bit against the
       terminated mode's 0.326 (``runs/short_off.txt``, schematic). The logic bench writes the
       termination-off mode on a trained link and checks that the link leaves its run state, turns the
       termination off and trains again.
   * - DR28
     - moderate
     - The ``rxfe`` bench's off-state pad capacitance is Im(Y)/ω of a resistor in series with a
       capacitor, which cannot exceed 1/(2ωR), and the crossed-corner run read 306 fF at that ceiling.
     - Report the off state as a resistance and a capacitance fitted at two frequencies.
     - ``rxfe`` fits a series RC to each pad's susceptance at 1 and 6.4 GHz with the pads in
       antiphase. The earlier cell read 753.2 fF behind 50.0 ohm at tt with en low. The weak legs now
       start behind the 50 Ω legs and the switch has 12,500 fins instead of 14,000, so the weak state
       shows 168.9 to 173.9 fF behind 78.5 to 120.4 Ω and the off state 913.3 to 939.2 fF behind 42.4
       to 62.6 Ω over the five corners (figures pad_weak_ff, pad_weak_ohm, pad_off_ff and pad_off_ohm,
       rows rxterm_weak_pad_cap at most 250 fF and rxterm_off_pad_cap at most 1100 fF,
       ``runs/rxterm.txt``, schematic). The
       on state adds at most 0.91 fF to a pad (row rxterm_on_pad_cap). Failure notes
       ``doc/failures/rxterm-off-pad-load.rst`` and ``doc/failures/rxterm-separate-weak-legs.rst``.
   * - DR29
     - moderate
     - d0..d7 change on rising c4 and reach ``word_deser``'s rdclk registers through the bit-slip shift
       in half a c4 period less the launch lag, and no bench holds that crossing.
     - Signed arrival figures from the ``capture`` bench at both ends of the c4 line as the flow's input
       delays, and d registered before the shift where it misses them.
     - ``capture`` prints ``d_after_edge_min_ps`` to ``d_before_edge_max_ps`` for a slice at each end
       of the clock lines, and its row ``capture_far_errors`` holds the far slice. ``make arrivals``
       writes them into ``flow/arrival.tcl`` (``runs/arrival.txt``, schematic, 195.4 ps from the latest
       change to the next rdclk edge at ss_hot). ``word_deser`` registers d before the shift. The
       ``flow`` bench times the routed block at each library with its own window (rows
       ``flow_setup_slack_slow`` to ``flow_hold_slack_fast``, ``runs/flow.txt``), and ``lane_long``
       holds the latency row with the extra rdclk cycle.
   * - DR30
     - moderate
     - A whole ``.ci/run`` took 222 to about 270 CPU minutes, over two hours of simulation on a 2-core
       machine.
     - A shorter lane bring-up and block runs, the ``deskew`` and ``mismatch`` benches cut to the edges
       they measure, and ``.ci/run`` printing the CPU time of its sign-off run and of the whole run.
     - The ``.ci/run`` of commit 132f3b3 on a clean clone with an empty HOME took about 29 minutes on 8
       cores, 132.7 CPU minutes in its sign-off run and 135.0 in all, both printed by ``.ci/run``
       (``runs/ci.txt``). Its lane runs took 490 to 513 CPU s with 170 bits simulated and 128 compared,
       ``model`` and ``model_short`` 100 to 141 s, ``mismatch`` 144 to 153 s and ``deskew`` 321 to 359 s,
       the last over its 180 s (deskew-bench-time in ``signoff/pending``), and the faults check 384 s of
       wall time. Those figures were taken with eight runs at once, and a run alone on the machine
       took about two thirds of its CPU time in CI before these changes.
       The logic's flow and its layout fault later added about 45 CPU minutes each, so the run of
       commit a21779b took about 257 CPU minutes (``runs/ci-a21779b.txt``), and the run of commit
       50c1a03, on a shared machine, printed 487.9 (``runs/ci-50c1a03.txt``). The run of commit 590a21a,
       alone on the machine, printed 233.0 with the flow at 39.2 (``runs/ci-590a21a.txt``), so flow-time
       stays in ``signoff/pending``.
