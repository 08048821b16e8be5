# test plan with a subcell and a capacitor array

cell holder
kit sky130A
ports {VDD VSS A Y}
nets {}

instances {
    P {cell pairtest pins {VDD VDD VSS VSS IN A OUT Y}}
}

devices {
    C {leaf mim role unit model sky130_fd_pr__cap_mim_m3_1 w 4 l 4 count 3 top Y bottom VSS}
}
