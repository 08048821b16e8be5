# device data of one corner with ut given three times
corner tt
vdd 1.8
temp 27
ut 0.025865
devices {sky130_fd_pr__nfet_01v8 {type n}}
ut 0.030
mim {w 4 l 4 c 3.4e-14}
ut 0.020
