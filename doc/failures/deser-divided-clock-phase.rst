Divided clocks arrive late against the strobe
=============================================

The first deser plan retimed the rising-edge bit on falling clk edges, so each pair changed half a strobe period after the rising edge. The divided clocks were to sample that pair on the next rising edge. In a standalone deck of ``clkdiv`` at ss_cold with 60 fF on each output, c2 rose 95 ps after clk. That is later than the 78 ps half period, so c2 fell right where the pair changed and the 1:2 stage raced the data.

The deser now retimes the falling-edge bit on rising clk edges, so the pair changes just after clk rises. In the ``capture`` bench, c2 reaches the deser 50 ps after rising clk at ff_cold and up to 101 ps after it at ss_hot. The samplers switch 14 to 26 ps after the clock, so c2 samples every pair well clear of both of its edges. The bench reads PRBS7 without errors at all five corners with this order.
