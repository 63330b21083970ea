Driver swing under threshold mismatch
=====================================

The driver's 2.5 mA tail was mirrored from the 100 µA reference through a
local chain: a 4-fin copy of the reference diode (20 µA), an 8-fin NMOS
diode and its 8-fin mirror, and a 5-fin PMOS diode with a replica of the on
switch, which set the gate of the 620-fin tail. Every device of the chain
ran at 2.5 to 6 µA a fin. An operating-point deck of ``bias`` and ``drv``
into 100 Ω, with the project's mismatch convention (15 mV × sqrt(2/nfin)
threshold sigma on every transistor), gave 189.6 to 339.0 mVppd over ten
seeds at tt (standard deviation 45.8 mV) and 166.3 to 307.6 mVppd at
ss_cold. Shifting one device at a time by its own sigma moved the swing by
29.1 and 30.5 mVppd for the NMOS pair, 21.4 for the tail diode, 19.9 for the
4-fin copy and 9.5 for the reference diode in ``bias``. The root sum of
squares was 52 mVppd.

The tail now takes its gate straight from ``vbp`` through a transmission gate
that carries no DC, so the only matched pair left is the 16-fin reference
diode and the 480-fin tail, at the same current density. The tail runs at
about 0.2 V of Vsd against the diode's 0.39 V, which the fin count absorbs:
460 fins gave 220.4 mVppd at ss_hot and 257.2 at ff_hot, and 480 fins centre
the corners at 228 to 267 mVppd. The remaining swing sigma is about 10 mVppd,
nearly all of it the reference diode's threshold, which every driver of the
die shares. The common-mode amplifier's input pair went from 4 to 16 fins
and its load from 16 to 64 fins, which halved its offset sigma to about
8 mV. That cost loop margin until the amplifier's tail was cut from 20 to
about 12 µA (``drv-cm-loop-input-pair.rst``).

The local bias now draws about 32 µA instead of 60 µA, and the tail about
3.6 % more at tt because the swing was centred higher, so the driver's PRBS7
power at tt rose from 1.98 to 2.03 mW (``driver`` bench, run folder
``build/signoff/drv-driver-tt``), about 0.004 pJ a bit.

The ``mismatch`` bench now draws mismatch on ``bias``, ``predrv`` and ``drv``
over its ten seeds, and the datasheet gives the figures of its rows.
