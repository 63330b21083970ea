Strobe delay cell remembered the last edge
==========================================

The first ``sdly`` switched its load capacitors with LVT NMOS switches of about
1.5 fins a fF. In the strobe path (c2c, stbgate, sdly at code 63, clkbuf and
the clock lines) at ss_hot, the interval from a rising clk to the next rising
clkb at the sampler pins was 5.4 ps longer than a UI, against 1.7 ps at the
gate's outputs. A standalone deck showed why. At code 63 a bottom plate rose to
0.16 V on each edge and took about 13 ps to return, so a stage's output had not
quite reached the rail when the next edge came 78 ps later. An edge that
followed the one before it by a UI left the cell 2 ps earlier than an edge after
a long gap, and a duty-cycle error at the input grew by a factor of 2.8 through
the cell. Mismatch was amplified in the same way: in a test chain of 30 such
stages at ss_cold, a 5 mV shift on one device moved the output high phase by
0.86 ps, and by 0.26 ps once the switches were four times as strong.

The switches are now SLVT NMOS with 3 fins a fF. An edge a UI behind the last
one now leaves 0.6 ps early at ss_hot, and a duty-cycle error of 4 ps at a clean
input comes out 1.12 times as large at code 63.
