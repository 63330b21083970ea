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
     - ``deskew`` bench at every corner (rows deskew_step, deskew_range, deskew_monotonic).
   * - DR2
     - serious
     - At ff_cold a range of 1.02 UI holds only parts of two eyes when a bit's eye centre lies near code 0,
       so centring lands 0.12 to 0.14 UI off and residual skew fails for about half of all skew draws.
     - Range of at least 1 UI plus the widest eye at the fast corners, now 2 UI after R1.
     - ``deskew`` range at ff_cold and ff_hot. The model's residual_skew over 20 seeds and the logic cases
       with an eye centre at either end of the range are not built yet.
   * - DR3
     - serious
     - The model's sampling phase left out the strobe's gate, buffer, wire and loads (40 to 60 ps at the
       slow corners), and the lane's codes came from a run with random skew on D3, so the lane sampled 16
       to 39 ps off centre.
     - Measured pad-to-sampler delays of the data path at the deskew code and of the strobe path at the
       strobe codes, with the lane's own loads. D3 leaves the far die with no skew against the strobe.
     - ``lane_long`` prints the predicted phase beside the measured one at every corner. They differ by
       0.03 to 0.06 UI on the schematic. The codes come from the lane's own block runs until the logic's
       training exists.
   * - DR4
     - serious
     - Centring the strobe before deskew needs a window common to all eight bits, which exists in only 0.6
       to 6 % of skew draws, so strobe centring times out.
     - Centre the strobe on one reference bit with every deskew code at mid-range, then deskew each bit,
       then align the lanes with the bit-slip.
     - Logic bench over 20 skew seeds and the model's residual_skew; neither is built yet.
   * - DR5
     - serious
     - A binary code step from 31 to 32 switches six loads; an edge in flight sees a mix of old and new
       loads, can swallow a strobe pulse and slip the divider by 2 UI.
     - Thermometer top bits, strobe code steps only with the gate closed and the divider held, and counts
       of the first words after a deskew step dropped.
     - ``deskew`` bench counts pulses while the code crosses each thermometer boundary with a clock
       running (boundary_glitches). The logic's gate-step-reopen order is not built yet.
   * - DR6
     - serious
     - A synchronous divider reset asserted while the gate is closed never acts, rdclk registers never see
       an edge in reset, and after a time-out one half of a handshake keeps a stale count.
     - Divider reset held from before the gate opens to at least 16 strobe cycles after, released on the
       strobe's low phase; rdclk registers reset asynchronously through a synchroniser.
     - ``clocking`` bench and the lane's bring-up, which opens the gate with the divider held. The reset
       test in Icarus is not built yet.
   * - DR7
     - moderate
     - At rscale 1.2 the termination is up to 132 ohm, the unterminated driver returns an echo 15 UI later
       of up to 20 mV and 6 ps, which takes most of the eye margin at ss_hot.
     - Termination switch of at most 3 % of a leg, pulse responses at least 32 UI long, and a leg trim if
       the eye rows miss at ss_hot.
     - ``rxfe`` bench prints the switch resistance at every corner, at most 1.29 ohm (ss_hot).
       ``lane_long`` eye rows at ss_hot, 81.7 mVppd and 0.70 UI on the schematic. Model agreement is not
       built yet.
   * - DR8
     - moderate
     - Faults aimed at a five-corner lane row repeat the lane's block work at every corner, so CI takes 24
       to 46 minutes against its aim of 30.
     - Block runs inside a bench stay under 2 CPU minutes a corner, and faults aim at short benches.
     - CI wall time, recorded in the README: 32 minutes on 8 cores for the first lane, over the aim of
       30. No fault is written yet.
   * - DR9
     - moderate
     - With -30 dB from D3 and D4, both switching at the strobe's crossing move every sampling instant by
       4 to 6 ps, which leaves under 1 ps of timing margin at ss.
     - Guard the strobe pair in the flex model (-40 dB from its neighbours), and put crosstalk onto the
       strobe into the model and the budget.
     - Channel tests of both coupling figures. The model's aggressors on the strobe are not built yet.
   * - DR10
     - moderate
     - With equal predriver capacitors the PMOS gates cross where both switches are off, the tail
       collapses for part of each slow edge and the common mode moves about 65 mV.
     - Make-before-break predriver, whose slew capacitors act only on the gate that turns its switch off.
     - ``driver`` bench prints the tail node minimum and the common-mode ripple over PRBS7 at the slowest
       code, at least 0.437 V and at most 57.7 mV (ff_cold) on the schematic.
   * - DR11
     - moderate
     - The timing budget ignored that offset and noise narrow the eye at the decision level, and that the
       strobe's own offset moves each edge by 4.7 ps.
     - Budget the margin at the decision level, count the strobe's offset as duty-cycle error, and train on
       both edges' errors.
     - The model's timing_margin with the offset bench's figures; neither is built yet.
   * - DR12
     - moderate
     - Only D3's deser loaded c2 and c4 in the lane, so the tree's capture edges came 20 to 40 ps early at
       ss and their power was missing from the energy row.
     - Every clock line crosses the slices as an RC ladder loaded with the other seven bits' clock-pin
       charge, and that power is in the strobe's share.
     - ``lane_long`` measures the clock-pin charge at its corner and loads each line with it; energy
       (0.217 pJ/bit at tt on the schematic) and PRBS rows.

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
     - ``deskew`` range at ff_cold and ff_hot, 165.6 and 187.1 ps on the schematic. Short-hop training at
       every corner needs the logic and the model, which are not built yet.
   * - R2
     - serious
     - rdclk toggles on a c4 edge, and deser outputs that change on the same edge race the logic's flops,
       so some lanes or corners take a mix of old and new bits while every row passes.
     - The deser outputs change on the c4 edge midway between rdclk edges. The flow's input constraints
       against c8 are to be taken from the transistors at the slow and fast corners.
     - ``capture`` bench prints the smallest time from a deser output change to an rdclk edge, 209 ps at
       ss_hot and 241 ps at tt on the schematic. The lane samples the outputs just ahead of each rdclk edge.
       The flow constraints are not built yet.
   * - R3
     - moderate
     - Mismatch in the delay chains and strobe buffers changes pulse widths by a few ps sigma, which no
       budget holds and no bench measures.
     - Draw thresholds in the delay line as well, and print the worst duty-cycle and data pulse-width
       errors over fixed seeds.
     - ``deskew_mismatch`` bench over ten seeds at code 127 gives a worst clock pulse-width error of 12 ps
       at tt and 24 ps at ss_cold on the schematic, so the case holds and is still open. Its fix and its use
       in the model and the timing budget wait for the model.
   * - R4
     - moderate
     - The driver's common-mode loop, compensated on a bench load of 0.3 pF, sees about 25 pF on the 10 cm
       line and may ring or oscillate after enable, which a 13 ns lane run cannot show.
     - A common-mode step and enable test into the bench load and both terminated channels, run until
       settled.
     - ``driver_cm`` bench at every corner into the bench load and both channels, terminated. The first
       loop had 23 degrees of phase margin on the long channel at tt. After the fix the worst overshoot is
       22 % (long channel, ss_hot) and the smallest phase margin 62 degrees (long channel, ff_cold), on the
       schematic, with no sustained ringing.
