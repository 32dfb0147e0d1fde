# corners and rows of a small sensor, for the datasheet table's tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "error"
figure = "model.error_degc"
max = 3.0
unit = "degC"
about = "model: error after trim"

[[spec]]
name = "error_stretch"
figure = "model.error_degc"
max = 1.5
unit = "degC"
stretch = true
about = "model: stretch goal"

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 40
unit = "dB"
about = "transistors: loop gain"

[[spec]]
name = "delay"
figure = "delay.delay_ns"
max = 3.0
unit = "ns"
about = "extracted: decision delay"

[[spec]]
name = "delay_stretch"
figure = "delay.delay_ns"
max = 1.0
unit = "ns"
stretch = true
about = "extracted: stretch goal"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "RTL simulation has no process corner"
about = "bench failures"
