# Recorded runs

Each file holds what one `signoff sim` run printed, failures included. The runs are from the schematic
netlists on the kit's models.

| File | Made by | Benches and corners |
|---|---|---|
| `blocks.txt` | `make blocks` | driver, driver_cm, capture and clocking at every corner, one run a bench |
| `crossed.txt` | `make crossed` | driver, driver_cm, rxfe, capture, clocking and deskew at the four crossings of `benches/crossed.toml`, one run a bench |
| `offset.txt` | `signoff sim signoff/ranzel.toml offset --corner tt` | offset at tt, ten seeds for the data receiver and ten for the strobe receiver |
| `mismatch.txt` | `make blocks` | deskew_mismatch at tt and ss_cold, ten seeds each |
| `lane_long.txt` | `make corners` | lane_long at every corner with the first lane's cells, before the junction areas, `sdly` and the clkbuf trim; its ss_hot run was stopped before the end, when the strobe-code search changed, and run again |
| `lane_long_ss_hot.txt` | `signoff sim signoff/ranzel.toml lane_long --corner ss_hot` | lane_long at ss_hot with the current strobe-code search, which picks the same codes as before at the other corners |
| `lane_short.txt` | `signoff sim signoff/ranzel.toml lane_short --corner tt` | lane_short at tt |
| `lane_long_tt.txt` | `signoff sim signoff/ranzel.toml lane_long --corner tt` | lane_long at tt with the 2 ps lane transient, the channel's lossless line runs and the 188-bit bring-up |
| `lane_ci.txt` | `.ci/run` of commit 806e2af | lane_long at every corner and lane_short at tt, the figures copied from each run's log |
