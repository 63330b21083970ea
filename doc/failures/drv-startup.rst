Driver start-up from rest
=========================

A deck that starts from 0 V with a ramped supply (``uic``), as the lane bench
does, showed the first driver taking about 5 ns to build its swing at tt.
The 200 fF capacitor from the tail gate to vdd was charged by the 20 uA of
the local bias, which takes about 4 ns. The common-mode amplifier charges
its compensation with the same small current, so the sinks lag the tail and
the common mode rises to about 0.43 V before the loop pulls it back.

The tail-gate capacitor is now 50 fF. The swing builds up within about 2 ns,
and the PRBS7 common-mode ripple at the slowest code is 38 mV at tt instead
of 49 mV with no capacitor. The common mode still needs about 5 ns after the
supply ramp to fall below 0.40 V and about 10 ns to settle within 10 mV of
its final value at tt, so a lane that starts from rest should give the
transmitter that long before it compares bits.

With the tail mirrored from the reference diode and the amplifier tail cut
to about 12 µA (``drv-tail-mismatch.rst``), a scratch deck of ``bias``,
``predrv`` and ``drv`` into 100 Ω, with a 200 ps supply ramp and data
toggling every 780 ps, reached 90 % of its final swing within the fourth
data bit (2.38 ns) at tt, as the earlier chain did. At ss_hot it took 5.51 ns
against 4.73 ns, and the common mode fell below 0.40 V at 7.90 ns against
7.14 ns, because the smaller amplifier current charges the compensation more
slowly. In the reduced mode at tt the swing took 3.17 ns and the common mode
6.32 ns.
