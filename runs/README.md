# Recorded runs

Each file holds what the runs beside it printed, failures included. Transistor figures are from the
schematic netlists on the kit's models, and the model's figures from the link model built on them.

| File | Made by | Benches and corners |
|---|---|---|
| `blocks.txt` | `make blocks` (its four benches, each `signoff sim signoff/ranzel.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`) | driver, driver_cm, capture and clocking at every corner, one run a bench, with the deser's odd-bit latch, the wider third stages of `clkbuf` and the driver_cm bench's step limit on the channels |
| `crossed.txt` | `make crossed` (each bench `signoff sim benches/crossed.toml BENCH` at the four crossings) | driver, driver_cm, rxfe, capture, clocking and deskew at the four crossings of `benches/crossed.toml`, one run a bench, with the same cells as `blocks.txt` and the coarse-and-fine `dly` |
| `offset.txt` | `signoff sim signoff/ranzel.toml offset --corner tt` | offset at tt, ten seeds for the data receiver and ten for the strobe receiver |
| `mismatch.txt` | `signoff sim signoff/ranzel.toml mismatch --corner tt,ss_hot,ss_cold --out build/signoff/int-mismatch`, the bench and corners of the last step of `make blocks` | mismatch at tt, ss_hot and ss_cold, ten seeds each for the data path through `dly` at its last code and for the strobe path to the sampler clock pins |
| `model.txt` | `make tables` | model at tt, ss_hot and ff_cold, 20 skew seeds each, whose tables went to `tests/cases/tables/` |
| `model_corners.txt` | `signoff sim signoff/ranzel.toml model --corner ss_cold,ff_hot -j 2 --out build/signoff/model-corners` | model at ss_cold and ff_hot, 20 skew seeds each, the corners that `make tables` leaves out |
| `lane_long.txt` | `signoff sim signoff/ranzel.toml lane_long --corner C --out FOLDER` | lane_long at every corner, the figures copied from each run's log with its run folder; the first line says which deser each run had, and the last runs (ff_cold and ff_hot, `build/signoff/int-lane-ff`) are the printed output of one run at both corners |
| `lane_short.txt` | `signoff sim signoff/ranzel.toml lane_short --corner tt --out FOLDER` | lane_short at tt with the deser's odd-bit latch, the figures copied from the run's log with its run folder |
| `ci.txt` | `.ci/run` of commit 776f922 on a clean clone | every bench that `signoff run` ran, at each of its corners, the figures copied from each run's log |
