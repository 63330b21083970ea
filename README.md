# Ranzel

Ranzel is the read path of a forwarded-strobe parallel link on ASAP7 FinFETs at 0.7 V. Eight
low-swing differential data bits and a strobe run at 12.8 Gb/s each across a short wire-bonded hop or a
10 cm, 100 Ω flex line. The far die drives them with slew-controlled current-mode drivers that have no
source termination. This die terminates each pair, amplifies it, samples it on both edges of the 6.4 GHz
strobe, and deserialises each bit to 8 bits at 1.6 GHz in transistors. The strobe has its own delay line
`sdly`, apart from the data bits' `dly`, and `clkbuf` carries a 6-bit trim of its clk edge against its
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
| bench `lane_long` at every corner (`runs/ci-50c1a03.txt`, the `.ci/run` of commit 50c1a03), long channel, 170 bits simulated and 128 compared, codes and trim from the logic's training on the model | Bit errors, PRBS7 through pads and channel | transistors | 0 | 0 at every corner | 0 |
| bench `lane_long`, as above | Bits compared | transistors | 128 of 170 simulated | 128 of 170 | at least 127 |
| bench `lane_long`, as above | Eye at the receiver pads | transistors | 89.1 mVppd, 0.714 UI | 72.4 mVppd (ss_cold), 0.652 UI (ss_hot) | at least 50 mVppd and 0.55 UI at the slow corners |
| bench `lane_long`, as above | Eye height at the pads, model against transistors over the same bits | model and transistors | 1.33 % | 6.48 % (ff_cold) | at most 20 % |
| bench `lane_long`, as above | Energy per data bit, strobe path shared over eight bits | transistors | 0.312 pJ/bit | 0.359 pJ/bit (ff_hot) | at most 0.6 pJ/bit at tt |
| bench `lane_long`, as above | Latency, with the last deskew code and the largest bit-slip | transistors, with the logic's cycles from the RTL | 4.589 ns | 4.770 ns (ss_hot) | at most 5 ns |
| bench `lane_long`, as above | Sampling phase of D3, measured less predicted by the model | model and transistors | -0.59 ps | -1.34 ps (ff_cold) | within 3 ps (timing budget) |
| bench `lane_short` at tt (`runs/ci-50c1a03.txt`, the `.ci/run` of commit 50c1a03), short hop, terminated, slew code 1, 170 bits simulated and 128 compared | Bit errors; bits compared; eye at the pads; model agreement; energy | transistors | 0; 128; 233.0 mVppd, 0.712 UI; 0.07 %; 0.326 pJ/bit | run at tt only | 0 errors over at least 127 bits at tt |
| bench `lane_short_off` at tt (`runs/ci-50c1a03.txt`, the `.ci/run` of commit 50c1a03), short hop with the termination off, slew code 0, 170 bits simulated and 128 compared, codes from the logic's training on the model in that mode | Bit errors; bits compared; eye at the pads; model agreement; energy | transistors | 0; 128; 124.2 mVppd, 0.810 UI; 0.45 %; 0.236 pJ/bit | run at tt only | 0 errors over at least 127 bits, within 20 %, at most 0.3221 pJ/bit (the terminated hop's figure before the driver's rebuild; 0.326 now) at tt |
| bench `driver` at every corner (`runs/driver.txt`, `build/signoff/drv-driver-tt` and the other corners' folders) | Driver edge at the fastest code | transistors | 14.49 ps | 19.58 ps (ss_hot) | at most 22 ps |
| bench `driver`, as above | Driver edge at the slowest code | transistors | 84.67 ps | 41.50 ps (ff_cold) | at least 35 ps |
| bench `driver`, as above | Driver swing into 100 Ω | transistors | 254.1 to 254.7 mVppd | 225.6 to 267.2 mVppd | 200 to 300 mVppd |
| bench `driver`, as above | Driver common mode | transistors | 0.347 to 0.348 V | 0.329 to 0.362 V | 0.30 to 0.40 V |
| bench `driver`, as above, reduced current into two 100 Ω legs to a 1 pF centre tap | Driver swing and common mode, termination-off load | transistors | 258.7 to 258.9 mVppd, 0.347 to 0.348 V | 238.5 to 270.8 mVppd, 0.331 to 0.363 V | 200 to 300 mVppd, 0.30 to 0.40 V |
| bench `driver_cm` at every corner (`runs/driver.txt`, `build/signoff/drv-cm-tt` and the other corners' folders), bench load and both terminated channels | Common-mode loop phase margin and overshoot | transistors | at least 63.6 deg, at most 11.63 % | 57.9 deg (ff_cold), 16.93 % (ff_hot) | at least 45 deg, at most 30 % |
| bench `driver_cm`, as above, reduced current on the bench's and the short channel's termination-off load | Common-mode loop phase margin and overshoot | transistors | at least 70.0 deg, at most 8.49 % | 62.4 deg (ff_hot), 15.92 % (ss_hot) | at least 45 deg, at most 30 % |
| `make crossed`, benches `driver` and `driver_cm` (`runs/crossed.txt`), at the sign-off wire loads | Driver at the four crossings | transistors | | fast edge 19.53 ps, margin 52.6 deg, overshoot 16.2 %; reduced mode's margin 44.7 deg at ff_cold with slow passives (pending) | as above |
| bench `capture` at every corner (`runs/ci-50c1a03.txt`, the `.ci/run` of commit 50c1a03), 128 PRBS7 bits compared a corner on each of two slices | Errors through samplers and deser, near and far end of the clock lines | transistors | 0 | 0 at every corner | 0 |
| bench `capture`, as above | Deser output change to rdclk edge; sampler clock to q | transistors | 237.4 ps; 30.1 ps | 211.2 ps; 50.9 ps (ss_hot) | |
| bench `capture` at every corner (`runs/arrival.txt`, `make arrivals` into `build/signoff/arrival-CORNER` and tt into `build/signoff/arrival-tt`), D3 and a slice at the far end of the clock lines | Change of d0..d7 after the rdclk edge before it; before the edge after it | transistors | 376.2 to 400.5 ps; -249.0 to -224.3 ps | latest 429.5 ps; -195.4 ps (ss_hot), earliest 359.9 ps; -264.9 ps (ff_cold) | |
| bench `clocking` at every corner (`runs/ci-50c1a03.txt`, the `.ci/run` of commit 50c1a03) | Runt pulses; divider errors | transistors | 0; 0 | 0; 0 at every corner | 0 |
| bench `clocking`, as above | Clock skew; duty-cycle error, worst of sampling intervals and high phases | transistors | 0.18 ps; 0.65 ps | 0.32 ps (ss_cold); 0.86 ps (ff_cold) | |
| bench `rxfe` at every corner (`runs/ci-50c1a03.txt`, the `.ci/run` of commit 50c1a03) | Gain; bandwidth, worst over three input common modes | transistors | 17.0 dB; 17.3 GHz | 14.6 dB (ss_cold); 14.1 GHz (ff_hot) | |
| bench `offset` at tt (`runs/ci-50c1a03.txt`, the `.ci/run` of commit 50c1a03), worst of ten seeds | Offset of the data and the strobe receivers | transistors | 5.91 mV and 5.83 mV | run at tt only | at most 12 mV |
| bench `deskew` at every corner (`runs/ci-50c1a03.txt`, the `.ci/run` of commit 50c1a03), `dly` over all 128 codes | Largest step; smallest step | transistors | 3.68 ps; 1.52 ps | 4.35 ps (ff_hot), 3.44 ps at ss_hot; 0.86 ps (ff_cold) | at most 5 ps, and 4.5 ps at the slow corners by design; at least 0 |
| bench `deskew`, as above | Range | transistors | 249.7 ps | 174.9 ps (ff_cold) | at least 80 ps, and 156 ps at the fast corners by design |
| bench `deskew`, as above | Slowest 20-80 % stage edge of `dly` | transistors | 13.0 ps | 18.0 ps (ss_hot) | at most 20 ps |
| bench `deskew`, as above, 259 edges with 15 code steps up and 15 down across the coarse boundaries | Pulses lost, added or cut short at the `dly` outputs | transistors | 0 | 0 at every corner | 0 |
| bench `deskew`, as above, lone 1s and 0s of 50 down to 30 ps from `c2c` at codes 0, 10, 63, 64 and 127 | Narrowest pulse that leaves `dly` whole at every code, with every wider one | transistors | 33.0 ps | 46.0 ps (ss_hot), 42.0 ps at ss_cold | at most 35 ps (missed at the slow corners) |
| bench `deskew`, `sdly` part (`runs/trim.txt`, `build/signoff/trim-deskew`) | Range; largest step, composed from single edges (with the strobe running, the step from code 31 to 32 misses 4.5 ps at ss_hot); slowest stage edge | transistors | 149.1 ps; 2.64 ps; 12.5 ps | 92.1 ps (ff_cold); 3.93 ps (ss_hot); 19.2 ps (ss_hot) | at least 86 ps at the fast corners; at most 4.5 ps at the slow; at most 25 ps |
| bench `deskew`, `clkbuf` trim part (`runs/trim.txt`, `build/signoff/trim-deskew`), all 64 codes | Span of the rising clk edge against the rising clkb edge, each way from code 32; largest step | transistors | 18.93 and 18.32 ps; 0.63 ps | 11.72 and 11.35 ps (ff_cold); 1.01 ps (ss_hot) | at least 10 ps each way at every corner; at most 1.2 ps at the slow corners |
| bench `mismatch` at tt, ss_hot and ss_cold (`runs/ci-50c1a03.txt`, the `.ci/run` of commit 50c1a03), worst of ten seeds | Data pulse-width distortion through `dly` at code 127 | transistors | 3.66 ps | 5.89 ps (ss_hot) | at most 6 ps |
| bench `mismatch`, as above | Strobe duty-cycle error at the sampler clock pins | transistors | 2.33 ps | 4.47 ps (ss_hot) | at most 5 ps |
| bench `mismatch`, as above, with no mismatch | Data pulse-width distortion; strobe duty-cycle error | transistors | 0.07 ps; 0.12 ps | 0.27 ps; 0.26 ps (ss_hot) | at most 2 ps each |
| bench `mismatch` at tt, ss_hot and ss_cold (`runs/driver.txt`, `build/signoff/drv-mismatch-tt` and the slow corners' folders), each of ten seeds | Driver swing and common mode into 100 Ω, mismatch on `bias`, `predrv` and `drv` | transistors | 241.5 to 268.6 mVppd, 0.331 to 0.360 V | 221.5 mVppd, 0.315 V (ss_hot) | 200 to 300 mVppd, 0.30 to 0.40 V |
| bench `mismatch`, as above, reduced current into two 100 Ω legs to a 1 pF centre tap | Driver swing and common mode, termination-off load | transistors | 245.7 to 280.4 mVppd, 0.338 to 0.360 V | 280.4 mVppd (tt), 0.322 V (ss_hot) | 200 to 300 mVppd, 0.30 to 0.40 V |
| bench `model` at every corner (`runs/ci-50c1a03.txt`, the `.ci/run` of commit 50c1a03), 20 seeds of ±0.5 UI skew a corner | Residual skew after the logic's training | model from transistor runs, with the RTL in Icarus | 0.0356 UI | 0.0579 UI (ff_cold) | at most 0.1 UI |
| bench `model`, as above | Timing margin at 1e-12, an estimate assuming 1 ps rms jitter, 1 mV rms noise, and offset, pulse-width distortion and duty-cycle error at their limits | model | 0.066 UI | -0.119 UI (ss_cold), missed | at least 0.2 UI (stretch) |
| bench `model_short` at every corner (`runs/ci-50c1a03.txt`, the `.ci/run` of commit 50c1a03), short hop at slew code 1, 20 seeds of ±0.5 UI skew a corner | Residual skew after the logic's training | model from transistor runs, with the RTL in Icarus | 0.0356 UI | 0.0632 UI (ss_hot) | at most 0.1 UI |
| bench `logic` (`runs/ci-50c1a03.txt`) on the tables that `make tables` wrote with the 6-bit trim and the rebuilt `dly` (`runs/model.txt`) | Failed cases: 60 trainings on the tables of tt, ss_hot and ff_cold and 15 edge cases | logic | 0 of 75 | run once, with no corner | 0 |
| bench `reset` (`runs/ci-50c1a03.txt`) | Unknown outputs after reset, of 351 checked | logic | 0 | | 0 |
| `make synth` | Cells; flip-flops; latches | logic, Yosys on the ASAP7 slow libraries | 8,339; 1,492; 0 | | no latch |
| bench `flow` (`runs/ci-a21779b.txt`, the `.ci/run` of commit a21779b), the stock OpenROAD flow with the arrival window of d from the transistors, timed at each library alone | Worst setup slack, slow and fast library; worst hold slack, slow and fast | logic, routed, on the kit's Liberty with the extracted SPEF | 74.4 and 274.8 ps; 54.2 and 20.4 ps | run once, with no corner | at least 0 each |
| bench `flow`, as above | Detailed-route violations; measured derate, early and late; cells; CPU time | logic, routed | 0; 5.0 %; 9,870; 45.0 CPU minutes | | 0; at least 5 %; 30 CPU minutes (missed) |

Every wire load is signed off at twice its first estimate, 0.3 fF on each net inside a block and 10 fF on
each 25 µm section of the six clock lines. The rows above that name `runs/ci-50c1a03.txt` come from the
`.ci/run` of commit 50c1a03 on a clean clone with an empty HOME, which ran every bench at the corners that
its rows name, on the driver, termination and benches of this release candidate. The rows that name
`runs/trim.txt` and `runs/driver.txt` are earlier runs of the same cells. Each lane run trains the RTL in
Icarus on the model's tables of its corner, built from its own block runs with no skew on any bit, and
then runs D3 and the strobe on transistors at the codes and trim that the logic found, simulating 170 bits
and comparing 128. The long channel reads no error at any corner, and the short hop none in either mode at
tt. A run of 128 bits proves no low error rate.

The `.ci/run` of commit 590a21a on a clean clone with an empty HOME, alone on the machine, ended SIGNOFF
OPEN with exit 0 after 61 minutes on 8 cores (the one failed row being dly_min_pulse, which is pending)
and caught every fault. pytest passed 777 tests. It printed 233.0 CPU minutes against the ceiling of
180, because the flow took 39.2 CPU minutes and its layout fault runs the flow again (flow-time in
`signoff/pending`), and a lane run took 418 to 561 CPU seconds (`runs/ci-590a21a.txt`, written by
`make ci-record`). Every figure it printed other than CPU time equals that of the run of commit 50c1a03
(`runs/ci-50c1a03.txt`), which the rows above cite. That run took 149 minutes and printed 487.9 CPU
minutes because it shared the machine with `make crossed` and two wire-load legs.

The wire-load report in `doc/wire_loads.rst` sets each transistor row's figure at the first estimate
beside its figure at twice it, from `runs/wireload_1.txt` and `runs/wireload_2.txt`, and its plot
`doc/img/wire_loads.png` adds one and a half times the estimate for the eye, energy and deskew step at tt
and ss_hot. `make wireloads` runs the three legs and writes it. For the present design the first
estimate and one and a half times it were run as legs on the same cells as that CI run, and `runs/wireload_2.txt`
holds the figures of the sign-off check of the `.ci/run` of commit 50c1a03, which runs the same benches at
the same corners at twice the estimate, copied from its run folder in place of a third leg.

The `model` bench builds the link model at a corner from its own transistor runs of the lane's blocks,
writes the delay and eye tables, and trains the RTL on them in Icarus over 20 skew seeds. Every training
reached the run state at all five corners, and so did every training of `model_short` on the short hop.
The timing margin assumes, besides the jitter and noise, the receiver offset, pulse-width distortion and
duty-cycle error at their limits. It misses the stretch aim at every corner of the long channel and meets
it on the short hop, with 0.436 to 0.550 UI (`runs/ci-50c1a03.txt`). The `logic` bench trained all 60 seeds on the
tables of `make tables` (`runs/model.txt`) and passed its 15 edge cases, among them two samplers' windows
that lie 13 ps apart at trim 32, which centring pairs and the trim joins. Its trainings end at trims 10
to 12 at tt and 43 to 48 at ss_hot, but at the end code 0 at ff_cold, where the trim reaches 11.72 ps
on that side (`build/signoff/int2-logic`, `doc/failures/clkbuf-trim-range.rst`).

Training on the short hop, the two circuit faults, the wire-load report, the logic's OpenROAD flow with
its layout fault, the driver's bias under mismatch and the short hop's termination-off mode are built. The
flow meets its six rows, but takes 45 CPU minutes against 30 (`doc/failures/flow-route-time.rst`), and
with the layout fault's second flow the whole `.ci/run` exceeds its 180 CPU minutes. `dly` passes a lone
pulse of 35 ps at tt and the fast corners but needs 46 ps at ss_hot and 42 ps at ss_cold, so the row
dly_min_pulse is missed there, and training still ends at the trim's end code at ff_cold. At two of the
crossed corners of `make crossed` the converter misses its duty-cycle budget and the driver's
common-mode loop in the reduced mode has 44.7 degrees of margin against 45. The deskew bench takes longer
than its CPU budget. `signoff/pending` lists each of them and every row that is not met. No release run
(`signoff run --release`) has been made, because these items are still open.

## Getting started

You need the machine's `signoff` command, ngspice with the ASAP7 models under `$PDK_ROOT`, Python 3,
Icarus Verilog, Yosys and GNU make. The commands that run benches or tests install the Python packages
that they need (numpy, scipy, scikit-rf, matplotlib and pytest) and build the channel ladders on their
first run.

Run the long-channel lane at the typical corner. It prints its figures and writes the eye plot to
`doc/img/eye_long_tt.png`. It took 507 CPU seconds at tt in the CI run of `runs/ci.txt`, 389 of them in
the transient of the lane:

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

Take the logic through the kit's stock OpenROAD flow to a routed block in `build/flow`, and draw its
layout into `doc/img/logic_layout.png` with the klayout module of `$PYTHON_EXE`. `doc/logic.rst` describes
the constraints and the flow bench:

```
make flow
make flow-plot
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

One bench at one corner runs as `signoff sim signoff/ranzel.toml BENCH --corner tt`. The longer sweeps are
make targets. `make corners` runs the long-channel lane at every corner, `make blocks` runs the driver,
driver_cm, capture and clocking benches at every corner and the mismatch bench at tt, ss_hot and ss_cold,
and `make crossed` runs six block benches at the four crossings of process, supply, temperature and
passives in `benches/crossed.toml`. `make tables` runs the model at tt, ss_hot and ff_cold. `make
slew-off` runs the termination-off mode's step response and the model's pad eye at every slew code at tt and writes
`runs/slew_off.txt`, from which that mode's slew code in `benches/lane_parts.py` was chosen. `make
arrivals` runs the capture bench at ss_hot, ss_cold, ff_hot and ff_cold and writes the logic flow's input
delays of d0..d7 against rdclk to `flow/arrival.tcl`. `make
wireloads` runs every transistor row's bench at the first estimate of the wire loads and at twice it, and
the lane and deskew benches at one and a half times it, and writes the wire-load report. Add `-D
wireload=1` to a `signoff sim` command to run it at the first estimate. Their printed output, failures
included, is kept in `runs/`, which lists each file with the command that made it.

A whole run of `.ci/run` on a clean clone of commit 8d18dbd, at the sign-off wire loads and with an
empty HOME, took 53 minutes (246 CPU minutes) on 8 cores, against an aim of 30, while a wire-load leg
shared the machine for most of it. pytest passed 561 tests, and the faults check caught all three planted
faults. Its verdict was `SIGNOFF OPEN`: every row was met except `prbs_long` at ss_hot (1 error in 128
bits) and the six rows of the logic's flow, which is not written yet, all of which stand in
`signoff/pending`, and the stretch timing margin, which is printed and gates nothing. The run of commit
776f922, at the first estimate of the wire loads and alone on the machine, took 36 minutes, and its
figures are in `runs/ci.txt`.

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
