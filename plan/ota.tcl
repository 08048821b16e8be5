# Cell plan of the ota. Written by hand until `retina plan` writes it from the
# design database; the netlist writer and the Magic tiler both read it.

cell ota
kit sky130A
ports {VDD VSS IBIAS INP INN OUT}
nets {TAIL SQ1 SQ2 SP1 SP2 X MN1 MN2}

devices {
    MB   {leaf diffpair role master model sky130_fd_pr__pfet_01v8     w 1 l 8  nf 1 d IBIAS g IBIAS s VDD  b VDD}
    MT   {leaf diffpair role tail   model sky130_fd_pr__pfet_01v8     w 1 l 8  nf 1 d TAIL  g IBIAS s VDD  b VDD}
    MP1A {leaf diffpair role pair   model sky130_fd_pr__pfet_01v8_lvt w 2 l 20 nf 1 d SQ1   g INP   s TAIL b VDD}
    MP1S {leaf diffpair role pair   model sky130_fd_pr__pfet_01v8_lvt w 2 l 20 nf 1 d SP1   g INP   s SQ1  b VDD}
    MP1D {leaf diffpair role casc   model sky130_fd_pr__pfet_01v8_lvt w 4 l 1  nf 1 d X     g INP   s SP1  b VDD}
    MP2A {leaf diffpair role pair   model sky130_fd_pr__pfet_01v8_lvt w 2 l 20 nf 1 d SQ2   g INN   s TAIL b VDD}
    MP2S {leaf diffpair role pair   model sky130_fd_pr__pfet_01v8_lvt w 2 l 20 nf 1 d SP2   g INN   s SQ2  b VDD}
    MP2D {leaf diffpair role casc   model sky130_fd_pr__pfet_01v8_lvt w 4 l 1  nf 1 d OUT   g INN   s SP2  b VDD}
    MN1B {leaf mirror   role bottom model sky130_fd_pr__nfet_01v8     w 2 l 20 nf 1 d MN1   g X     s VSS  b VSS}
    MN1T {leaf mirror   role top    model sky130_fd_pr__nfet_01v8     w 4 l 1  nf 1 d X     g X     s MN1  b VSS}
    MN2B {leaf mirror   role bottom model sky130_fd_pr__nfet_01v8     w 2 l 20 nf 1 d MN2   g X     s VSS  b VSS}
    MN2T {leaf mirror   role top    model sky130_fd_pr__nfet_01v8     w 4 l 1  nf 1 d OUT   g X     s MN2  b VSS}
}
