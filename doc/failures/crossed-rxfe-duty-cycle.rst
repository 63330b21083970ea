Receiver duty-cycle error at ss_hot with fast passives
======================================================

At the crossing of ss_hot with rscale 0.8 and cscale 0.9 (``make crossed``, ``runs/crossed.txt``) the
``rxfe`` bench gives a duty-cycle error of 3.97 ps and an edge spread of 4.02 ps on each converter
output, against 2 ps for c2c with no mismatch and 4 ps for the amplifier and converter together in the
timing budget. The other three crossings give 0.47 to 1.09 ps.

With rscale 0.8 the termination is 82 ohm and the amplifier's load resistors are a fifth below nominal,
so the pad swing falls to 86.7 mVppd and the amplifier's gain to 12.7 dB, while its output common mode
is 0.439 V. At ss_hot with rscale 1.2 the same bench gave 16.7 dB and 0.424 V. The converter then sees
a smaller and higher swing, and its rising and falling thresholds sit at different points of the
slower edges.

The earlier converter's pseudo-differential input inverters have a trip point fixed by the devices
alone, 4 to 32 mV below the amplifier's output common mode over the nine corners, and that common
mode moves with rscale, the process and the input common mode.

A self-biased differential converter was tried in its place: an NMOS SLVT pair of 4 fins a side
whose PMOS loads and tail take their gates from the average of the two outputs through two 30 kohm
resistors, followed by 3:2 SLVT output inverters. It brought the duty-cycle error to 0.67 ps at this
crossing and under 0.7 ps at every locked corner and crossing (``rxfe``, schematic, one PRBS7 period
of 127 bits), and the ``offset`` row still held at tt (8.02 mV). Its mismatch, however, raised the
strobe's duty-cycle error at the sampler clock pins to 7.97 ps at tt, 12.42 ps at ss_hot and 17.18 ps
at ss_cold, worst of ten seeds, against 5 ps (``mismatch`` bench, schematic). With mismatch on its 13
transistors alone the error was 10.62 ps at ss_hot, and with mismatch on every transistor but those
3.57 ps. The trial converter was withdrawn, so the earlier one stands.

The crossing stays in ``signoff/pending`` as crossed-rxfe. A converter that tracks the common mode
needs input devices wide enough for the mismatch row, which was not tried.
