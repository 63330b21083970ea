Slow second output of the sampler latch
=======================================

The first sampler put a NAND set-reset latch behind the StrongARM stage. In a standalone deck of the sampler at ss_cold, the StrongARM stage decided in 9 ps, but the NAND latch flipped its two outputs one after the other. The first output crossed mid-rail 22 ps after the clock and the second 40 ps after it. That was because the second NAND waited for the first one's output and had to pull down through a two-high stack.

The output latch is now driven from both sides. Each output is pulled up directly by the StrongARM node of its own side, and pulled down through a one-fin inverter from the other side. A weak cross-coupled pair holds the state through precharge. In the same deck, both outputs now cross 25 to 26 ps after the clock at ss_cold and 18 ps after it at ff_hot.
