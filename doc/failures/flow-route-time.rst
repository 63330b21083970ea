Run time of the flow
====================

The Ranzel architecture holds the flow to 30 CPU minutes. The flow bench
(``signoff sim signoff/ranzel.toml flow --corner tt --out build/signoff/flow-bench``, two threads) took
46.4 CPU minutes, and detailed routing took 37.5 of them: 3.5 in pin access, 12.1 and 12.0 in the first
two iterations, 6.8 and 2.3 in the next two. Pin access before global routing took 3.9 more, and every
other step of the flow together about 4.3. The block has 9,851 cells, 1,494 of them flip-flops with
asynchronous set and reset, each with its own tie cell on the unused set pin.

The first two iterations of the detailed router rip up and reroute every net whatever the violations, and
each costs about the same on this block. What was tried, in CPU minutes of the first iteration unless
stated otherwise:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - The first run, ``make flow`` on four threads at 50 % utilisation
     - 55.5 for the whole flow, 42 in detailed routing, 13.8 in the first iteration
   * - 35 % utilisation and a placement density of 0.5 (the second run)
     - 14.0, and 47.4 for the whole flow
   * - Passive waiting of the router's threads
     - 14.4
   * - One thread in place of four
     - 13.0
   * - Two threads, in the bench
     - 12.1
   * - Global routes from the CUGR router in place of FastRoute
     - 11.1, but 13.4 in the second iteration
   * - Routing layers M2 to M5 in place of M2 to M7 (the third run)
     - 14.2, and 35.8 in detailed routing against 34.3
   * - Clock nets allowed down to M2
     - 13.5
   * - One site of padding beside every cell
     - 12.7
   * - The 1,494 tie cells removed, as an experiment only
     - 13.4
   * - The power grid's shapes removed, as an experiment only
     - 11.2
   * - The per-stage metric reports skipped (kept)
     - about 1 less for the whole flow

Each entry other than the three runs and the bench was one ``detailed_route`` run stopped after two
iterations, on the global routes of the second run or on the placed block of the second or third run
routed again. Those runs were
not kept. The other stages, which can be trimmed further, come to a few minutes at most, so no setting of
the flow brings it within 30 CPU minutes, and most of the time is in the number of cells and pins that
the detailed router must reach on ASAP7. It stays open. A smaller block, for example registers without
reset where the logic does not need one, so that fewer flip-flops need a tie cell, is the likely remedy.
