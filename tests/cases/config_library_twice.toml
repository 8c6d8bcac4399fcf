kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["one"]

[library]
layout = "build/gds/{cell}.gds"
