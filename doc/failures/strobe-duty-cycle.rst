Strobe duty-cycle error at the sampler pins
===========================================

The strobe's duty cycle as the samplers see it is the interval from a rising
clk to the next rising clkb, against a UI. With no mismatch it must stay within
2 ps through c2c, stbgate, sdly at code 63 and clkbuf at trim 8. The path from
bench buffers at the converter's inputs to the clock lines and 16 pin loads
missed it at the slow corners in three designs of the delay cell and buffer,
each run with a 2 ps step limit unless said otherwise, and met it once the gate
was changed. The last two rows come from ``strobe_duty_cycle`` in
``benches/strobe_parts.py``, run under ``signoff sim`` on the schematic at
every corner, and the others from the same path in standalone decks.

=============================================================  ========  ========  ========
Design                                                         tt        ss_hot    ss_cold
=============================================================  ========  ========  ========
17 groups, LVT switches of 1.5 fins a fF (4 ps step limit)               5.42 ps
the same with SLVT switches of 3 fins a fF                     1.80 ps   3.18 ps
one run of stages for each bit, with the trimmed buffer        1.97 ps   3.23 ps   2.35 ps
the same with the clocked inverter gate                        0.12 ps   0.20 ps   0.09 ps
=============================================================  ========  ========  ========

The third row is the delay cell and buffer kept, with the first gate. Most of
its error comes before the delay cell. Taken as differential signals at ss_hot,
the converter's outputs stay high within 0.1 ps of a UI, the gate's outputs 2.7 ps longer, the delay
cell's outputs 2.8 ps longer and the sampler pins 3.2 ps longer. The gate takes
gatep through a NOR from the converter's inn and gaten through a NAND from its
inp, and the two gates' rising and falling delays differ. The delay cell passes
a duty-cycle error at a clean input 1.12 times as large at code 63.

The fix is in the gate. Each phase now passes through a clocked inverter, and
the two share one PMOS and one NMOS enable device at the rails, so both
differential edges come from the same kind of stack. The last row comes from the
same ``strobe_duty_cycle`` runs on the schematic, 22.7 to 26.8 CPU seconds a
corner, and is within the 2 ps budget at every corner (0.10 ps at ff_cold and
0.17 ps at ff_hot). With mismatch, the worst of ten seeds at ss_hot fell from
3.58 ps to 3.27 ps (seed 6), within the 5 ps budget. The gate itself is
described in ``stbgate-duty-cycle.rst``. The clkbuf trim, set by strobe
centring, takes any remaining error out in use, but the budget holds before the
trim.
