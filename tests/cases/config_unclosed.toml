[library]
cells = ["one",
    "two"
