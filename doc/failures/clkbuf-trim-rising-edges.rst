Trim of the clock buffer short on the sampling edges
====================================================

The trim in ``clkbuf`` was sized on the mean of clk's edges against clkb's opposite edges, which spanned
16.2 ps at ss_hot and 15.3 ps at ss_cold. The samplers fire only on the rising edges of clk and clkb,
and these moved 13.4 and 13.8 ps over the 16 codes, the figure the model also read. The loads sit on the
input of the last stage, where the third stage's 16 NMOS fins pull them down for clk's rising edge and
its 16 PMOS fins, weaker at the slow corners, pull them up for the falling edge, so each load moved the
falling edge about 40 % further than the rising one.

The third stage now has 20 PMOS fins, so each load moves both edges by about the same, and the loads are
14 to 19 % larger, each bit trimmed to its binary weight from a fit of the measured steps. The rising
edges now span 16.7 ps at ss_hot and 16.6 ps at ss_cold in steps of 1.07 to 1.19 ps, and the edge mean
17.2 and 16.2 ps (``benches/strobe_parts.py``, ``trim_figures``).
