Converter hysteresis
====================

The first converter cross-coupled the outputs of its input inverters (xn and
xp) with 1-fin inverters to pull their switching together. The
``rxfe_offset`` bench at tt found 16 to 21 mV of hysteresis referred to the
amplifier input over ten seeds, because the coupling inverters and the 2-fin
input inverters form a latch that holds its state until the input overcomes
it. Such a band acts as an offset that follows the previous bit.

The coupling at xn and xp was removed, and only the outputs stay coupled. To
keep the duty-cycle error low without it, the input inverters use 3 SLVT PMOS
fins over 2 RVT NMOS fins. This places their trip point near the amplifier
output common mode, which sits about 0.08 V above vdd/2.
