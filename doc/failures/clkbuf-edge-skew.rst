Falling edges ahead at the sampler clock pins
=============================================

The first ``clkbuf`` had equal p- and n-fins in every stage. The ``clocking`` bench then showed clk against clkb skew of 5.0 ps at ss_hot, 3.0 ps at ss_cold and 2.4 ps at tt. The skew came from the last stage, which drives the clock line. Its falling edge at the sampler pins led its rising edge by 4.5 ps at ss_hot, so at every crossing the falling phase was early and each high phase was 4.5 ps short. The earlier stages cancel each other's rise and fall difference, but the last one, with the line behind it, does not.

The last stage now has 47 p-fins against 40 n-fins. In a standalone deck of ``clkbuf`` with the clock line, the skew at the pins is 0.7 ps at ss_hot, 0.5 ps at tt and 0.9 ps at ff_hot. An extra cross-coupled pair on the outputs cut the skew by less than 0.4 ps and was not kept.
