Bring-up time of the lane
=========================

A lane run simulated 188 bits and compared 128 of them. The other 60 went to the bring-up: the gate
opened at 1.0 ns, the divider's reset was held 16 strobe cycles (2.5 ns) after that, rdclk's first edge
came about 0.9 ns after the release, and its stale group was dropped. The transient stays at its 2 ps
step limit throughout, so its CPU time follows the simulated time, and a whole lane run took 822 to
946 CPU s at the five corners (``runs/wireload_2.txt``) against 560 s in the CPU budget.

The 16-cycle hold is the sequencer's, and the ``clocking`` bench checks it at every corner, with the
gate opened on a running strobe, runt-free gating and the divider released on a low phase. The lane
needs less. Its divider must stay in reset through the gate's start-up pulses and then be released on
a clock that runs regularly. In the lane the gated clock reached D3's clock pins regularly 0.49 to
0.76 ns after the gate opened (long channel at tt and ss_hot, short hop at tt), after a lone pulse of
about 50 ps at the opening. The divider's own synchroniser then takes two falling clk edges, so a
release after two regular clock periods starts it as the sequencer's later release would. On the long
channel the strobe's first two crossings reach the pads at 0.72 and 0.77 ns at tt, 0.73 and 0.78 ns at
ss_hot and 0.72 and 0.78 ns at ss_cold.

The lane now opens the gate at 0.85 ns and releases the divider 8 strobe cycles later. It fails when
fewer than two strobe crossings precede the gate, when fewer than two regular clock periods reach D3
before the release, when rdclk moves while the divider is held, and when rdclk then misses an edge
8 UI after the last. It simulates 170 bits, still compares 128 from rdclk's second edge after the
release, and the eye at the pads still covers more than one period of the PRBS7 after its first 12
bits. A hold of 7 cycles was tried first (168 bits): it left only two regular clock periods before the
release on the short hop, the third edge 19 ps before it, too little margin for a change of the strobe
path, and a hold of 6 left a single period at ss_hot.

Each run is ``signoff sim signoff/ranzel.toml BENCH --corner C --out FOLDER`` (schematic). The runs
before the change are in ``build/signoff/before-lane-tt`` and ``before-lane-ss_hot``, and for the
short hop and ss_cold the figures of ``runs/wireload_2.txt``, which the same tree made. The runs after
it are ``build/signoff/cpu-lane-tt``, ``cpu-lane-ss_hot``, ``cpu-lane-ss_cold`` and
``cpu-lane_short-tt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - long, tt
     - long, ss_hot
     - long, ss_cold
     - short, tt
   * - Errors in 128 bits
     - 0, 0
     - 1, 1
     - 0, 0
     - 0, 0
   * - Pad eye height (mV)
     - 86.36, 86.36
     - 80.00, 80.01
     - 66.19, 66.19
     - 224.97, 224.97
   * - Pad eye width (UI)
     - 0.7136, 0.7136
     - 0.6521, 0.6521
     - 0.6897, 0.6897
     - 0.7129, 0.7129
   * - Model agreement (%)
     - 1.56, 1.56
     - 2.67, 2.67
     - 3.28, 3.29
     - 0.50, 0.49
   * - Latency (ns)
     - 3.3483, 3.3484
     - 3.5317, 3.5310
     - 3.4732, 3.4727
     - 3.3421, 3.3381
   * - Energy (pJ/bit)
     - 0.2940, 0.2931
     - 0.2603, 0.2602
     - 0.2538, 0.2539
     - 0.3221, 0.3219
   * - Phase error (ps)
     - -0.75, -1.01
     - 0.76, 0.92
     - -1.26, -1.43
     - 0.77, 0.72
   * - Deskew code, strobe code, trim
     - 26, 14, 7 and 25, 13, 6
     - 10, 13, 7 both
     - 33, 15, 5 and 33, 15, 4
     - 25, 46, 7 both
   * - Transient time points
     - 7367, 6667
     - 7367, 6667
     - 7367, 6667
     - 7367, 6667

The error at ss_hot is the lone weak 1 of ``doc/failures/lane-lone-pulse-wire-load.rst``, which the
lane reads with either bring-up. At tt and ss_cold the block runs' changes
(``doc/failures/lane-block-runs-time.rst``) moved the strobe delays by up to 0.36 ps, and training chose
a neighbouring trim, and at tt neighbouring codes, which moved the phase error by 0.17 to 0.26 ps. On the
short hop, at unchanged codes, the latency came out 4.1 ps shorter, all of it in the time from the pads
to the rdclk edge that takes a group. Its cause was not traced.

With other jobs sharing the machine, the CPU time of one ngspice iteration varied by a third between
runs, so the time points give the saving better than the seconds: the transient does 9.5 % less work.
The runs after the change took 527, 506, 513 and 541 CPU s, of which 405, 390, 396 and 426 s were the
transient. Run at tt at the same time as a copy of the tree before the change, the lane took 513 CPU s
against 574 s, of which the transient 407 s against 455 s and the block runs 105 s against 117 s
(``build/signoff/pair-lane-tt``, the run after the change). Opening the gate sooner, on the strobe's first crossings, would save a bit at most, because
the gated clock needs two falling strobe edges after the gate opens.
