# Rows of the mismatch count cases, with the limits of the biquad's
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
name = "f0_lp"
figure = "ac.f0_lp_mhz"
min = 0.95
max = 1.05
unit = "MHz"
corners = ["tt"]
reason = "f0 holds at tt only"

[[spec]]
name = "f0_bp"
figure = "ac.f0_bp_mhz"
min = 0.95
max = 1.05
unit = "MHz"
corners = ["tt"]
reason = "f0 holds at tt only"

[[spec]]
name = "q_bp_mismatch"
figure = "ac.q_bp"
min = 0.60
max = 0.85
samples = 40

[[spec]]
name = "lp_thd"
figure = "thd.lp_thd_pct"
max = 1.0
unit = "%"
