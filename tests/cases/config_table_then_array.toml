[corner]
name = "tt"

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
