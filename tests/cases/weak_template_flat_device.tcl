# pair template whose MN entry lost the value of its role key

cell sizedpair
kit sky130A
sizing part
ports {VDD VSS IN OUT}
nets {MID}

devices {
    MN {leaf mirror   role model @dev.model w @dev.w l @dev.l nf 1 d MID g IN s VSS b VSS}
    MP {leaf diffpair role tail   model sky130_fd_pr__pfet_01v8 w 1 l 8 nf 1 d OUT g MID s VDD b VDD}
}
