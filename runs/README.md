# Recorded runs

Each file holds what the runs beside it printed, failures included. Transistor figures are from the
schematic netlists on the kit's models, and the model's figures from the link model built on them.

Every wire load is signed off at twice its first estimate, 0.3 fF on each net inside a block and 10 fF on
each 25 µm section of a clock line. `ci.txt` holds the figures of every row's bench at every corner that
its rows name, from the CI run of the present cells (the rebuilt output latch of `dly` and the 6-bit
`clkbuf` trim). `wireload_2.txt` holds the same benches with the earlier `dly` and the 4-bit trim, which
the wire-load report still reads. `trim.txt` holds the runs of the 6-bit trim before it was merged with
the rebuilt `dly`, and `model.txt` the model at tt, ss_hot and ff_cold that wrote the current tables. The
last column says which files describe loads or cells that are no longer current. They are kept as the
record of those runs.

`make wireloads` runs the three wire-load legs and then `python3 -m ranzel.wireloads runs/wireload_*.txt`,
which writes `doc/wire_loads.rst` and `doc/img/wire_loads.png` from them.

| File | Made by | Benches and corners | Loads and cells |
|---|---|---|---|
| `wireload_2.txt` | `make wireload-leg FACTOR=2`, one `signoff sim signoff/ranzel.toml` of all its benches with `-D wireload=2 --out build/signoff/wireload-2` | lane_long, lane_short, model, model_short, deskew, mismatch, driver, driver_cm, capture, clocking and offset, each bench at the corners that its rows name | The sign-off wire loads and the present cells but the 4-bit `clkbuf` trim. `trim.txt` and `model.txt` hold the benches run again since |
| `wireload_2_rxfe.txt`, `wireload_1_rxfe.txt` | `make wireload-leg FACTOR=2 BENCHES=rxfe PART=_rxfe WIRELOAD_JOBS=2` and the same with `FACTOR=1`, run folders `build/signoff/wireload-2_rxfe` and `build/signoff/wireload-1_rxfe` | rxfe at every corner, whose termination rows joined the report after the other legs ran | Current. The termination with weak legs |
| `rxterm.txt` | `signoff sim signoff/ranzel.toml rxfe --corner C --out build/signoff/rxterm-C` at each corner, driver_cm at tt, lane_long at ss_hot and lane_short at tt, each command heading its output; below them the termination deck at tt with the earlier cell and two variants with separate weak legs, fitted by `series_rc` of `benches/rxfe.py`, and the earlier bench on the earlier cell at tt | rxfe at every corner, driver_cm at tt, lane_long at ss_hot, lane_short at tt | Current. The sign-off wire loads and the termination with weak legs |
| `trim.txt` | `signoff sim signoff/ranzel.toml BENCH` for deskew, clocking and capture at every corner (`-j 3`), mismatch at tt, ss_hot and ss_cold, logic and reset, run folders `build/signoff/trim-BENCH`; each command heads its part | deskew, clocking, capture, mismatch, logic and reset | Current. The sign-off wire loads and the 6-bit `clkbuf` trim |
| `arrival.txt` | `make arrivals`, which runs `signoff sim signoff/ranzel.toml capture --corner C --out build/signoff/arrival-C` at each slow and fast corner and writes `flow/arrival.tcl`, then the same command at tt into `build/signoff/arrival-tt`, and a check of the step limit against 1 ps from a scratch copy of the bench (`build/scratch/step1`) | capture at every corner, with D3 and a second slice at the far end of the clock lines, and capture at ss_hot and ff_cold with 1 ps steps | Current. The sign-off wire loads and the present cells |
| `wireload_1.txt` | `make wireload-leg FACTOR=1`, the same command with `-D wireload=1 --out build/signoff/wireload-1` | the same benches and corners | The first estimate of the wire loads, 0.15 fF a net and 5 fF a clock-line section, with the present cells |
| `wireload_1.5.txt` | `make wireload-leg FACTOR=1.5 BENCHES="lane_long deskew" CORNERS=tt,ss_hot`, run folder `build/signoff/wireload-1.5` | lane_long and deskew at tt and ss_hot | One and a half times the first estimate, with the present cells |
| `model.txt` | `make tables` | model at tt, ss_hot and ff_cold, 20 skew seeds each, whose tables went to `tests/cases/tables/` | Current. The sign-off wire loads and the present cells |
| `model_corners.txt` | `signoff sim signoff/ranzel.toml model --corner ss_cold,ff_hot -j 2 --out build/signoff/model-corners` | model at ss_cold and ff_hot, 20 skew seeds each, the corners that `make tables` leaves out | The sign-off wire loads with the earlier `clkbuf` and `clkdiv`. `wireload_2.txt` holds the current figures |
| `model_short.txt` | `signoff sim signoff/ranzel.toml model_short --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --out build/signoff/short-model` | model in short mode at every corner, 20 skew seeds each, and below it two earlier runs of the same command: one with the trim elements of `clkbuf` before they took their wire (`build/signoff/short-model-headclk`) and the first (`build/signoff/short-model-first`), which missed at ss_cold before the path run read settled crossings | The sign-off wire loads with the earlier `clkbuf` and `clkdiv`. `wireload_2.txt` holds the current figures |
| `slew_off.txt` | `make slew-off`, which runs `signoff sim signoff/ranzel.toml slew_off --corner tt --out build/signoff/slew-off` and keeps the figures of its command.log | the termination-off mode's step response at tt at every slew code, with the model's pad eye over 200 PRBS7 bits and the step's settling | The sign-off wire loads, on the merged cells of commit c359226 |
| `short_off.txt` | `signoff sim signoff/ranzel.toml BENCH --corner C --out build/signoff/int-BENCH-C` for lane_short_off and lane_short at tt, lane_long at ss_hot and driver_cm at tt, copied from each command.log | the lane in the termination-off mode at tt beside the terminated short lane, the long lane at its worst corner and the driver's loop, on the merged cells | The sign-off wire loads, commit c359226; the runs shared the machine with make crossed, so their CPU times are high |
| `offset.txt` | `signoff sim signoff/ranzel.toml offset --corner tt` | offset at tt, ten seeds for the data receiver and ten for the strobe receiver | The first estimate of the wire loads. `wireload_2.txt` holds the current figures |
| `mismatch.txt` | `signoff sim signoff/ranzel.toml mismatch --corner tt,ss_hot,ss_cold --out build/signoff/int-mismatch`, the bench and corners of the last step of `make blocks` | mismatch at tt, ss_hot and ss_cold, ten seeds each for the data path through `dly` at its last code and for the strobe path to the sampler clock pins | The first estimate of the wire loads with the earlier `clkbuf`. `wireload_2.txt` holds the current figures |
| `blocks.txt` | `make blocks` (its four benches, each `signoff sim signoff/ranzel.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`) | driver, driver_cm, capture and clocking at every corner, one run a bench, with the deser's odd-bit latch, the wider third stages of `clkbuf` and the driver_cm bench's step limit on the channels | The first estimate of the wire loads with the earlier `clkbuf` and `clkdiv`. `wireload_2.txt` holds the current figures |
| `crossed.txt` | `make crossed` (each bench `signoff sim benches/crossed.toml BENCH` at the four crossings) | driver, driver_cm, rxfe, capture, clocking and deskew at the four crossings of `benches/crossed.toml`, one run a bench, with the same cells as `blocks.txt` and the coarse-and-fine `dly` | The first estimate of the wire loads with the earlier `clkbuf` and `clkdiv`. It has not been run again |
| `lane_long.txt` | `signoff sim signoff/ranzel.toml lane_long --corner C --out FOLDER` | lane_long at every corner, the figures copied from each run's log with its run folder; the first line says which deser each run had, and the last runs (ff_cold and ff_hot, `build/signoff/int-lane-ff`) are the printed output of one run at both corners | The first estimate of the wire loads with the earlier `clkbuf` and `clkdiv`. `wireload_2.txt` holds the current figures |
| `lane_short.txt` | `signoff sim signoff/ranzel.toml lane_short --corner tt --out FOLDER` | lane_short at tt with the deser's odd-bit latch, the figures copied from the run's log with its run folder | The first estimate of the wire loads with the earlier `clkbuf` and `clkdiv`. `wireload_2.txt` holds the current figures |
| `ci.txt` | `.ci/run` of commit 132f3b3 on a clean clone with an empty HOME | every bench that `signoff run` ran, at each of its corners, the figures copied from each run's log | Superseded for the latency by `ci-a21779b.txt`. The sign-off wire loads, the rebuilt output latch of `dly` and the 6-bit `clkbuf` trim |
| `ci-a21779b.txt` | `.ci/run` of commit a21779b on a clean clone with an empty HOME | every bench that `signoff run` ran, at each of its corners, and the fault runs, the figures copied from each run's log | Superseded by `ci-590a21a.txt`. Registered d in `word_deser`, the far capture slice and the logic's flow. Its faults check failed on a patch that no longer applied, since mended |
| `ci-50c1a03.txt` | `.ci/run` of commit 50c1a03 on a clean clone with an empty HOME, on a machine shared with `make crossed` and two wire-load legs | every bench that `signoff run` ran, at each of its corners, the figures copied from each run's log | The sign-off wire loads, the driver's bias of the termination-off mode and the weak termination legs. Its CPU times are about one and a half to two times those of a run alone |
| `ci-590a21a.txt` | `.ci/run` of commit 590a21a on a clean clone with an empty HOME, alone on the machine, then `make ci-record` from its run folder and printed output | every bench that `signoff run` ran, at each of its corners, with the verdict lines | Current. The same cells as `ci-50c1a03.txt`, whose figures it repeats but for CPU time |
| `bench_cpu.txt` | `signoff sim signoff/ranzel.toml deskew --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --out build/signoff/bcpu-deskew-all`, then `signoff sim signoff/ranzel.toml mismatch --corner tt,ss_hot,ss_cold -j 2 --out build/signoff/bcpu-mismatch-all`; below them deskew at tt and mismatch at ss_hot run at the same time as the same benches of commit 111bdc1 from a copy of that commit (`--out build/signoff/ab-before-...` there, `ab-after-...` here) | deskew at every corner and mismatch at tt, ss_hot and ss_cold, after their schedules were cut, with CPU seconds taken on a machine busy with other runs | Current. The sign-off wire loads and the present cells |
| `driver.txt` | `signoff sim signoff/ranzel.toml BENCH --corner C --out build/signoff/drv-...`, one corner a run; each command heads its part | driver and driver_cm at every corner, mismatch at tt, ss_hot and ss_cold, driver at ss_hot in a copy of the project with the `predrv_slow_turn_on` fault patch applied, and lane_long and lane_short at tt, with CPU seconds taken on a machine busy with other runs | Current. The sign-off wire loads, the driver's tail mirrored from the reference diode and its reduced-current mode |
| `flow.txt` | `signoff sim signoff/ranzel.toml flow --corner tt --out build/signoff/flow-bench`; below it `signoff sim signoff/ranzel.toml lane_long --corner ss_hot --out build/signoff/flow-lane`, and the flow bench in a copy of the project with the `flow_late_derate` fault patch applied | flow (no corners, RTL through the stock OpenROAD flow and timed at the kit's slow and fast libraries), lane_long at ss_hot | Current. The provisional arrival window of `d` for the flow, and the sign-off wire loads for the lane with the word one `rdclk` cycle later |
