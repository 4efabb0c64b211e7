# three corners of the case, one for each MiM corner
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "f0_at_100n"
figure = "ac.f0_at_100n_khz"
min = 90
max = 110
corners = ["tt"]
