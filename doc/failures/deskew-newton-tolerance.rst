Deskew sweep with looser Newton tolerances
==========================================

The second attempt at the ``deskew`` bench's CPU time loosened the Newton tolerances, because the sweep
takes nearly four iterations at every time point. On the 3 ns piece of the sweep at tt with a 3 ps step
limit (``doc/failures/deskew-step-limit.rst``, run folders ``build/scratch/tt/bl3``, ``bl3r2`` and
``bl3tol``, schematic), reltol 2e-3 took 3992 iterations and reltol 2e-3 with abstol 1e-9 and vntol
1e-5 took 3934, against 4035 with the defaults. That is 1 to 3 % of the time, so the iterations are set by
the circuit's own switching and not by the tolerances. The bench keeps the defaults.
