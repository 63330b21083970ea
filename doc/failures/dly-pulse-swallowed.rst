Delay line swallowed pulses at long codes
=========================================

The first transistor version of ``dly`` had 16 loaded stages with two load
elements on every stage. The ``deskew`` bench probe at ss_hot lost the whole
100 ps settling pulse at code 127: the swing at the chain's nodes fell from
0.60 V at stage 2 to 0.34 V at stage 10 and to nothing after it, because each
stage took about 45 ps and its edges were longer than the pulse. A 78 ps strobe
phase would have been lost in the same way.

The chain now has 32 loaded stages with one element each, so the same range
is spread over twice the stages and every stage stays near 20 ps at ss_hot.
The element capacitor went from 2.0 fF to 1.7 fF at the same time, which
brought the range at ff_cold from 216 ps to 172 ps and the mean step at ss_hot
to 3.4 ps.
