[library]
cells = ["one"]
cells = ["two"]
