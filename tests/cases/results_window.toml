kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "late_decision_time"
figure = "comparator_decision.decision_ns"
min = 0.2
max = 17
unit = "ns"
cell = "comparator_late"
at = {vcm = ["0.48", "0.72"]}
