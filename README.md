# Ranzel

Ranzel is the read path of a forwarded-strobe parallel link on ASAP7 FinFETs at 0.7 V. Eight
low-swing differential data bits and a strobe run at 12.8 Gb/s each across a short wire-bonded hop or a
10 cm, 100 Ω flex line. The far die drives them with slew-controlled current-mode drivers that have no
source termination. This die terminates each pair, amplifies it, samples it on both edges of the 6.4 GHz
strobe, and deserialises each bit to 8 bits at 1.6 GHz in transistors. The logic that takes the last 2:1
step to a 128-bit word at 800 MHz, brings the link up and trains the strobe and each bit is not built yet.

```
far die                          channel                     this die
PRBS ─ predrv ─ drv ═ pad ─ 1 nH ═ line ═ 1 nH ─ pad ═ rxterm ═ rxamp ═ c2c ═ dly ═╦ sampler (rise) ─┐
                                                                                   ╚ sampler (fall) ─┴ deser ─ 8 bits @ 1.6 GHz ─ logic ─ 128-bit word
clock ─ predrv ─ drv ═ pad ─ 1 nH ═ line ═ 1 nH ─ pad ═ rxterm ═ rxamp ═ c2c ═ stbgate ═ dly ═ clkbuf ═ samplers of 8 bits
                                                                                          ╚ clkdiv ═ c2, c4 to 8 deser, rdclk 800 MHz
```

The design is pre-layout, on the kit's predictive models. Every circuit is a hand-written ngspice
subcircuit under `spice/`, one block a file, and the channels are the project's own scikit-rf models
under `channel/`. No compliance with any standard is claimed.

## Results

Every figure below is from transistors (the schematic netlists, no layout) unless it says model. The
first column names the run that made it. `runs/` keeps the printed output of each run. The datasheet in
`doc/datasheet.rst` has the figures at every corner.

| Run | Figure | tt | Worst corner | Limit |
|---|---|---|---|---|
| `make lane` at tt, `make corners` (bench `lane_long`), long channel | Bit errors, PRBS7 through pads and channel | 0 | 12 (ss_hot), missed | 0 |
| `make lane` at tt, `make corners` (bench `lane_long`), long channel | Bits compared | 144 of 197 simulated | 144 | at least 127 |
| `make lane` at tt, `make corners` (bench `lane_long`), long channel | Eye at the receiver pads | 85.6 mVppd, 0.73 UI | 66.3 mVppd, 0.70 UI (ss_cold) | at least 50 mVppd and 0.55 UI at the slow corners |
| `make lane` at tt, `make corners` (bench `lane_long`), long channel | Energy per data bit, strobe path shared over eight bits | 0.217 pJ/bit | | at most 0.6 pJ/bit at tt |
| `make lane-short` (bench `lane_short`), short hop at slew code 1 | Bit errors; bits compared; eye at the pads | 0; 144; 240.8 mVppd, 0.79 UI | run at tt only | 0 errors over at least 127 bits at tt |
| `make blocks`, bench `driver` | Driver edge at the fastest code | 14.4 ps | 18.5 ps (ss_hot) | at most 22 ps |
| `make blocks`, bench `driver` | Driver edge at the slowest code | 80.9 ps | 39.3 ps (ff_cold) | at least 35 ps |
| `make blocks`, bench `driver` | Driver swing into 100 Ω | 245 mVppd | 219 to 285 mVppd | 200 to 300 mVppd |
| `make blocks`, bench `driver` | Driver common mode | 0.350 V | 0.334 to 0.364 V | 0.30 to 0.40 V |
| `make blocks`, bench `deskew` | Largest deskew step | 3.9 ps | 6.1 ps (ss_hot), missed | at most 5 ps |
| `make blocks`, bench `deskew` | Deskew range | 266 ps | 166 ps (ff_cold) | at least 80 ps |
| `make blocks`, bench `deskew` | Smallest deskew step | 0.89 ps | 0.41 ps (ff_cold) | at least 0 ps |
| `make blocks`, bench `capture` | Errors, 128 PRBS7 bits through samplers and deser | 0 | 0 at every corner | |

Not built yet: the SystemVerilog logic and its bench, reset test and flow, the link model with its
residual skew, timing margin and agreement with the transistors, the latency (which needs the logic's
last stage), the four planted faults and the termination-off mode. `signoff/pending` lists each of them
and every row that is not met.

## Getting started

You need the machine's `signoff` command, ngspice with the ASAP7 models under `$PDK_ROOT`, Python 3
and GNU make. Both commands below install the Python packages that they need (numpy, scipy, scikit-rf,
matplotlib and pytest) and build the channel ladders on their first run.

Run the long-channel lane at the typical corner. It prints its figures and writes the eye plot to
`doc/img/eye_long_tt.png`. It takes about 20 CPU minutes, most of it in the 15 ns transient of the lane:

```
make lane
```

Run the tests:

```
make test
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
are make targets: `make corners` runs the long-channel lane at every corner and `make blocks` runs every
block bench at every corner. Their printed output, failures included, is kept in `runs/`.

A whole run of `.ci/run` on a clean clone of this tree took 1942 s (32 minutes) on 8 cores, against an
aim of 30 minutes. Most of it is the six lane runs, each about 25 minutes of CPU, which the sign-off runs
side by side. Its verdict was `SIGNOFF OPEN`, with 14 of the 30 rows met and every other row in
`signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block; `spice/lane/` holds the assemblies that the benches include |
| `benches/` | ngspice decks and Python command benches |
| `channel/` | The channel models in scikit-rf, and the writer of their ngspice ladders |
| `ranzel/` | PRBS sources, waveform measurements and the ngspice runner of the command benches |
| `tests/` | pytest tests of the measurements and channels |
| `doc/` | Design review, failure notes, datasheet and plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
