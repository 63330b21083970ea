Common-mode loop margin with the wider amplifier input pair
===========================================================

To cut the common-mode spread under mismatch, the common-mode amplifier's
input pair was widened from 4 to 16 fins and its PMOS load from 16 to 64
fins, at the same 20 µA tail. Over ten seeds of an operating-point deck of
``bias`` and ``drv`` the common mode then stayed within 0.337 to 0.370 V at
tt, against 0.328 to 0.393 V with the narrow pair.

The ``driver_cm`` bench at tt (schematic, in the run folder
``build/signoff/drv-cm-tt`` that the final run reused) then gave 53.1 degrees
of phase margin on the long channel, against 65.1 degrees before. The loop's AC deck alone, run from a scratch
copy of the bench at ff_hot, gave 49.2 degrees on the long channel and 45.1
degrees on the short channel with the termination-off load in the reduced
mode. The wider pair runs deeper in weak inversion, so its transconductance
rose by about a third at the same current and the loop crossed at a higher
frequency (136 MHz against 106 MHz on the long channel at ff_hot).

Restoring the 4-fin pair gave the old margins back (62.8 degrees at ff_hot on
the long channel), and a 700 or 800 fF Miller capacitor alone lifted the
long channel to 56 to 58 degrees but left the reduced mode at 46 to 48
degrees at ff_hot.

The second attempt cut the amplifier tail from 8 to 5 fins (about 12 µA) and
raised the Miller capacitor to 700 fF. The AC deck gave 57.7 degrees or more
at every corner and load, but the ``driver_cm`` bench at ss_hot failed on
the long channel: the common mode peaked 10 mV above its start 4 ns after the
step and was still falling by 0.1 mV over the last 3 ns of the 30 ns run, so
the bench reported that it still drifted. The larger capacitor put the
loop's slow pole-zero pair lower, and the settling at tt grew from 7.5 to
9.7 ns to 9.4 to 12.5 ns (run folder ``build/signoff/drv-cm-tt2``). The
failed ss_hot run's folder was reused by the run that followed.

The amplifier tail now has 5 fins and the Miller capacitor stays at 500 fF.
The AC deck gave 57.9 degrees or more at ff_cold, ff_hot and tt, and the
long channel at ss_hot settled in 15.9 ns with 14.8 % overshoot. The
``driver_cm`` rows at every corner are recorded in the datasheet.
