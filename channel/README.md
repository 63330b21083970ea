# Channel models

The package models both Ranzel channels as RLGC ladders. The same lumped sections feed a 16-port scikit-rf network and an ngspice subcircuit, so the two agree by construction. The tests check that ngspice integrates the ladder as the model predicts.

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

Each section holds a series inductor and a shunt capacitor per conductor. One section in every group of `loss_every` also carries the loss of the whole group:

- a DC resistor and three parallel R-L rungs in series, whose resistance rises as the square root of frequency (skin branch);
- two series R-C rungs to ground, whose conductance rises with frequency (dielectric branch).

The lossy sections sit at golden-ratio offsets inside their groups. Evenly spaced, their small reflections add in phase and open a stopband near 18 GHz on the long channel. The skin rungs add internal inductance, which is taken out of the lossy section's series inductor at 6.4 GHz. The line is therefore 50 Ω at the strobe frequency and rises to about 60 Ω at 100 MHz.

On the long channel the facing conductors of neighbouring pairs (D2n and D3p, D3n and Sp, Sn and D4p) are coupled by mutual inductors and capacitors in every section. The inductive fraction is twice the capacitive one, as on a microstrip, so the far-end crosstalk does not cancel. The strobe pair is guarded and couples more weakly. The short hop and the bond wires are not coupled.

## Parameters

The values are in `channel/rlgc.py`. `python3 -m channel.fit` fits the skin resistance, the two coupling strengths and the short hop's length to the targets and prints them, so you can copy them back after changing anything else.

| Parameter | Long | Short | Origin |
|---|---|---|---|
| Length | 100 mm | 12.68 mm | long given, short fitted to 2 dB |
| L, C | 274 nH/m, 109.6 pF/m | same | 50 Ω at an effective permittivity of 2.7 |
| DC resistance | 12 Ω/m | same | thin copper trace |
| Skin resistance at 1 GHz | 307.8 Ω/m | same | fitted to 8 dB |
| Loss tangent | 0.006 | same | polyimide |
| Sections, loss group | 160, 8 | 20, 4 | 3.4 ps a section |
| Data coupling (L, C) | 0.0289, 0.0144 | none | fitted to −30 dB FEXT |
| Strobe coupling (L, C) | 0.0092, 0.0046 | none | fitted to −40 dB FEXT |

## Results

All figures are from the scikit-rf model at 6.4 GHz with 100 Ω differential ports, pad to pad.

| Figure | Target | Model |
|---|---|---|
| Long SDD21, D3 | 8 dB ± 0.25 dB | 8.00 dB (7.92 to 8.00 dB over the four pairs) |
| Short SDD21 | 2 dB ± 0.25 dB | 2.00 dB |
| Long FEXT, D2 to D3 | −30 dB ± 3 dB | −29.96 dB |
| Long FEXT, D3 to S and S to D4 | −40 dB ± 3 dB | −40.01 dB |

The ngspice ladder's single-bit pulse (1 UI of 78.125 ps, 15 ps edges, 50 Ω per conductor at both ends) matches the inverse FFT of the model's S21 to within 0.1 % of the peak on D3 and within 0.5 % of the crosstalk peak on D2 and S. Against a ladder with four times as many sections, the long channel's pulse differs by at most 1.5 % of its peak.

The long ladder has 5312 elements. A 13 ns transient of the ladder alone, all four pairs driven through 50 Ω and at a 0.5 ps step, took 53 to 69 s of CPU with ngspice's default sparse solver on this shared machine, and 47 s with `.options klu` at the same load. The plain LC sections account for about half of that and the loss rungs for the rest.

## Pulse responses

`channel.pulse.pulse_responses(channel, ui, edge, source=...)` returns the differential voltage at every receiving pair for one bit on the source pair, including the crosstalk pulses. The source is a 1 V differential Thevenin trapezoid whose edges take `edge` from 0 to 100 %. You can set `source_resistance` and `load_resistance` per conductor, for example a large source resistance for the current-mode driver. The response must settle within `duration`, because the inverse FFT wraps around.

## Tests

`python3 -m pytest tests/test_channel.py` checks the loss and crosstalk windows, known answers of the ladder math (delay, quarter-wave impedance, divider levels, the rung fits), garbled inputs, and runs ngspice on both ladders against the inverse FFT. The whole file takes about three minutes.
