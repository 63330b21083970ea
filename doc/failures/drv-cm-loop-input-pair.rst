Common-mode loop margin with the wider amplifier input pair
===========================================================

To cut the common-mode spread under mismatch, the common-mode amplifier's
input pair was widened from 4 to 16 fins and its PMOS load from 16 to 64
fins, at the same 20 µA tail. Over ten seeds of an operating-point deck of
``bias`` and ``drv`` the common mode then stayed within 0.337 to 0.370 V at
tt, against 0.328 to 0.393 V with the narrow pair.

The ``driver_cm`` bench at tt (run folder ``build/signoff/drv-cm-tt``,
schematic) then gave 53.1 degrees of phase margin on the long channel,
against 65.1 degrees before. The loop's AC deck alone, run from a scratch
copy of the bench at ff_hot, gave 49.2 degrees on the long channel and 45.1
degrees on the short channel with the termination-off load in the reduced
mode. The wider pair runs deeper in weak inversion, so its transconductance
rose by about a third at the same current and the loop crossed at a higher
frequency (136 MHz against 106 MHz on the long channel at ff_hot).

Restoring the 4-fin pair gave the old margins back (62.8 degrees at ff_hot on
the long channel), and a 700 or 800 fF Miller capacitor alone lifted the
long channel to 56 to 58 degrees but left the reduced mode at 46 to 48
degrees at ff_hot. The amplifier tail now has 5 fins (about 12 µA) and the
Miller capacitor 700 fF. The same AC deck then gave 57.7 degrees or more at
every corner and load, the smallest on the bench load at ff_cold, and the
``driver_cm`` rows are recorded in the datasheet.
