# Rows of the corner crossing cases
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 85
cap = "wcs"

[[spec]]
name = "f0"
figure = "ac.f0_bp_mhz"
min = 0.95
max = 1.05
unit = "MHz"
corners = ["tt"]
reason = "f0 holds at tt only"

[[spec]]
name = "q"
figure = "ac.q_bp"
min = 0.60
max = 0.85

[[spec]]
name = "q_mismatch"
figure = "ac.q_bp"
min = 0.60
max = 0.85
samples = 40

[[spec]]
name = "reach"
figure = "tune.f0_high_mhz"
min = 2.0
unit = "MHz"

[[spec]]
name = "low"
figure = "tune.f0_low_mhz"
max = 0.25
unit = "MHz"

[[spec]]
name = "noise"
figure = "noise.lp_noise_na"
max = 10.0
unit = "nA rms"
