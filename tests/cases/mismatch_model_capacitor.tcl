# a model of the kit that is not a transistor
model sky130_fd_pr__cap_mim_m3_1
corner tt
pairs 200
sizes {
    {w 1 l 4 currents {1e-11 1e-10 1e-09} spread {0.09 0.08 0.06}}
    {w 1 l 16 currents {1e-11 1e-10 1e-09} spread {0.045 0.04 0.03}}
}
