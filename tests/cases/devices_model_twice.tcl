# device data of one corner with a model named twice in its devices
corner tt
vdd 1.8
temp 27
ut 0.025865
devices {
    sky130_fd_pr__nfet_01v8 {type n w 2 l 20}
    sky130_fd_pr__pfet_01v8 {type p w 2 l 20}
    sky130_fd_pr__nfet_01v8 {type n w 2 l 16}
}
mim {w 4 l 4 c 3.4e-14}
