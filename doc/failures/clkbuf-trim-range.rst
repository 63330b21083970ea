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
  through the ``deskew``, ``clocking``, ``capture`` and ``mismatch`` benches with the commands of
  ``runs/trim.txt``, in earlier runs whose folders the final runs replaced. Its trim rows were met (27.34 and 26.95 ps each way at ss_hot,
  12.08 and 11.80 ps at ff_cold, steps of at most 1.03 ps), but the ``mismatch`` bench read 5.06 ps worst
  of ten seeds at ss_hot (limit 5), 2.24 ps at tt and 3.58 ps at ss_cold, and the scratch runs 2.78 ps
  rms.
- With no mismatch in ``clkbuf`` at all, that cell still gave 2.70 ps rms: the loaded nodes passed the
  duty-cycle error of the converter, gate and delay cell on 1.2 times larger. Half the trim load gave 2.31 ps, and
  larger second and third stages with larger loads gave 2.64 ps, so the error follows how much the loaded
  nodes slow down, not their drivers. Stronger keepers (a fin for every 0.5 fF) gave 2.95 ps and
  transmission-gate keepers 2.98 ps, while no keepers gave 2.61 ps with a wider trim, because a keeper
  makes each load's charge depend on how long the node stays high.
- Spreading every bit over the outputs of all three first stages (half on p3, 0.31 on p2, 0.19 on p1,
  with 16 fins in the first stage) gave 2.46 to 2.53 ps. The clock path's own mismatch then added about
  1 ps at seed 6, and 120 n and 134 p fins in the last stage (from 80 and 94), whose delay into the line
  is the longest, brought the rms to 2.32 ps.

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
     - 18.93
     - 18.32
     - 0.63
     - 0.55
     - 34
   * - ss_hot
     - 28.05
     - 26.97
     - 1.01
     - 0.80
     - 33
   * - ss_cold
     - 27.37
     - 26.45
     - 0.95
     - 0.83
     - 37
   * - ff_cold
     - 11.72
     - 11.35
     - 0.40
     - 0.33
     - 40
   * - ff_hot
     - 12.84
     - 12.43
     - 0.44
     - 0.35
     - 41

The rows trim_span_early and trim_span_late (at least 10 ps at every corner) and trim_step (at most 1.2
ps at ss_hot and ss_cold) hold these figures in ``signoff/ranzel.toml``. The trim part now steps 64 codes
and takes 33 to 41 CPU seconds of each corner's run, against about 15 for 16 codes. The ``mismatch`` bench
(``signoff sim signoff/ranzel.toml mismatch --corner tt,ss_hot,ss_cold -j 3 --out
build/signoff/trim-mismatch``, schematic) reads a strobe duty-cycle error of 2.21, 4.48 and 3.43 ps worst of
ten seeds at tt, ss_hot and ss_cold (limit 5 ps), and at most 0.27 ps with no mismatch. The 4-bit cell read
1.81, 3.50 and 2.67 ps (``runs/wireload_2.txt``), so the margin at ss_hot is smaller than it was. Over 30
seeds at ss_hot the scratch runs give 2.32 ps rms against 2.23 ps for the 4-bit cell, and the worst of the
30 is 5.19 ps against 5.35 ps.

Consequences elsewhere
----------------------

Each side's delay grows less than in proportion to its load, while their difference, which is the trim,
stays even. With the first split cell one side moved about 0.57 ps a unit near no load and 0.37 ps near all
63 units at ss_hot, and the model's trim run, which composed every trim from single bits, missed the
measured trim 63 by 4.75 ps there and failed its 1 ps check. It now adds a term in the square of the code, fitted to trim 63, and checks the
composition at trim 42, where it is off by 0.09 ps at ss_hot, 0.06 ps at ss_cold and 0.02 ps at ff_cold
(scratch runs of ``trim_delays``, schematic), and by 0.02 to 0.09 ps in the ``model`` bench runs of
``make tables`` (``runs/model.txt``). The run measures nine trims instead of six and took 16 to 18 CPU
seconds there.

At the end codes the two samplers' eye centres lie up to 28 ps apart at ss_hot before any offset, close to
half a UI, where strobe centring would pair each sampler's run with the wrong neighbour. On tables with a
trim of 1 ps a step the first sweeps at trims 0 and 63 did just that, and training chose trim 42 where
trim 29 centres the samplers. ``strobe_centre`` now sweeps at trims 16 and 48 and extends the line over the
whole range.

Still open
----------

Training on the tables that ``make tables`` wrote with this cell (``runs/model.txt``, model) no longer
ends at an end code at tt and ss_hot, where the 20 seeds train to trims 7 to 12 and 44 to 48, but it ends
at trim 0 in every seed at ff_cold. The model tables put the duty-cycle error at its 5 ps limit and move
the rising and the falling edge apart by twice the offset's shift (3.98 ps at ff_cold), so the two
samplers' centres lie 12.97 ps apart at code 32 there, beyond the 11.72 ps that the trim reaches on that
side. The 9.6 ps counted against the 4-bit trim takes the shift once. The residual skew stays at 0.0506 UI
at ff_cold (0.0925 UI with the 4-bit trim), and the ``logic`` bench passes all 75 cases on these tables.
Scaling every capacitor by 1.15 reached 13.83 ps at ff_cold in a scratch run, but its steps were 1.55 ps
at ss_hot before the weights were set again, and the duty-cycle error with mismatch read 4.90 ps over
seeds 1 to 10 at ss_hot, so it was not kept. A load whose weight falls less at the fast corners, for
example the gate of a transistor, which does not follow cscale, or a seventh bit with the loads
switched onto one side only, would be needed to reach 13 ps there with both rows still met.

A scratch copy of the ``capture`` bench with the trim at codes 0 and 63 read no error at ff_cold and 22
and 18 errors in 128 bits at ss_hot. Each time the wrong bits were one sampler's own decisions, because
the bench centres its data between the two sampling edges, which lie 28 ps off a UI apart there. The deser
was not checked at those codes beyond that.
