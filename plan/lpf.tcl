# Cell plan of the gm-C low-pass filter: the ota as a unity-gain follower
# driving the MiM array. Sizes marked @ come from the database's filter
# section; the ota's own plan lies beside this one in build/plans.

cell lpf
kit sky130A
sizing filter
ports {VDD VSS IBTAU IN OUT}
nets {}

instances {
    OTA {cell ota pins {VDD VDD VSS VSS IBIAS IBTAU INP IN INN OUT OUT OUT}}
}

devices {
    CF {leaf mim role unit model sky130_fd_pr__cap_mim_m3_1 w @unit_side l @unit_side count @units top OUT bottom VSS}
}

# the MiM array under the ota; areas in um2
tiles {{mim} {OTA}}
budget {lpf 1250 mim 800 OTA 630}
