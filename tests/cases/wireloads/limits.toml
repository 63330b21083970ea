# Corners and rows of the wire-load report tests

kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0 }

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 100
params = { rscale = 1.2, cscale = 1.1 }

[[spec]]
name = "deskew_step"
figure = "deskew.step_max_ps"
max = 5
unit = "ps"

[[spec]]
name = "deskew_range"
figure = "deskew.range_ps"
min = 80
unit = "ps"

[[spec]]
name = "driver_swing"
figure = "driver.swing_mvppd"
min = 200
max = 300
unit = "mVppd"

[[spec]]
name = "eye_height_slow"
figure = "lane_long.eye_height_mv"
min = 50
unit = "mVppd"
corners = ["ss_hot"]

[[spec]]
name = "energy_long"
figure = "lane_long.energy_pj_per_bit"
max = 0.6
unit = "pJ/bit"
corners = ["tt"]

[[spec]]
name = "logic_bench_failures"
figure = "logic.failures"
max = 0
unit = "failures"
corners = ["tt"]

[[spec]]
name = "flow_derate"
figure = "flow.derate_pct"
min = 5
unit = "%"
corners = ["tt"]
