kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "low"
figure = "motion.preferred_na"
min = 0
at = {contrast = [0.2, 0.1]}

[[spec]]
name = "high"
figure = "motion.preferred_na"
min = 0
at = {contrast = 0.05}
