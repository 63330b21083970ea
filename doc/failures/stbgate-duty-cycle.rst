Uneven duty cycle through the strobe gate
=========================================

``stbgate`` passes each phase of the strobe through a clocked inverter, and the
two inverters share one PMOS and one NMOS enable device at the rails. Either
differential edge at the gate's outputs is then made by one PMOS stack and one
NMOS stack, so the two phases come out equal at every corner whatever the ratio
of the stacks. Mismatch in a shared enable device moves both phases alike. While
the gate is closed the clocked inverters float, and two 2-fin devices hold gatep
low and gaten high, the levels of the strobe's low phase. The cell keeps its 150
transistors, and its output buffers are unchanged.

What failed
-----------

The earlier gate took gatep through a NOR gate from the converter's inn and
gaten through a NAND gate from its inp. One differential edge came from the two
gates' stacks and the other from their single devices, and the gap between the
two moves with the corner. In its first sizing, with a 2-fin NOR pull-down
against a 4-fin pull-up stack, the clkb high phase at the sampler pins was
2.1 ps short of one UI at ss_hot in the ``clocking`` bench. A 3-fin pull-down and
5-fin stack moved the error between corners but did not remove it. Through the
converter, the gate, the strobe delay cell at code 63 and the buffer at trim 8,
the duty-cycle error at the sampler pins with no mismatch was 3.23 ps at ss_hot
and 2.35 ps at ss_cold, against the 2 ps budget. At ss_hot the gate's outputs
stayed high 2.7 ps longer than a UI as a differential signal, against 0.1 ps at
the converter's outputs.

Figures
-------

The table gives the largest sampling-interval error at the sampler clock pins
(rising clk to rising clkb and back). It comes from ``strobe_duty_cycle`` in
``benches/strobe_parts.py``, run under ``signoff sim`` on the schematic with the
2 ps step limit. Each corner with no mismatch took 23 to 27 CPU seconds, and the
ten seeds at ss_hot 192 CPU seconds.

=================================  ===========  ==================
Case                               NOR, NAND    clocked inverters
=================================  ===========  ==================
tt, no mismatch                    1.97 ps      0.12 ps
ss_hot, no mismatch                3.23 ps      0.20 ps
ss_cold, no mismatch               2.35 ps      0.09 ps
ff_cold, no mismatch               1.37 ps      0.10 ps
ff_hot, no mismatch                1.55 ps      0.17 ps
ss_hot, worst of seeds 1 to 10     3.58 ps      3.27 ps (seed 6)
=================================  ===========  ==================

The high phases of clk and clkb, reported beside the sampling intervals, fell
from 4.96 ps to 2.06 ps at ss_hot. Most of what is left there is common to both
clocks and comes from the buffer. In a standalone deck of the same path at
ss_hot, the differential high time is 0.15 ps short of a UI at the converter's
outputs, 0.03 ps short at the gate's, 0.17 ps short at the delay cell's and
0.28 ps short at the pins.

The ``clocking`` bench passes at all five corners with the new gate: no runt
pulses, no divider errors and alive every 32 strobe cycles, in 71 to 75 CPU
seconds a corner. It drives the buffer straight from the gate, and its
duty-cycle figure is the worst of the sampling intervals and the high phases.
While the gate is closed, gatep and gaten stay within 1 mV of their rails at tt
and ss_hot.

=========  =====  ===============  ==========  ===========  ============
Corner     Runts  Divider errors   Alive       clk skew     Duty cycle
=========  =====  ===============  ==========  ===========  ============
tt         0      0                pass        1.11 ps      1.63 ps
ss_hot     0      0                pass        1.27 ps      1.85 ps
ss_cold    0      0                pass        1.57 ps      2.13 ps
ff_cold    0      0                pass        0.80 ps      1.72 ps
ff_hot     0      0                pass        0.68 ps      1.36 ps
=========  =====  ===============  ==========  ===========  ============

Mismatch figure and draw order
------------------------------

ngspice draws each transistor's shift from the seed in netlist order, so a
change in the gate's transistor count gives every later cell other draws. A
version with separate enable devices for each phase (152 transistors) met the
same 0.2 ps with no mismatch, but its worst of ten seeds at ss_hot was 7.99 ps
at seed 3. With the gate's draws multiplied by zero and every other draw kept,
that seed still gave 7.68 ps, about 4 ps of it from the strobe delay cell. The
kept version has the old count, so the later cells see the draws they saw
before. With the gate's draws at zero, its two worst seeds give 3.48 ps and 3.76
ps. The worst of ten seeds therefore depends on the draws in the delay cell and
buffer as much as on the gate.

For the gate's own share, standalone decks of the converter, the gate and the
delay cell's input stage ran 40 seeds at ss_hot. The gate adds a duty-cycle
error with a standard deviation of 0.62 ps with shared enables, 0.85 ps with
separate ones, and 0.70 ps around a mean of 2.63 ps with the NOR and NAND.
Roughly equal parts of the 0.62 ps come from the clocked inverters' input
devices and from the output buffers.
