kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {sample_rate = 50000, bits = 10, input_range = 0.5}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = {sample_rate = 50000, bits = 10, input_range = 0.5}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"
params = {sample_rate = 50000, bits = 10, input_range = 0.5}

[[spec]]
name = "dnl"
figure = "linearity.dnl_lsb"
max = 0.9
unit = "LSB"
corners = ["tt", "ss_cold"]

[[spec]]
name = "enob"
figure = "linearity.enob_bits"
min = 9.0
unit = "bit"
stretch = true
