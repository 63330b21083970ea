Time-step stalls in the capture and clocking benches
====================================================

The ``capture`` and ``clocking`` decks stopped with "timestep too small" at 5 ps steps, after 0.02 to 9.7 ns depending on the deck and the corner. ngspice always named the input node of the first bench source buffer, but that name only reflects the order of the netlist. Moving the strobe sources behind the data sources made it name the reset buffer instead, at the same time point.

There are two causes. The first was nets that carried only FinFET drains and pass-gate diffusions, which in the ASAP7 models have almost no capacitance. These were the outputs of inverters that stood for the logic's flop inputs on d0 to d7, and en, which reaches only the pass gate of the first synchroniser flop in ``stbgate``. The logic's flop inputs are now 0.5 fF capacitors, and every control source carries 1 fF of wire. After this change tt, ss_cold and ss_hot ran through at 5 ps steps.

The second cause is not understood. At ff_cold and ff_hot, and in some runs at tt and ss_cold, the decks still stalled. Whether a run stalls changes with the step limit, reltol and the matrix solver, in no consistent direction. Gear integration and larger input capacitors did not help. The benches therefore retry a stalled run with a tighter reltol, then with a 2.5 ps step limit, then with 1 ps. Each retry is printed in the progress output. A retry costs CPU time, so ``capture`` takes 150 to 240 s of CPU at ss_cold, ff_cold and ff_hot against 116 to 129 s at tt and ss_hot.

With the shared bench buffer, which has no input capacitor, the ``capture`` bench ran through at every
corner without a retry. Its PRBS run now takes steps of up to 8 ps, which cuts its time points by
29 %, and the whole bench took 106 to 139 s of CPU a corner (``runs/blocks.txt``). Gear integration
at 10 ps stalled at tt, at the 50 ohm input node of the strobe's bench buffer.
