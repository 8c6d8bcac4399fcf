kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "late_decisions"
figure = "comparator_decision.wrong_decisions"
max = 0
