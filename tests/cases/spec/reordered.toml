kind = "analog"
kit = "sky130"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125
params = {sample_rate = 50000, bits = 10, input_range = 0.5}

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
params = {sample_rate = 50000, bits = 10, input_range = 0.5}

[[spec]]
name = "noise"
figure = "noise.input_noise_uv"
max = 150

[[spec]]
name = "dnl"
figure = "linearity.dnl_lsb"
max = 0.9
