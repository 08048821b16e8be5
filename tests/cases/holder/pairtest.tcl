# two-device test plan, held by the holder case

cell pairtest
kit sky130A
ports {VDD VSS IN OUT}
nets {MID}

devices {
    MP {leaf diffpair role pair   model sky130_fd_pr__pfet_01v8_lvt w 2.5 l 0.35 nf 1 d MID g IN s VDD b VDD}
    MN {leaf mirror   role bottom model sky130_fd_pr__nfet_01v8     w 0.42 l 1.25 d OUT g IN s MID b VSS}
}
