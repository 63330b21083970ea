Evenly spaced loss sections on the long channel
===============================================

The first long ladder put the loss of every eight sections into the last section of each group, one every 27 ps. Its SDD21 rose by 5 dB near 18 GHz against a ladder with four times as many sections, and groups of sixteen moved the same bump down to 9.6 GHz, inside the band of the data. The series resistance of each lossy section is a small discontinuity of a few percent, and with even spacing the reflections add in phase at 1 / (2 × group delay).

Each lossy section now sits at a golden-ratio offset inside its group, so the reflections add at no single frequency. SDD21 then stays within 0.3 dB of the finer ladder up to 20 GHz, and the single-bit pulse within 1.5 % of its peak. The scikit-rf model showed the fault and `test_sections_resolve_the_edge` in `tests/test_channel.py` now covers it. The channel does not follow the corners, so no corner applies.
