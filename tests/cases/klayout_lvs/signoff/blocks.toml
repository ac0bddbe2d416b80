# one cell drawn, one not yet
[library]
cells = ["drawn", "undrawn"]
layout = ""
schematic = "build/spice/{cell}.spice"

[[cell]]
name = "drawn"
layout = "build/gds/{cell}.gds"
