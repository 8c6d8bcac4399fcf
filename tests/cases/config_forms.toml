include = "tests/cases/config_included.toml"
title = "a # inside a string"   # a comment
count = 1_000
small = 1e-4
negative = -40
flag = true
list = [
    "one",
    "two",  # a comment inside an array
]

[library]
cells = ["first", "second"]

[[corner]]
name = "hot"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "own"
figure = "bench.figure"
max = 2
at = {vcm = ["0.48", "0.72"], load = 5}
