# the corners of weak_limits_twin_first.toml in reverse order

kind = "analog"
kit = "sky130"

[[corner]]
name = "cold"
process = "tt"
vdd = 1.8
temp = -40

[[corner]]
name = "ss_high"
process = "ss"
vdd = 1.7
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "ss_warm"
process = "ss"
vdd = 1.62
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ss_cool"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"
