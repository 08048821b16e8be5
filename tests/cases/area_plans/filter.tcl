# the amplifier as a follower into four MiM units

cell filter
kit sky130A
ports {VDD VSS IN OUT}
nets {}

instances {
    AMP {cell amp pins {VDD VDD VSS VSS IN IN OUT OUT}}
}

devices {
    CF {leaf mim role unit model sky130_fd_pr__cap_mim_m3_1 w 4 l 4 count 4 top OUT bottom VSS}
}

budget {filter 700 mim 150 AMP 300}
