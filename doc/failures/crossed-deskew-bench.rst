Deskew bench stops at three crossings
=====================================

``make crossed`` (``runs/crossed.txt``) runs the ``deskew`` bench on the delay line at the four
crossings. It gave figures only at ss with 0.735 V and -30 C: a largest step of 4.74 ps, a range of
304 ps, no runt pulse at the coarse boundaries and 5 at the moves between them. At the other three crossings the bench stopped
before it printed a step or a range.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Where the bench stopped
   * - ff, 0.665 V, 100 C
     - code 31, rising and falling delays 5.88 ps apart, read as a code change that met an edge
   * - ss, 0.665 V, 100 C, rscale 0.8, cscale 0.9
     - "time goes backwards" while it builds its sources, before the sweep
   * - ff, 0.735 V, -30 C, rscale 1.2, cscale 1.1
     - code 112, rising and falling delays 6.04 ps apart

The first and the last may be a real difference of the two chains at those points or a code change
placed too close to an edge by the bench's schedule, which the runs do not tell apart. The second is
in the bench's source schedule. None is mended here, and the crossings stand in ``signoff/pending`` as
crossed-deskew. The bench measures ``dly`` alone. ``sdly`` and the clkbuf trim had no bench at the
time of these runs.
