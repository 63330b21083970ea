Uneven duty cycle through the strobe gate
=========================================

``stbgate`` passes the strobe through a NOR gate on the outp side and a NAND gate on the outn side. In the first version the NOR pull-down had 2 fins against a 4-fin pull-up stack. In the ``clocking`` bench at ss_hot the clkb high phase at the sampler pins was then 2.1 ps short of one UI, over the 2 ps duty-cycle budget of the strobe. In a standalone deck of the gate and buffer at ss_hot, gatep stayed high 1.1 ps too long and gaten 2.1 ps too briefly. ``clkbuf`` pulls the two phases together only in part, so the error reached the pins.

The NOR now has 3 fins in its pull-down and 5 fins in each device of its pull-up stack. The first attempt with 3 fins in the pull-down alone over-corrected and left the clk high phase 2.3 ps short at ss_hot.
