kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "low"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "high"
process = "ff"
vdd = 1.32
temp = -40

[[corner]]
name = "skewed"
process = "sf"
vdd = 1.2
temp = 27

