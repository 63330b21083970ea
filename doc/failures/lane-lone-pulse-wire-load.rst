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

At one and a half times the first estimate the lane at ss_hot also read 1 error in 128 bits, and at tt
none (``runs/wireload_1.5.txt``, ``build/signoff/wireload-1.5``, schematic).

Cause
-----

The design review at the doubled wire loads traced the bit into ``dly`` at deskew code 10. The lone 1 was
47 ps wide and full swing at both selected taps of both chains (k0 and k2), and it never reached the
sampler input. The cell's output latch set only while both selections, even and odd, passed a high tap,
and reset only while both of the other polarity's did. A pulse therefore had its width less the spacing
of the two selected taps, one two-stage segment of about 22 ps at ss_hot, to flip the latch: 25 ps here,
too short at the doubled wire loads. Every code loses a pulse that narrow.

Fix
---

The selection that holds the later tap now sets and resets the latch alone in steady state: the even one
at even coarse codes and the odd one at odd ones. Two pairs of hold lines derived from c3 stand in for the
other selection in one set stack and one reset stack of each latch. Each pair goes off within three gate
delays of a c3 edge and comes on only after the moving selection has let go of its old tap, so during a
code step both selections must agree as before. The selections' NAND and NOR, the turn inverters and the
latch were made stronger so that a narrower pulse still swings fully. The versions tried on the way, and
the limit that the chains set at the highest codes, are in the note "Lone pulses through the deskew
cell's output latch".

The timing of every code step was checked by hand before the runs. Going up from an even to an odd coarse
code, and down from an odd to an even one, only c3 changes and the odd selection moves; going up from odd
to even, and down from even to odd, the even selection moves while the odd enable rides out the gap. In
each case the pair that goes off is off before the new enable passes its tap, and the pair that comes on
waits for the old enable to fall below 0.2 V. A scratch run of the cell with the code stepping through
the four cases and no data (``build/scratch/hold_timing.py`` of this work, not kept, schematic) gave these
times from the start of the code edge, the pairs read at mid-rail:

.. list-table::
   :header-rows: 1

   * - Corner
     - Old even enable below 0.2 V (ps)
     - Even pair on (ps)
     - Old odd enable below 0.2 V (ps)
     - Odd pair on (ps)
     - Pair off, first of the two lines (ps)
     - New even enable above 0.3 V (ps)
   * - ss_hot
     - 148
     - 239
     - 187
     - 244
     - 20
     - 67
   * - ff_hot
     - 93
     - 129
     - 112
     - 131
     - 17
     - 42
   * - ff_cold
     - 82
     - 114
     - 98
     - 115
     - 17
     - 38

Runs
----

Bench ``deskew`` at every corner (``signoff sim signoff/ranzel.toml deskew --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --out build/signoff/dly-deskew``, schematic) meets every earlier
``dly`` row, with no lost, added or runt pulse while the code steps across every coarse boundary with
data running, a largest step of 4.37 ps (ff_hot), a smallest of 0.83 ps (ff_cold), a range of at least
175 ps and a slowest stage edge of 18.1 ps (ss_hot). Its new single-pulse part gives a narrowest pulse of
46.0 ps at ss_hot, 42.0 ps at ss_cold, 33.0 ps at tt and 30.0 ps, the narrowest sent, at both fast
corners, so the ``dly_min_pulse`` row (at most 35 ps) is missed at the slow corners. The same part on the
cell before this change passed only the 50 ps pulses, the widest sent, at ss_hot
(``build/signoff/base-pulse-ss_hot``, run from a copy of the previous commit with the new bench). Bench
``mismatch`` at tt, ss_hot and ss_cold (``signoff sim signoff/ranzel.toml mismatch --corner
tt,ss_hot,ss_cold -j 2 --out build/signoff/dly-mismatch``, schematic) gives 5.91 ps worst of ten seeds and
0.30 ps with no mismatch at ss_hot, against 6 and 2 ps.

With this cell ``lane_long`` at ss_hot compares 128 bits with no error. The logic trained every bit to
deskew code 10, the strobe to code 10 (13 before) and the trim to 7, and the pad eye is 80 mVppd and
0.65 UI (``signoff sim signoff/ranzel.toml lane_long --corner ss_hot --out build/signoff/dly-lane``,
schematic, 509 CPU s). At ss_cold it also reads no error (``build/signoff/dly-lane-ss_cold``, 688 CPU
s). With the 6-bit ``clkbuf`` trim merged as well, the CI run of ``runs/ci.txt`` reads no error in 128
bits at every corner of the long channel and on the short hop (schematic, 170 bits simulated a run).
