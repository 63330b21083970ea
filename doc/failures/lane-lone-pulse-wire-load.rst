Lone weak pulse lost in the data path at doubled wire loads
===========================================================

At the sign-off wire loads ``lane_long`` at ss_hot compared 128 bits with 1 error, where the other four
corners and the first estimate of the wire loads read none (``runs/wireload_2.txt`` and
``runs/wireload_1.txt``, run folders ``build/signoff/wireload-2`` and ``build/signoff/wireload-1``,
schematic, 188 bits simulated a corner). The logic had trained D3 to deskew code 10, strobe code 13 and
trim 7, and the measured sampling phase was 0.76 ps from the predicted one, so the codes were not the
cause.

A rerun of the same bench with the sampler outputs, c2 and the deskew cell's outputs saved (a scratch
copy of the bench, ``signoff sim signoff/ranzel.toml lane_long --corner ss_hot``, same codes, same
error) shows the falling-edge sampler's output stay low on one odd bit that was a 1. The rising-edge
sampler made no wrong decision. At the pads that bit is a lone 1 after four 0s, crossing zero for 52.7
ps (0.67 UI) and peaking at 38 mV. No crossing of it reaches the sampler input, so the pulse is lost
in the receiver amplifier, the converter or the deskew cell, ahead of the samplers and the deser.

The same pulse at the first estimate of the wire loads reached the sampler input 36.9 ps wide, against
52.9 ps at the pads, so the data path was already taking 16 ps off its weakest pulse. The receiver
front end alone moved little with the loads: the ``rxfe`` bench at ss_hot gives 16.7 dB and 15.23 GHz
at the first estimate and 16.7 dB and 15.09 GHz at twice it, with 0.09 and 0.17 ps of data-dependent
jitter on its own test pattern (``build/signoff/s3-rxfe-1``, ``build/signoff/s3-rxfe-2``, schematic).
Which stage swallows the pulse is not yet found; the next step is to probe the amplifier outputs,
the converter outputs and each coarse tap of ``dly`` on this pulse at both loads.

At one and a half times the first estimate the lane at ss_hot also read 1 error in 128 bits, and at tt
none (``runs/wireload_1.5.txt``, ``build/signoff/wireload-1.5``, schematic).

Not fixed. The row ``prbs_long`` stands in ``signoff/pending`` with this figure.
