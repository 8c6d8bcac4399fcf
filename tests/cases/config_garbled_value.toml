[[corner]]
name = "tt"
process = "tt"
vdd = 1.2V
temp = 27
