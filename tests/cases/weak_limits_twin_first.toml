# two ss corners at the lowest supply with the same passives, the colder one first

kind = "analog"
kit = "sky130"

[[corner]]
name = "ss_cool"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ss_warm"
process = "ss"
vdd = 1.62
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ss_high"
process = "ss"
vdd = 1.7
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "cold"
process = "tt"
vdd = 1.8
temp = -40
