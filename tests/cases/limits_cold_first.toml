# cold corner first, and the lower-supply ss corner ahead of the higher one

kind = "analog"
kit = "sky130"

[[corner]]
name = "cold"
process = "tt"
vdd = 1.8
temp = -40

[[corner]]
name = "ss_low"
process = "ss"
vdd = 1.62
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ss_high"
process = "ss"
vdd = 1.7
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "hot"
process = "tt"
vdd = 1.8
temp = 85
