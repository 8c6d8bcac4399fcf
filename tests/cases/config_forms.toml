include = "tests/cases/config_included.toml"
name = "a # inside a string"   # a comment

[library]
cells = [
    "first",
    "second",  # a comment inside an array
]

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "hot"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "own"
figure = "bench.figure"
min = 1e-4
max = 2
stretch = true
at = {vcm = ["0.48", "0.72"], load = 5}

[[goal]]
figure = "bench.figure"
min = -40
max = 1_000
