# Crossing corners of the corner crossing cases
include = "tests/cases/crossings/limits.toml"
name = "crossing_case"

[[corner]]
name = "ss_bcs_cold"
process = "ss"
vdd = 1.2
temp = -20
cap = "bcs"

[[corner]]
name = "ff_wcs_hot"
process = "ff"
vdd = 1.2
temp = 85
cap = "wcs"
