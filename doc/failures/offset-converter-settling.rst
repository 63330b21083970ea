Offset count with half-period inputs
====================================

The first counting run of the ``offset`` bench at tt changed the noisy input
every half clock period (78 ps), and the two samplers decided on alternate
halves. For seed 1, the rising-edge sampler's counts did not rise through the
levels (1 3 5 4 3 7 4 6 of 8), and the fitted transition was 7.1 mV wide
against 2.5 mV rms of input noise. The falling-edge sampler's was 1.15 mV wide.

Near its threshold the converter takes 60 to 120 ps to follow an input step of
a few millivolts, so each decision read the previous input as much as its own.

Each input is now held for a whole clock period before the decision that counts
it. The rising-edge sampler counts in the first half of the run and the
falling-edge sampler in the second, each clocked only in its own half. The
counts then rise through the levels at every seed.

With 40 decisions a sampler and normally distributed noise from a seeded
generator, the two samplers of one receiver differed by 0.55 to 1.06 mV over
ten seeds, and by 0.7 to 1.5 mV with 32 decisions. They share the amplifier
and converter, whose gain near the threshold is several hundred, so their own
offsets referred to the pads are far smaller, and the difference is the error
of the count. The noise now takes one quantile of the normal distribution from
each equal-probability band at every level, so that its own draw is even. With
32 decisions a sampler the samplers still differ by 0.3 to 1.6 mV
(``runs/offset.txt``), which comes from the converter's dependence on the
previous input near its threshold. The bench takes the worse sampler.
