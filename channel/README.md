# Channel models

The package models both Ranzel channels as RLGC ladders whose lossy sections are spaced by lossless line runs. The same pieces feed a 16-port scikit-rf network and an ngspice subcircuit, so the two agree by construction. The tests check that ngspice integrates the ladder as the model predicts.

Every conductor is a 50 Ω line to ground, so each pair is 100 Ω differential. The pairs lie in die order D2, D3, S, D4. Each end of every conductor carries a 1 nH bond wire and a 150 fF pad capacitor to ground. The channels are the project's own models, and no compliance with a standard is claimed.

## Building

Run `python3 -m channel.build` from the repository root. It writes the two ladders and the loss plot, and prints the loss and crosstalk figures at 6.4 GHz.

| File | Contents |
|---|---|
| `build/channel/long.sp` | `.subckt chan_long`, the 10 cm flex line |
| `build/channel/short.sp` | `.subckt chan_short`, the wire-bonded hop |
| `doc/img/channel_loss.png` | SDD21 of both channels and the long channel's FEXT up to 20 GHz |

Both subcircuits have the same ports:

```
t_d2p t_d2n t_d3p t_d3n t_sp t_sn t_d4p t_d4n r_d2p r_d2n r_d3p r_d3n r_sp r_sn r_d4p r_d4n
```

The t_* nodes are the transmitting die's pads and the r_* nodes the receiving die's pads. The pad capacitors and bond wires are inside the subcircuit, so you measure the eye at the receiver pads directly on r_*. The channel elements are fixed values and do not follow rscale or cscale. The ladders are generated files, so change `channel/rlgc.py` and rebuild rather than editing them.

## Ladder

The line is cut into sections of equal length, and every group of `loss_every` sections holds one lossy section. The lossy section is a lumped series inductor and shunt capacitor per conductor that also carries the loss and the coupling of its whole group:

- a DC resistor and three parallel R-L rungs in series, whose resistance rises as the square root of frequency (skin branch);
- two series R-C rungs to ground, whose conductance rises with frequency (dielectric branch);
- on the long channel, mutual inductors and capacitors between the facing conductors of neighbouring pairs.

The plain sections between two lossy ones carry nothing but L and C, so each run of them is written as one lossless transmission line (`T` element) per conductor, of 50 Ω and the run's delay. A lossless line has no dispersion, so a run is exact, and it costs ngspice far less than the chain of LC sections that it replaces. The lines set a breakpoint only where an input slope changes sharply (`rel=10`). With the default, a transient of the long ladder alone made no headway past 0.37 ns.

The lossy sections sit at golden-ratio offsets inside their groups. Evenly spaced, their small reflections add in phase and open a stopband near 18 GHz on the long channel. The skin rungs add internal inductance, which is taken out of the lossy section's series inductor at 6.4 GHz. The line is therefore 50 Ω at the strobe frequency and rises to about 60 Ω at 100 MHz.

On the long channel the facing conductors of neighbouring pairs (D2n and D3p, D3n and Sp, Sn and D4p) are coupled in every lossy section by the group's share of mutual inductance and capacitance. The inductive fraction is twice the capacitive one, as on a microstrip, so the far-end crosstalk does not cancel. The strobe pair is guarded and couples more weakly. The short hop and the bond wires are not coupled.

## Parameters

The values are in `channel/rlgc.py`. `python3 -m channel.fit` fits the skin resistance, the two coupling strengths and the short hop's length to the targets and prints them, so you can copy them back after changing anything else.

| Parameter | Long | Short | Origin |
|---|---|---|---|
| Length | 100 mm | 12.84 mm | long given, short fitted to 2 dB |
| L, C | 274 nH/m, 109.6 pF/m | same | 50 Ω at an effective permittivity of 2.7 |
| DC resistance | 12 Ω/m | same | thin copper trace |
| Skin resistance at 1 GHz | 300.5 Ω/m | same | fitted to 8 dB |
| Loss tangent | 0.006 | same | polyimide |
| Sections, loss group | 160, 8 | 20, 4 | 3.4 ps a section, 27 ps a group on the long channel |
| Data coupling (L, C) | 0.0312, 0.0155 | none | fitted to −30 dB FEXT |
| Strobe coupling (L, C) | 0.0097, 0.0048 | none | fitted to −40 dB FEXT |

## Results

All figures are from the scikit-rf model at 6.4 GHz with 100 Ω differential ports, pad to pad.

| Figure | Target | Model |
|---|---|---|
| Long SDD21, D3 | 8 dB ± 0.25 dB | 8.02 dB (7.91 to 8.02 dB over the four pairs) |
| Short SDD21 | 2 dB ± 0.25 dB | 2.00 dB |
| Long FEXT, D2 to D3 | −30 dB ± 3 dB | −29.96 dB |
| Long FEXT, D3 to S and S to D4 | −40 dB ± 3 dB | −39.89 dB |

The ngspice ladder's single-bit pulse (1 UI of 78.125 ps, 15 ps edges, 50 Ω per conductor at both ends) matches the inverse FFT of the model's S21 to within 0.01 % of the peak on D3 and within 0.05 % of the crosstalk peak on D2 and S. Against a line with four times as many sections and loss in every fourth, the long channel's pulse differs by at most 0.9 % of its peak.

The long ladder has 2392 elements: 20 lossy sections and 160 lossless lines. The first ladder, with 140 plain LC sections in place of the lines, had 5312. A 13 ns transient of the long ladder alone, all four pairs driven with PRBS7 through 50 Ω at a 0.5 ps step and with `klu`, took 37 s of CPU against 71 s for the first ladder, one run after the other on this shared machine. In a 2 ns transient of the whole lane at tt (2177 time points at a 1 ps step), the lane took 170 s of CPU against 191 s with the first ladder, run the same way.

Keep every transient step through a ladder shorter than its shortest lossless line, 3.52 ps in the short ladder and 6.85 ps in the long one. With a longer step, ngspice extrapolates the delayed wave of a line from its last stored points, and the error enters as a source that the integration method does not damp. The `driver_cm` bench showed this as a common-mode ring of about 1 mV near 22.5 GHz on the short channel at a 10 ps step, gone at 3 ps (see the note on the driver's common-mode bench in doc/failures).

## Pulse responses

`channel.pulse.pulse_responses(channel, ui, edge, source=...)` returns the differential voltage at every receiving pair for one bit on the source pair, including the crosstalk pulses. The source is a 1 V differential Thevenin trapezoid whose edges take `edge` from 0 to 100 %. You can set `source_resistance` and `load_resistance` per conductor, for example a large source resistance for the current-mode driver. The response must settle within `duration`, because the inverse FFT wraps around.

## Tests

`python3 -m pytest tests/test_channel.py` checks the loss and crosstalk windows, known answers of the ladder math (delay, quarter-wave impedance, divider levels, the rung fits), garbled inputs, and runs ngspice on both ladders against the inverse FFT. The whole file takes about two minutes.
