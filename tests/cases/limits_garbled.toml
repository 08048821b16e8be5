# the name of the first corner lost its closing quote

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt
process = "tt"
vdd = 1.8
temp = 27
