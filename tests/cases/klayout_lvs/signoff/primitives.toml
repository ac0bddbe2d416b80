# every cell drawn
[library]
cells = ["unit"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
