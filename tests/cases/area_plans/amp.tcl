# two-leaf amplifier: a pfet pair over an nfet load

cell amp
kit sky130A
ports {VDD VSS IN OUT}
nets {MID}

devices {
    MP1 {leaf pair role pair model sky130_fd_pr__pfet_01v8 w 2 l 4 d MID g IN s VDD b VDD}
    MP2 {leaf pair role pair model sky130_fd_pr__pfet_01v8 w 2 l 4 d OUT g IN s VDD b VDD}
    MN1 {leaf load role load model sky130_fd_pr__nfet_01v8 w 1 l 8 d MID g MID s VSS b VSS}
    MN2 {leaf load role load model sky130_fd_pr__nfet_01v8 w 1 l 8 d OUT g MID s VSS b VSS}
}

budget {amp 300 pair 100 load 120}
