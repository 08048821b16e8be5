# two mismatch rows of one bench, for naming the row that fails

kind = "analog"
kit = "sky130"

[[spec]]
name = "offset"
figure = "dc.offset_abs_mv"
max = 2
unit = "mV"

[[spec]]
name = "offset_low_mc"
figure = "dc.offset_mv"
max = 10
unit = "mV"
samples = 40
statistic = "3sigma"
at = {common_mode = [0.4]}

[[spec]]
name = "offset_high_mc"
figure = "dc.offset_mv"
max = 10
unit = "mV"
samples = 40
statistic = "3sigma"
at = {common_mode = [1.0]}
