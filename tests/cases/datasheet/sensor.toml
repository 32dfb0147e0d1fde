# a small sensor, for the datasheet table's tests
include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["amp", "latch"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "latch"
layout = "build/layout/latch.gds"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "delay"
deck = "benches/delay.sp"

[[bench]]
name = "logic"
command = "python3 tests/logic/run.py"
no_corners = "RTL simulation has no process corner"

[[spec]]
name = "settle"
figure = "gain.settle_lsb"
max = 0.25
unit = "LSB"
corners = ["slow"]
reason = "slowest at ss"
about = "schematic: settling error"
