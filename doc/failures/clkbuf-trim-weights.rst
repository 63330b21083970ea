Trim of the clock buffer not monotonic at the fast corners
==========================================================

The first trim in ``clkbuf`` had binary load elements of 0.67 to 3.98 fF on the
last stage's inputs, switched by LVT NMOS of about 1.5 fins a fF, and its sizes
were set at ss_hot, where its 15 steps ran from 0.93 to 1.13 ps. At ff_cold the
same trim stepped back by 0.29 ps from code 6 to 7 and at ff_hot by 0.39 ps, and
at tt its steps ran from 0.53 to 1.33 ps. The one-fin switch of the smallest
element had a time constant close to the fast corners' edge, so the small
elements weighed relatively less there: at ff_cold the four bits weighed 1, 3.3,
7.3 and 12.2 times the first instead of 1, 2, 4 and 8.

The switches are now SLVT NMOS with about 4 fins a fF, so every element's plate
settles well inside the fastest edge and the bits keep their ratios at every
corner. The trim is monotonic at all five corners, with steps of 0.39 to 0.45 ps
at ff_cold and 1.0 to 1.14 ps at ss_hot.
