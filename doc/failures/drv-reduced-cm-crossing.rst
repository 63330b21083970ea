Reduced-mode common-mode margin at a crossed corner
===================================================

``make crossed`` at the sign-off wire loads on the merged driver and termination (``runs/crossed.txt``,
run folder ``build/signoff/crossed-driver_cm``, schematic) gave the common-mode loop 44.7 to 46.0 degrees
of phase margin in the reduced mode at ff_cold with slow passives (1.2 times the resistors, 1.1 times the
capacitors), on the bench's two 100 Ω legs and on the short channel with the same legs at its far end.
The project's row driver_cm_reduced_phase_margin asks for 45 degrees at the five locked corners, where the
reduced mode gives 62.4 degrees or more (``runs/driver.txt``). The other three crossings gave 68.9
degrees or more, and the full-current mode at least 52.6 degrees at every crossing.

The crossings are not part of the sign-off configuration, so no row fails in CI, but the miss is real.
The reduced mode halves the sinks, so the pad pole rises and the loop crosses at a higher frequency,
where the slow passives at ff_cold already leave the least margin in the full mode (52.6 degrees). The
failure note "Common-mode loop margin with the wider amplifier input pair" records that a larger Miller
capacitor lifted the reduced mode by only 1 to 3 degrees at ff_hot and slowed the long channel's settling
at ss_hot beyond the bench's run. No fix was tried here. A fix is to switch part of the compensation
capacitance with the ``reduced`` pin, so that the reduced mode gets its own crossing frequency without
slowing the full-current mode. It stands in ``signoff/pending`` (crossed-reduced-cm-margin).
