# Ranzel

Ranzel is the read path of a forwarded-strobe parallel link on ASAP7 FinFETs at 0.7 V. Eight
low-swing differential data bits and a strobe run at 12.8 Gb/s each across a short wire-bonded hop or a
10 cm, 100 Ω flex line. The far die drives them with slew-controlled current-mode drivers that have no
source termination. This die terminates each pair, amplifies it, samples it on both edges of the 6.4 GHz
strobe, and deserialises each bit to 8 bits at 1.6 GHz in transistors. The strobe has its own delay line
`sdly`, apart from the data bits' `dly`, and `clkbuf` carries a 4-bit trim of its clk edge against its
clkb edge. The logic under `rtl/` is written in SystemVerilog. It takes the last 2:1 step to a 128-bit
word at 800 MHz, brings the link up, centres the strobe, sets the trim and deskews each bit.

```
far die                          channel                     this die
PRBS ─ predrv ─ drv ═ pad ─ 1 nH ═ line ═ 1 nH ─ pad ═ rxterm ═ rxamp ═ c2c ═ dly ═╦ sampler (rise) ─┐
                                                                                   ╚ sampler (fall) ─┴ deser ─ 8 bits @ 1.6 GHz ─ logic ─ 128-bit word
clock ─ predrv ─ drv ═ pad ─ 1 nH ═ line ═ 1 nH ─ pad ═ rxterm ═ rxamp ═ c2c ═ stbgate ═ sdly ═ clkbuf (trim) ═ samplers of 8 bits
                                                                                          ╚ clkdiv ═ c2, c4 to 8 deser, rdclk 800 MHz
```

The design is pre-layout, on the kit's predictive models. Every circuit is a hand-written ngspice
subcircuit under `spice/`, one block a file, and every transistor carries junction areas and perimeters
from the per-fin rule in `spice/ranzel.inc`. The channels are the project's own scikit-rf models under
`channel/`, the link model is in `model/` and the logic in `rtl/`. No compliance with any standard is
claimed.

## Results

Every figure below says where it comes from. Transistors means the schematic netlists on the kit's
models, with no layout. Model means the link model in `model/`, built at each corner from transistor runs
of the blocks, and a rate from it is an estimate. Logic means the RTL in Icarus on behavioural tables. The
first column names the run that made it, either a file in `runs/` or a run folder under `build/signoff/`.
The datasheet in `doc/datasheet.rst` has the figures at every corner, and `doc/model.rst` the model's.

| Run | Figure | Source | tt | Worst corner | Limit |
|---|---|---|---|---|---|
| bench `lane_long` at every corner (`runs/lane_long.txt`), long channel, 188 bits simulated, codes and trim from the logic's training on the model | Bit errors, PRBS7 through pads and channel | transistors | 0 | 0 at every corner | 0 |
| bench `lane_long`, as above | Bits compared | transistors | 128 of 188 simulated | 128 of 188 | at least 127 |
| bench `lane_long`, as above | Eye at the receiver pads | transistors | 86.3 mVppd, 0.714 UI | 66.3 mVppd (ss_cold), 0.654 UI (ss_hot) | at least 50 mVppd and 0.55 UI at the slow corners |
| bench `lane_long`, as above | Eye height at the pads, model against transistors over the same bits | model and transistors | 1.57 % | 6.82 % (ff_cold) | at most 20 % |
| bench `lane_long`, as above | Energy per data bit, strobe path shared over eight bits | transistors | 0.283 pJ/bit | 0.340 pJ/bit (ff_hot) | at most 0.6 pJ/bit at tt |
| bench `lane_long`, as above | Latency, with the last deskew code and the largest bit-slip | transistors, with the logic's cycles from the RTL | 3.328 ns | 3.499 ns (ss_hot) | at most 5 ns |
| bench `lane_long`, as above | Sampling phase of D3, measured less predicted by the model | model and transistors | -1.09 ps | -1.30 ps (ff_cold) | within 3 ps (timing budget) |
| bench `lane_short` at tt (`runs/lane_short.txt`), short hop, 188 bits simulated | Bit errors; bits compared; eye at the pads; model agreement | transistors | 0; 128; 225.3 mVppd, 0.715 UI; 0.60 % | run at tt only | 0 errors over at least 127 bits at tt |
| `make blocks`, bench `driver` | Driver edge at the fastest code | transistors | 14.57 ps | 19.93 ps (ss_hot) | at most 22 ps |
| `make blocks`, bench `driver` | Driver edge at the slowest code | transistors | 84.05 ps | 41.49 ps (ff_cold) | at least 35 ps |
| `make blocks`, bench `driver` | Driver swing into 100 Ω | transistors | 245.1 to 246.2 mVppd | 218.7 to 284.7 mVppd | 200 to 300 mVppd |
| `make blocks`, bench `driver` | Driver common mode | transistors | 0.349 to 0.350 V | 0.333 to 0.364 V | 0.30 to 0.40 V |
| bench `driver_cm` at every corner (`build/signoff/blocks-driver_cm`), bench load and both terminated channels | Common-mode loop phase margin and overshoot | transistors | at least 65.1 deg, at most 13.39 % | 60.7 deg (ff_cold), 22.2 % (ss_hot) | at least 45 deg, at most 30 % |
| `make crossed`, benches `driver` and `driver_cm` (`build/signoff/crossed-driver`, `build/signoff/crossed-driver_cm`) | Driver at the four crossings | transistors | | fast edge 19.87 ps, margin 57.1 deg, overshoot 22.05 % | as above |
| bench `capture` at every corner (`build/signoff/cap2-capture`), 128 PRBS7 bits compared a corner | Errors through samplers and deser | transistors | 0 | 0 at every corner | 0 |
| bench `capture`, as above | Deser output change to rdclk edge; sampler clock to q | transistors | 232.9 ps; 26.5 ps | 200.4 ps; 36.7 ps (ss_hot) | |
| bench `clocking` at every corner (`build/signoff/cap2-clocking`) | Runt pulses; divider errors | transistors | 0; 0 | 0; 0 at every corner | 0 |
| bench `clocking`, as above | Clock skew; duty-cycle error, worst of sampling intervals and high phases | transistors | 1.81 ps; 2.22 ps | 3.12 ps; 3.63 ps (ss_hot) | |
| bench `rxfe` | Gain; bandwidth, worst over three input common modes | transistors | 17.0 dB; 17.4 GHz | 14.6 dB (ss_cold); 14.3 GHz (ff_hot) | |
| bench `offset` (`runs/offset.txt`), worst of ten seeds | Offset of the data and the strobe receivers | transistors | 5.885 mV and 6.086 mV | run at tt only | at most 12 mV |
| bench `deskew` at every corner (`build/signoff/dly2-deskew-<corner>`), `dly` over all 128 codes | Largest step; smallest step | transistors | 2.75 ps; 1.42 ps | 3.70 ps (ff_hot), 3.36 ps at ss_hot; 0.89 ps (ff_cold) | at most 5 ps, and 4.5 ps at the slow corners by design; at least 0 |
| bench `deskew`, as above | Range | transistors | 246.2 ps | 172.6 ps (ff_cold) | at least 80 ps, and 156 ps at the fast corners by design |
| bench `deskew`, as above | Slowest 20-80 % stage edge of `dly` | transistors | 11.9 ps | 17.2 ps (ss_hot) | at most 20 ps |
| bench `deskew`, as above, 259 edges with 15 code steps up and 15 down across the coarse boundaries | Pulses lost, added or cut short at the `dly` outputs | transistors | 0 | 0 at every corner | 0 |
| bench `deskew`, `sdly` part | Range; largest step; slowest stage edge | transistors | 150.2 ps; 2.68 ps; 12.5 ps | 92.6 ps (ff_cold); 3.94 ps (ss_hot); 19.1 ps (ss_hot) | at least 86 ps at the fast corners; at most 4.5 ps at the slow; at most 25 ps |
| bench `deskew`, `clkbuf` trim part | Span of the rising clk edge against the rising clkb edge, from code 8; largest step | transistors | -6.13 to +5.27 ps; 0.84 ps | -8.89 to +7.85 ps; 1.19 ps (ss_hot) | about 8 ps each way and at most 1.2 ps at the slow corners |
| bench `mismatch` at tt, ss_hot and ss_cold (`runs/mismatch.txt`), worst of ten seeds | Data pulse-width distortion through `dly` at code 127 | transistors | 2.63 ps | 4.26 ps (ss_hot) | at most 6 ps |
| bench `mismatch`, as above | Strobe duty-cycle error at the sampler clock pins | transistors | 1.77 ps | 3.25 ps (ss_hot) | at most 5 ps |
| bench `mismatch`, as above, with no mismatch | Data pulse-width distortion; strobe duty-cycle error | transistors | 0.06 ps; 0.17 ps | 0.23 ps; 0.26 ps (ss_hot) | at most 2 ps each |
| bench `model` at every corner (`runs/model.txt` from `make tables`, `runs/model_corners.txt`), 20 seeds of ±0.5 UI skew a corner | Residual skew after the logic's training | model from transistor runs, with the RTL in Icarus | 0.0714 UI | 0.0850 UI (ff_cold) | at most 0.1 UI |
| bench `model`, as above | Timing margin at 1e-12, an estimate assuming 1 ps rms jitter and 1 mV rms noise | model | -0.008 UI | -0.450 UI (ss_cold), missed | at least 0.2 UI (stretch) |
| bench `logic` on the tables of `make tables` (`build/signoff/int-logic`) | Failed cases: 60 trainings on the tables of tt, ss_hot and ff_cold and 15 edge cases | logic | 0 of 75 | run once, with no corner | 0 |
| bench `reset` | Unknown outputs after reset, of 349 checked | logic | 0 | | 0 |
| `make synth` | Cells; flip-flops; latches | logic, Yosys on the ASAP7 slow libraries | 7,885; 1,326; 0 | | no latch |

The lane trains the RTL in Icarus on the model's tables of the corner, built from the lane's own block
runs, with no skew on any bit, and then runs D3 and the strobe on transistors at the deskew code, strobe
code and trim that the logic found. Those tables leave the strobe's offset and duty-cycle error at their
measured values with no mismatch, as the transistor lane has none. ss_hot, tt and ss_cold ran one corner a
run and ff_cold and ff_hot in one run, each with the present cells. A lane run took 951 to 1062 CPU
seconds, of which the transient took 743 to 870, against 960 for the whole run, and the short hop's run at
tt took 1067.

The `capture`, `clocking`, `deskew` and `mismatch` rows are from the present cells, with the
coarse-and-fine `dly`, the clkbuf with wider third stages and the deser's odd-bit latch. The clocking
duty-cycle error rose to 3.63 ps at ss_hot with the new buffer, which shortens the high phase of both
clocks, while the sampling intervals at the sampler pins stay within 0.26 ps with no mismatch. The `deskew`
bench takes 612 to 682 CPU seconds a corner and the `mismatch` bench 466 to 480, against 180 for a block
bench.

The `model` bench builds the link model at a corner from its own transistor runs of the lane's blocks,
writes the delay and eye tables, and trains the RTL on them in Icarus over 20 skew seeds. Every training
reached the run state at all five corners, in 201 to 280 CPU seconds a corner. The timing margin assumes,
besides the jitter and noise, the receiver offset, pulse-width distortion and duty-cycle error at their
limits, and it misses the stretch aim at every corner. The `logic` bench trained all 60 seeds on the tables
of `make tables` and passed its 15 edge cases, among them two samplers' windows that lie 13 ps apart at
trim 8, which centring pairs and the trim joins.

Not built yet: the logic's OpenROAD flow, and with it the flow's input constraints from the deser outputs,
training on the short hop, three of the four planted faults, the termination-off mode, the report of margins
with doubled wire loads, and a converter that holds its duty-cycle budget at the crossing of ss_hot with fast passives. The deskew, mismatch and lane benches and a whole CI run take longer than their budgets.
`signoff/pending` lists each of them and every row that is not met, among them the six rows of the flow.

## Getting started

You need the machine's `signoff` command, ngspice with the ASAP7 models under `$PDK_ROOT`, Python 3,
Icarus Verilog, Yosys and GNU make. The commands that run benches or tests install the Python packages
that they need (numpy, scipy, scikit-rf, matplotlib and pytest) and build the channel ladders on their
first run.

Run the long-channel lane at the typical corner. It prints its figures and writes the eye plot to
`doc/img/eye_long_tt.png`. It took 951 CPU seconds at tt (`runs/lane_long.txt`), 743 of them in the
transient of the lane:

```
make lane
```

Run the tests:

```
make test
```

Synthesise the logic for the kit's slow libraries. `FLOW_HOME` must point at the flow's home, whose ASAP7
platform holds the libraries. The run stops on any latch or error:

```
make synth
```

Run the link model at tt, ss_hot and ff_cold and copy its tables into `tests/cases/tables/`, where the
logic bench reads them:

```
make tables
```

## Sign-off

The project's sign-off is the `signoff` command, which the project needs and does not contain. It runs
the benches at the typical, slow and fast corners and holds each figure to the limits of the Ranzel
specification, which are locked in `signoff/ranzel.limits.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, the one list of rows not yet met and parts not yet built.

```
make signoff
```

One bench at one corner runs as `signoff sim signoff/ranzel.toml BENCH --corner tt`. The longer sweeps
are make targets. `make corners` runs the long-channel lane at every corner, `make blocks` runs the
driver, driver_cm, capture and clocking benches at every corner and the mismatch bench at tt, ss_hot and
ss_cold, and `make crossed` runs six block benches at the four crossings of process, supply, temperature
and passives in `benches/crossed.toml`. `make tables` runs the model at tt, ss_hot and ff_cold. Their
printed output, failures included, is kept in `runs/`, which lists each file with the command that made
it.

A whole run of `.ci/run` on a clean clone of commit 776f922, with an empty HOME, took 36 minutes (222 CPU
minutes) on 8 cores, against an aim of 30. Its verdict was `SIGNOFF OPEN`: every row was met except the
six rows of the logic's flow, which is not written yet and stands in `signoff/pending`, and the stretch
timing margin, which is printed and gates nothing. The figures of every bench in that run are in
`runs/ci.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block; `spice/lane/` holds the assemblies that the benches include |
| `benches/` | ngspice decks and Python command benches |
| `channel/` | The channel models in scikit-rf, and the writer of their ngspice ladders |
| `rtl/` | The logic in SystemVerilog, with `ranzel_logic` as its top, and its Yosys script |
| `model/` | The link model, a NumPy statistical eye for eight bits, and the writer of the logic bench's tables |
| `ranzel/` | PRBS sources, waveform measurements, mismatch, the training and latency harnesses in Icarus and the ngspice runner of the command benches |
| `tests/` | pytest tests of the measurements, channels and netlists, planted faults under `tests/faults/`, and the logic bench's tables under `tests/cases/tables/` once `make tables` has run |
| `doc/` | Design review, failure notes, datasheet, the logic's and the model's guides, and plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
