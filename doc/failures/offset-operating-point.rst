Offset bench operating point
============================

The first ``offset`` deck at tt placed ten data slices (termination, amplifier,
converter, delay line at code 64 and both samplers) with their sweep sources
and clocks, and asked ngspice for an operating point. Gmin stepping, source
stepping and the transient operating point all failed, and the run spent 11
minutes of CPU before it gave up with "timestep too small" at ``vbn``.

The bench now starts every deck from rest with ``uic``. The supply and the
pad common mode ramp up over 30 ps, and each sweep waits 0.5 ns before it
starts. This is the start that the lane's block runs use. The amplifier bias
and the termination centre taps settle well inside that wait, and the
converter crossings that followed matched the ``rxfe_offset`` figures for the
same seeds within 0.2 mV.
