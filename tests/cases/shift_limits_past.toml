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
