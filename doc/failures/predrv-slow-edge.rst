Predriver slow edge short at the fast corners
=============================================

With slew capacitors of 16, 32 and 64 fF the ``driver`` bench gave a slowest
edge of 22.7 ps at ff_cold against 43 ps at tt, so the ``driver_edge_slow``
row (at least 35 ps) failed at ff_cold. The switch gates cross near 0.2 V,
where the steering is set by how fast both gates move, and at ff_cold the
predriver transistors carry about 2.7 times the current that they carry at
ss_hot.

The first fix kept NMOS switches and made the capacitors four times larger.
That met the row at ff_cold (35.9 ps) but left the slowest edge at 165 to
235 ps at ss_hot, because an NMOS switch lets go of its capacitor near
vdd - Vt and the falling gate then sat for over 100 ps at about 0.39 V,
where its switch is barely on. The switches are now transmission gates driven
by the code and its complement, and the capacitors are 90, 180 and 360 fF.
The slowest edge is about 39 ps at ff_cold. It is still about 195 ps at
ss_hot, because the gate slope follows the transistor current, so you should
pick the short-mode code from the per-code edges that the bench prints on
stderr at tt (about 41 ps at code 3 and 82 ps at code 7).
