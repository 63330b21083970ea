Short-hop lane closed at slew code 3
====================================

The first short-hop lane used slew code 3, picked because code 7 gives 20-80 % edges of 81 ps at tt,
longer than a UI. ``lane_short`` at tt then counted 19 errors in 144 bits, and the pad eye was closed
(-83 mV). A run of the far die and the short channel alone, without this die's blocks, gave the pad eye at
each code: 247 mV and 0.91 UI at code 0, 241 mV and 0.79 UI at code 1, and a closed eye at code 3. The
make-before-break predriver slows the turn-off edge so much at code 3 that a single-UI pulse never
reaches full swing.

The short hop now runs at code 1, and ``lane_short`` at tt counts no errors in 144 bits with a pad eye
of 240.8 mVppd and 0.79 UI. The codes above 1 remain for slower links, and the slew range that the
specification asks for is still met between codes 0 and 7.
