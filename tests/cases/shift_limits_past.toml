[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "past"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "f0_at_100n"
figure = "ac.f0_at_100n_khz"
min = 90
max = 110
