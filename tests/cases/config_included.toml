[[corner]]
name = "cold"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "locked"
figure = "bench.other"
min = -1.0
