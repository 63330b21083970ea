Separate weak legs in the termination
=====================================

The first weak legs for the termination-off mode ran from each pad through 98 Ω and their own
transmission gate (1700 NMOS and 3100 PMOS fins) to ct, beside the 50 Ω legs. The ``rxfe`` termination
deck at tt (``runs/rxterm.txt``, schematic) gave these pad loads, fitted as a series RC at 1 GHz and
6.4 GHz:

.. list-table::
   :header-rows: 1

   * - State
     - Separate weak legs
     - Weak legs from the inner nodes
   * - On, en high
     - 259.1 fF behind 97.8 Ω
     - 0.36 fF on the pad (Im(Y)/ω)
   * - Weak, weak high
     - 673.7 fF behind 50.0 Ω
     - 170.1 fF behind 99.6 Ω
   * - Off
     - 931.1 fF behind 33.3 Ω
     - 927.0 fF behind 52.5 Ω

With en high the weak switches' junctions hang behind 98 Ω on the pad itself, and with weak high the on
switches' junctions still hang behind 50 Ω, so both states that carry a signal were loaded. At 6.4 GHz
the weak state's conductance was that of 43.7 Ω, against 76.1 Ω now. With the earlier 7000 and 7000
fin switch the weak state was 753.4 fF behind 50.0 Ω (the same record).

The weak legs now start at legp and legn, behind the 50 Ω leg resistors, and continue through 48 Ω to
their switches. The weak switches then sit behind a conducting on switch when en is high, and the weak
path holds the on switches' junctions near ct when weak is high (``build/signoff/rxterm-tt``).
