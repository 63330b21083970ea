Clock buffer trim too short at the fast corners
===============================================

On the model tables of the sign-off wire loads, with the receiver offset and the strobe's duty-cycle error
at their limits, training ended with the ``clkbuf`` trim at an end code in every skew case: 0 at tt and
ff_cold, 15 at ss_hot. The 4-bit trim spanned 6.6 ps in all at ff_cold and 10.7 ps at tt, while a 5 ps
duty-cycle error and the strobe offset's 4.6 ps edge shift need about 9.6 ps one way. The trim must move
the rising clk edge against the rising clkb edge by at least 10 ps each way about its nominal code at every
corner, in steps of at most 1.2 ps at the slow corners.

Why four bits could not reach it
--------------------------------

A switched load moves an edge by about its capacitance times the driver's resistance, so one step grows
about 2.5 times from ff_cold to ss_hot. The 4-bit cell stepped 0.40 to 0.45 ps at ff_cold and 1.04 to 1.11
ps at ss_hot (``runs/wireload_2.txt``, schematic). A 4-bit trim has 7 steps above its nominal code 8, and
7 × 1.2 ps = 8.4 ps is short of 10 ps at the slow corners already. A 5-bit trim would need a step that
varies less than about 1.7 times over the corners, and no load element tried here came below 2.4 (SLVT
drivers for the loaded stages gave 2.44). The trim therefore has six bits, t0 to t5, with code 32 as the
nominal zero. The port list of ``clkbuf`` and ``rx_strobe`` changes from t0..t3 to t0..t5, and the logic's
trim port, the STROBE register's trim field ([13:8], reset 32) and the model's tables ([strobe code, trim]
of 64 × 64) follow it.

What was tried
--------------

These attempts ran the ``deskew`` bench's trim part (``trim_figures`` in ``benches/strobe_parts.py``) and
the ``mismatch`` bench's strobe path (``strobe_duty_cycle``) on candidate cells at the sign-off wire loads,
from scratch netlists outside ``signoff`` whose folders were not kept (schematic). The duty-cycle figures
are over 30 mismatch seeds at ss_hot. The 4-bit cell gives 2.23 ps rms, 3.50 ps worst of seeds 1 to 10
and 5.35 ps worst of the 30.

- All 63 units on the input of the last stage, as in the 4-bit cell. The node's 20-80 % edge grew from
  14.8 to 33 ps at code 32 and to 49 ps at the end codes at ss_hot, where it no longer swung to the rails
  (0.05 to 0.59 V).
- Each bit split 65 % on that node (p3) and 35 % on the second stage's output (p2), with 20 n and 20 p
  fins in the second stage. The rising edge at p2 lagged its falling edge, and clk's high phase was 7.0 ps
  short at ss_hot. 26 p-fins brought it within 0.8 ps.
- The same split with keepers of one fin for every 1.5 fF, which settled within two periods, went
  through the ``deskew``, ``clocking``, ``capture`` and ``mismatch`` commands listed below, in earlier runs
  whose folders the final runs replaced. Its trim rows were met (27.34 and 26.95 ps each way at ss_hot,
  12.08 and 11.80 ps at ff_cold, steps of at most 1.03 ps), but the ``mismatch`` bench read 5.06 ps worst
  of ten seeds at ss_hot (limit 5), 2.24 ps at tt and 3.58 ps at ss_cold, and the scratch runs 2.78 ps
  rms.
- With no mismatch in ``clkbuf`` at all, that cell still gave 2.70 ps rms: the loaded nodes passed the
  duty-cycle error of the delay cell and gate on 1.2 times larger. Half the trim load gave 2.31 ps, and
  larger second and third stages with larger loads gave 2.64 ps, so the error follows how much the loaded
  nodes slow down, not their drivers. Stronger keepers (a fin for every 0.5 fF) gave 2.95 ps and
  transmission-gate keepers 2.98 ps, while no keepers gave 2.61 ps with a wider trim, because a keeper
  makes each load's charge depend on how long the node stays high.
- Spreading every bit over the outputs of all three first stages (half on p3, 0.31 on p2, 0.19 on p1,
  with 16 fins in the first stage) gave 2.45 to 2.54 ps. The last stage's own mismatch then added up to
  1 ps at seed 6, and 120 n and 134 p fins there (from 80 and 94) brought the rms to 2.32 ps.

What was built
--------------

Every bit's load is spread over p1, p2 and p3 (and n1, n2 and n3) in the same proportion, so its weight
stays binary whatever the nodes weigh at a corner, and no node's edge passes 23 ps at code 32 at ss_hot.
The plates of the elements that are off float, with no keeper. Each element has about 5 switch fins a
fF. The first stage has 16 fins and its hold inverters 4, the last stage 120 n and 134 p fins. The six
capacitors were set from the bit weights that trim runs fitted at ss_hot, ss_cold and ff_cold, with the
two upper bits matched to the lower bits' mean within 0.3 % so that the carries at codes 16, 32 and 48
step like the others. The always-on element on the clkb side makes code 32 load both sides alike.

The trim part's reading of the mean of both edges averaged every crossing in its window, so a window with
more rising than falling crossings was tilted toward the rising edges. It read 0.6 ps off at some codes
once each code was read over its last two periods. The rising and falling crossings are now averaged apart
and then together, and likewise the clkb edges after and before each rising clk edge.

Run: ``signoff sim signoff/ranzel.toml deskew --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3 --out
build/signoff/trim-deskew`` (``runs/trim.txt``), transistors (schematic). The spans are those of the rising
clk edge against the rising clkb edge from code 32, and the steps the largest and smallest over both that
figure and the mean of both edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Earlier (ps)
     - Later (ps)
     - Largest step (ps)
     - Smallest step (ps)
     - Trim part, CPU (s)
   * - tt
     - TT_EARLY
     - TT_LATE
     - TT_MAX
     - TT_MIN
     - TT_CPU
   * - ss_hot
     - SSH_EARLY
     - SSH_LATE
     - SSH_MAX
     - SSH_MIN
     - SSH_CPU
   * - ss_cold
     - SSC_EARLY
     - SSC_LATE
     - SSC_MAX
     - SSC_MIN
     - SSC_CPU
   * - ff_cold
     - FFC_EARLY
     - FFC_LATE
     - FFC_MAX
     - FFC_MIN
     - FFC_CPU
   * - ff_hot
     - FFH_EARLY
     - FFH_LATE
     - FFH_MAX
     - FFH_MIN
     - FFH_CPU

The rows trim_span_early and trim_span_late (at least 10 ps at every corner) and trim_step (at most 1.2
ps at ss_hot and ss_cold) hold these figures in ``signoff/ranzel.toml``. The trim part now steps 64 codes
and takes TRIM_CPU CPU seconds of each corner's run, against about 15 for 16 codes. MISMATCH_SENTENCE

Consequences elsewhere
----------------------

Each side's delay grows less than in proportion to its load, about 0.57 ps a unit near no load and 0.37 ps
near all 63 units at ss_hot, while their difference, which is the trim, stays even. The model's trim run
composed every trim from single bits and missed the measured trim 63 by 4.75 ps at ss_hot, so the run
failed its 1 ps check. It now adds a term in the square of the code, fitted to trim 63, and checks the
composition at trim 42, where it is off by 0.09 ps at ss_hot, 0.06 ps at ss_cold and 0.02 ps at ff_cold
(scratch runs of ``trim_delays``, schematic). The run measures nine trims instead of six.

At the end codes the two samplers' eye centres lie up to 28 ps apart at ss_hot before any offset, close to
half a UI, where strobe centring would pair each sampler's run with the wrong neighbour. On tables with a
trim of 1 ps a step the first sweeps at trims 0 and 63 did just that, and training chose trim 42 where
trim 29 centres the samplers. ``strobe_centre`` now sweeps at trims 16 and 48 and extends the line over the
whole range.
