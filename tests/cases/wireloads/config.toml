# Benches of the wire-load report tests

include = "limits.toml"

[[bench]]
name = "lane_long"
command = "python3 benches/lane.py long"

[[bench]]
name = "deskew"
command = "python3 benches/deskew.py"

[[bench]]
name = "driver"
command = "python3 benches/driver.py"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "an RTL simulation in Icarus with no process corner"
