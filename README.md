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
models, with no layout. Logic means the RTL in Icarus on behavioural tables. The first column names the
run that made it. `runs/` keeps the printed output of the runs it lists, and the datasheet in
`doc/datasheet.rst` has the figures at every corner.

| Run | Figure | Source | tt | Worst corner | Limit |
|---|---|---|---|---|---|
| bench `lane_long`, long channel, 188 bits simulated (`runs/lane_long_tt.txt` at tt) | Bit errors, PRBS7 through pads and channel | transistors | 0 | 25 (ss_hot) and 5 (ss_cold), missed | 0 |
| bench `lane_long`, as above | Bits compared | transistors | 128 of 188 simulated | 128 of 188 | at least 127 |
| bench `lane_long`, as above | Eye at the receiver pads | transistors | 86.3 mVppd, 0.714 UI | 66.3 mVppd (ss_cold), 0.654 UI (ss_hot) | at least 50 mVppd and 0.55 UI at the slow corners |
| bench `lane_long`, as above | Energy per data bit, strobe path shared over eight bits | transistors | 0.268 pJ/bit | 0.233 to 0.239 pJ/bit at the slow corners | at most 0.6 pJ/bit at tt |
| bench `lane_long`, as above | Latency, with the last deskew code and the largest bit-slip | transistors, with the logic's cycles from the RTL | 3.462 ns | 3.711 ns (ss_hot) | at most 5 ns |
| bench `lane_long`, as above | Sampling phase, predicted and measured | transistors | 0.500 and 0.471 UI | 0.520 and 0.335 UI (ss_hot) | within 3 ps of each other (timing budget) |
| `make lane-short` (bench `lane_short`), short hop at slew code 1, first lane's cells | Bit errors; bits compared; eye at the pads | transistors | 0; 144; 240.8 mVppd, 0.79 UI | run at tt only | 0 errors over at least 127 bits at tt |
| `make blocks`, bench `driver` | Driver edge at the fastest code | transistors | 14.57 ps | 19.93 ps (ss_hot) | at most 22 ps |
| `make blocks`, bench `driver` | Driver edge at the slowest code | transistors | 84.05 ps | 41.49 ps (ff_cold) | at least 35 ps |
| `make blocks`, bench `driver` | Driver swing into 100 Ω | transistors | 245.1 to 246.2 mVppd | 218.7 to 284.7 mVppd | 200 to 300 mVppd |
| `make blocks`, bench `driver` | Driver common mode | transistors | 0.349 to 0.350 V | 0.333 to 0.364 V | 0.30 to 0.40 V |
| `make blocks`, bench `driver_cm` | Common-mode loop phase margin and overshoot | transistors | at least 65.1 deg, at most 13.4 % | 60.7 deg (ff_cold), 22.19 % (ss_hot) | at least 45 deg, at most 30 % |
| `make crossed`, benches `driver` and `driver_cm` | Driver at the four crossings | transistors | | fast edge 19.87 ps, margin 57.1 deg, overshoot 22.0 % | as above |
| `make blocks`, bench `capture` | Errors in 128 PRBS7 bits through samplers and deser | transistors | 0 | 0 at every corner | 0 |
| `make blocks`, bench `capture` | Deser output change to rdclk edge; sampler clock to q | transistors | 233.4 ps; 26.1 ps | 201.2 ps; 38.1 ps (ss_hot) | |
| bench `clocking` with the clocked inverter gate | Runt pulses; divider errors | transistors | 0; 0 | 0; 0 at every corner | 0 |
| bench `clocking` with the clocked inverter gate | Clock skew; duty-cycle error | transistors | 1.11 ps; 1.63 ps | 1.57 ps; 2.13 ps (ss_cold) | |
| bench `rxfe` | Gain; bandwidth, worst over three input common modes | transistors | 17.0 dB; 17.4 GHz | 14.6 dB (ss_cold); 14.3 GHz (ff_hot) | |
| bench `offset` (`runs/offset.txt`), worst of ten seeds | Offset of the data and the strobe receivers | transistors | 5.885 mV and 6.086 mV | run at tt only | at most 12 mV |
| `benches/strobe_parts.py` under `signoff sim`, `sdly` | Range; largest step | transistors | 150.2 ps; 2.68 ps | 92.6 ps (ff_cold); 3.94 ps (ss_hot) | at least 86 ps at the fast corners; at most 4.5 ps at the slow |
| `benches/strobe_parts.py` under `signoff sim`, `clkbuf` trim | Span against code 8; largest step | transistors | -5.66 to +4.96 ps; 0.75 ps | -8.64 to +7.59 ps; 1.14 ps (ss_hot) | about 8 ps each way and at most 1.2 ps at the slow corners |
| `benches/strobe_parts.py` (`strobe_duty_cycle`), clocked inverter gate | Strobe duty-cycle error at the sampler pins, no mismatch; worst of ten seeds | transistors | 0.12 ps | 0.20 ps (ss_hot); 3.27 ps (ss_hot, seed 6) | at most 2 ps; at most 5 ps |
| bench `deskew`, first lane's run before junction areas | Largest step; range | transistors | 3.9 ps; 266 ps | 6.1 ps (ss_hot), missed; 166 ps (ff_cold) | at most 5 ps; at least 80 ps |
| bench `logic` | Failed cases of 74 | logic | 60, the trainings on the committed tables, which are not made yet; the 14 edge cases pass | run at tt only | 0 |
| bench `reset` | Unknown outputs after reset, of 349 checked | logic | 0 | | 0 |
| `make synth` | Cells; flip-flops; latches | logic, Yosys on the ASAP7 slow libraries | 7,003; 1,230; 0 | | no latch |

The ss_hot and ss_cold lane runs, like the one at tt, use `sdly`, the clkbuf trim and the first lane's
`dly`, and their printed output is in `runs/lane_long_slow.txt`. At the fast
corners the CI run gave 0 errors in 128 bits compared of 188 simulated, with pad eyes of 79.5 mVppd
(ff_cold) and 106.0 mVppd (ff_hot) and latencies of 3.29 and 3.34 ns (`runs/lane_ci.txt`). The `model` bench is written, but it
stops at every corner before training, because its block runs read the coarse-and-fine `dly`, which is
not in the tree yet.

Not built yet: the rebuilt coarse-and-fine `dly`, the committed tables of the logic bench (`make tables`),
the lane's codes from the logic's training on the model and its agreement figure, training on the short
hop, the logic's OpenROAD flow, three of the four planted faults, the report of margins with doubled wire
loads and the termination-off mode. `signoff/pending` lists each of them
and every row that is not met.

## Getting started

You need the machine's `signoff` command, ngspice with the ASAP7 models under `$PDK_ROOT`, Python 3,
Icarus Verilog, Yosys and GNU make. The commands that run benches or tests install the Python packages
that they need (numpy, scipy, scikit-rf, matplotlib and pytest) and build the channel ladders on their
first run.

Run the long-channel lane at the typical corner. It prints its figures and writes the eye plot to
`doc/img/eye_long_tt.png`. It took 1245 CPU seconds at tt (`runs/lane_long_tt.txt`), 704 of them in the
15 ns transient of the lane:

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
driver, driver_cm, capture and clocking benches at every corner and deskew_mismatch at tt and ss_cold, and
`make crossed` runs six block benches at the four crossings of process, supply, temperature and passives in
`benches/crossed.toml`. Their printed output, failures included, is kept in `runs/`.

A whole run of `.ci/run` on a clean clone of this tree, with an empty HOME, took 40 minutes (202 CPU
minutes) on 8 cores, against an aim of 30, while two design runs were loading the same machine. Its
verdict was `SIGNOFF FAIL` on one row, deskew_monotonic at ff_hot (-0.057 ps from code 0 to code 1), which
the first lane had met before junction areas were added. The quarter element of `dly` was enlarged for it
afterwards (0.55 to 0.62 fF), and the bench was run again at ff_hot, ff_cold and tt only, with smallest steps
of 0.106, 0.322 and 0.695 ps (`doc/failures/dly-quarter-junctions.rst`).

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
