k = 0.98
clock_hz = 32e6
edges = 32
step_v = 0.999e-3
invalid_count = 0xFFFF
[[k
