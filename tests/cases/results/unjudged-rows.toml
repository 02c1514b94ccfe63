[[spec]]
name = "unjudged"
figure = "gain.hz_per_uv"
max = 1
unit = "Hz/uV"
