[[spec]]
name = "gain"
figure = "gain.hz_per_uv"
min = 10
max = 40
unit = "Hz/uV"

[[spec]]
name = "spread"
figure = "supply.mv_per_v"
max = 30
unit = "mV/V"
samples = 3
