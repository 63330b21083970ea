Deskew sweep at a longer step limit
===================================

A longer step limit was the first attempt to bring the ``deskew`` bench under its 180 CPU seconds. The
first 3 ns of the sweep (codes 0 to 15 and one coarse boundary) were cut from the bench's deck and run
with ngspice at several limits, with sources that set no breakpoints (run folders
``build/scratch/tt``, ``build/scratch/ss_hot`` and ``build/scratch/ff_cold``, one folder a limit,
schematic). The steps between adjacent codes differed from those of a 1 ps run as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step limit (ps)
     - Fine steps (ps)
     - Step across the boundary (ps)
     - Delays (ps)
     - Newton iterations
   * - tt
     - 2
     - -0.07 to +0.02
     - +0.15
     - +0.31 to +0.46
     - 5653
   * - tt
     - 3
     - -0.06 to +0.01
     - +0.31
     - +0.82 to +1.13
     - 4035
   * - tt
     - 4
     - -0.18 to +0.07
     - +0.61
     - +1.48 to +2.10
     - 3218
   * - ss_hot
     - 3
     - -0.05 to +0.02
     - +0.25
     - +0.55 to +0.80
     - 3870
   * - ff_cold
     - 2
     - -0.06 to +0.03
     - +0.18
     - +0.43 to +0.63
     - 5908
   * - ff_cold
     - 2.5
     - -0.10 to +0.03
     - +0.36
     - +0.73 to +1.08
     - 4887
   * - ff_cold
     - 3
     - -0.26 to +0.21
     - +0.28
     - +1.10 to +1.63
     - 4242

Every longer limit reads the step across the boundary more than 0.2 ps high at ff_cold or ss_hot, and the
delays drift by more with each coarse value, so the range would move too. The sweep keeps its 2 ps limit.
The ``sdly`` part behaves alike. Its five-cell run at ff_cold read the steps within 0.20 ps of a 1 ps run
at 2 ps and within 0.50 ps at 3 ps (``build/scratch/ff_cold/sdly``), so it keeps 2 ps as well.

The sources without breakpoints stay. At 2 ps they cut the piece's time points from 1779 to 1513 and its
Newton iterations from 6495 to 5653, with the same errors as the PWL sources at tt (+0.15 ps on the
boundary step, fine steps within 0.07 ps).
