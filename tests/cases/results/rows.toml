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

[[spec]]
name = "ramp"
figure = "startup.settle_us"
max = 1000
unit = "us"
at = {tramp = "10m"}

[[spec]]
name = "quiet"
figure = "noise.uvrms"
max = 3.5
unit = "uVrms"
stretch = true
