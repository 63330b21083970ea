Driver tail current below target
================================

The first driver mirrored the tail from a local PMOS diode that took a quarter
of the bias current from ``vbp``. The ``driver`` bench at tt gave 189 mVppd
instead of 250 mVppd, because the copy of the 100 uA reference diode has only
about 0.39 V across it and delivers 20 uA rather than 25 uA, and the tail runs
at about 0.2 V against the 0.35 V of its diode.

The tail was resized to 620 fins, and a small PMOS that copies the on switch
was placed in series with the tail diode, so the diode sees about the same
source-drain voltage as the tail. The tail-to-diode ratio now moves by about
6 % over the corners instead of 7 %. The swing is 217.5 mVppd at ss_cold and
283.2 mVppd at ff_hot, which leaves about 17 mV to each limit.
