Delay line quarter element after junction areas
===============================================

With junction areas on every transistor, the first lane's ``dly`` lost monotonicity at ff_hot. The
``.ci/run`` of commit 806e2af measured -0.057 ps from code 0 to code 1 there (bench ``deskew``,
schematic), so the deskew_monotonic row failed. The quarter element's switch and keeper now carry
junction capacitance while it is off, which takes a larger share of its 0.55 fF than of the larger
elements, and its code steps averaged 0.98 ps against 1.62 ps for the steps that turn it off at ff_hot.

The quarter element's capacitor was raised. At 0.8 fF the step from code 0 rose to 0.53 ps at ff_hot,
but the step from code 111 to 112, where the quarter element turns off as a thermometer line turns on,
fell to -0.15 ps at ff_hot, -0.20 ps at ff_cold and -0.14 ps at tt (bench ``deskew`` at those three
corners only, schematic). The capacitor is now 0.62 fF, sized from the sensitivity of both steps in
that run.

With 0.62 fF the smallest step is 0.106 ps at ff_hot (from code 0), 0.322 ps at ff_cold (from code 0) and
0.695 ps at tt (from code 111), with ranges of 164.7, 146.0 and 238.1 ps and largest steps of 2.83, 2.35
and 3.51 ps (``signoff sim signoff/ranzel.toml deskew --corner ff_hot,ff_cold,tt``, schematic). The slow
corners were not rerun with this capacitor. There the steps that turn the element off were 1.19 ps
(ss_cold) and 1.41 ps (ss_hot) at their smallest before the change. The margin at ff_hot is thin, and the
rebuilt coarse-and-fine cell is the real remedy.
