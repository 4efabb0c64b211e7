[[corner]]
name = "tt"
process = "tt"

[[corner]]
process = "ss"
cap = "high"
