Termination pad load with en low
================================

The termination had 7000 NMOS and 7000 PMOS SLVT fins in each switch, between the 50 Ω leg and ct. With
en low the ``rxfe`` bench read the pad's capacitance as Im(Y)/ω at 6.4 GHz: 228.69 fF at tt
(``build/signoff/rxterm-base``, schematic, recorded in ``runs/rxterm.txt``) and 306 fF at ss_hot with 0.8 times the resistors
(``runs/crossed.txt``). For a capacitance behind a resistance that reading never exceeds 1/(2ωR), 311 fF
behind 40 Ω, so it gave neither the capacitance nor its effect.

The same deck at tt with the two-frequency fit of the present bench (susceptance at 1 GHz and 6.4 GHz
matched by a series RC) gives 753.2 fF behind 50.0 Ω, and a conductance at 6.4 GHz of 71.8 Ω
(``runs/rxterm.txt``, schematic, the earlier cell given the weak port and no weak legs). The cause is
the switches' drain junctions, about 54 aF a fin at tt (the kit's junction parameters with the project's
per-fin areas), which stay on the leg's inner node when the switch is off.

The bench now reports the on, weak and off states separately, and the off-state figures come from the
fit. The cell was changed in two ways. The on switches were sized to 1.40 Ω at ss_hot, near the 1.5 Ω
limit, with 4400 NMOS and 8100 PMOS fins, 12,500 against the earlier 14,000. The PMOS conducts better at
the top of the common-mode range, where the NMOS is weakest, so this mix needs 400 fins fewer than equal
halves. The weak legs of the termination-off mode continue the 50 Ω legs
from their inner nodes, so in the weak state that node sits within about 50 Ω of ct. At tt the weak
state now shows 170.1 fF behind 99.6 Ω and the off state 927.0 fF behind 52.5 Ω, the weak switches'
junctions included (``build/signoff/rxterm-tt``, ``runs/rxterm.txt``). The off state is the power-down state and carries no
signal. Rows rxterm_weak_pad_cap and rxterm_off_pad_cap bound both capacitances.
