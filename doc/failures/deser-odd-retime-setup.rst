Odd-bit retiming flop short of setup time at ss_hot
===================================================

The deser takes the falling-edge sampler's output qo, launched on rising clkb, and retimes it on the
next rising clk edge so that the odd and even bits change together. After the third stages of
``clkbuf`` were given 20 PMOS fins and larger trim loads, the ``capture`` bench read 5 errors in 128
bits at ss_hot and none at the other corners.

Every error was an odd bit, a 0 read as 1 after a 1. Both samplers had decided every bit correctly,
read 70 ps after each clock edge (0 errors in 144 bits). The qo outputs of the five failing bits fell
35.7 to 36.7 ps after rising clkb, against 32.1 ps for most other falling outputs. After the deser's
input buffer, these edges reached the retiming flop 21.7 to 22.5 ps before rising clk. At that moment
the flop's master node had fallen only to 0.17 V, and its keeper then pulled it back high. The same
flop took every edge that came 22.7 ps or more ahead of the clock.

The new ``clkbuf`` kept the rising edges where they were, 78.1 ps from rising clk to rising clkb at
trim code 8. It shortened the high phase of both clocks at the pins from 80.0 to 76.2 ps at ss_hot,
so clkb now falls 2.0 ps before clk rises instead of 2.0 ps after. The master's NMOS pass gate, which
passes a falling input, is driven by clkb and now closes that much sooner. The old buffer gave the
flop 21.5 ps of setup on its slowest qo edge at ss_hot, which was just enough. A copy of the bench's
ss_hot deck with the old buffer at trim code 0, where rising clkb is only 70.7 ps ahead of rising clk,
read 5 errors in 128 bits, again all odd bits, while both samplers decided every bit correctly. The
flop therefore never had room for the trim's range, and the buffer change only showed it.

The retiming flop is now a latch that is open while clk is high. A late qo passes through as it
arrives, and the latch closes on the falling clk edge, before the sampler's next output reaches it.
The odd bit still changes shortly after rising clk, so the c2 edges sample the pair near its middle.
The table gives the smallest margins over the run at ss_hot with trim code 0, where qo arrives latest
against clk, and at ff_cold with trim code 15, where the latch closes latest against the next qo.

.. list-table::
   :header-rows: 1

   * - Margin
     - ss_hot, trim code 0
     - ff_cold, trim code 15
   * - Latch input change to latch close
     - 91.6 ps
     - 130.0 ps
   * - Latch close to the next latch input change
     - 56.0 ps
     - 23.7 ps
   * - Odd bit change to the next c2 edge
     - 58.2 ps
     - 34.6 ps
   * - c2 edge to the next odd bit change
     - 85.0 ps
     - 119.0 ps

The margins come from copies of the bench's PRBS7 decks with probes inside the deser, each reading
128 bits without error. The ss_hot copy ran with the bench's first solver setting (8 ps steps). The
ff_cold copy stalled there and ran with the second (5 ps steps, tighter reltol).

With the latch, ``signoff sim`` of the ``capture`` bench reads 0 errors in 128 bits at all five
corners, with the sampler's clock to q at most 36.7 ps (ss_hot) and 101 to 161 s of CPU a corner. The
``clocking`` bench shows no runt pulse or divider error and a live alive output at all five corners.
The ``clkbuf`` trim is unchanged.
