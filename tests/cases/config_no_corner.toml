kind = "analog"

[library]
cells = ["one"]
