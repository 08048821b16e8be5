# Cell plan of one doubled pair of the pixel's motion unit: each input
# device split into two halves with drains of their own. The halves come
# from the database's pair_half section; the master and tail are drawn at
# fixed sizes until the pixel sizes its IBDIFF tails. VSS reaches no device
# here and is carried by the light shield alone.

cell doubled_pair
kit sky130A
sizing pair_half
ports {VDD VSS IBIAS INA INB DA1 DA2 DB1 DB2}
nets {TAIL}
shield VSS

devices {
    MB  {leaf diffpair role master model sky130_fd_pr__pfet_01v8 w 2 l 16 nf 1 d IBIAS g IBIAS s VDD b VDD}
    MT  {leaf diffpair role tail   model sky130_fd_pr__pfet_01v8 w 2 l 16 nf 1 d TAIL  g IBIAS s VDD b VDD}
    MA1 {leaf diffpair role pair   model @model w @w l @l nf 1 d DA1 g INA s TAIL b VDD}
    MA2 {leaf diffpair role pair   model @model w @w l @l nf 1 d DA2 g INA s TAIL b VDD}
    MB1 {leaf diffpair role pair   model @model w @w l @l nf 1 d DB1 g INB s TAIL b VDD}
    MB2 {leaf diffpair role pair   model @model w @w l @l nf 1 d DB2 g INB s TAIL b VDD}
    ME1 {leaf diffpair role edge   model @model w 3.875 l 1 nf 1 d VDD g VDD s VDD b VDD}
    ME2 {leaf diffpair role edge   model @model w 3.875 l 1 nf 1 d VDD g VDD s VDD b VDD}
    ME3 {leaf diffpair role edge   model @model w 3.875 l 1 nf 1 d VDD g VDD s VDD b VDD}
    ME4 {leaf diffpair role edge   model @model w 3.875 l 1 nf 1 d VDD g VDD s VDD b VDD}
}

# areas in um2: the motion unit's share after four rectifiers, far under
# what this cell draws (doc/area.md)
tiles {{diffpair}}
budget {doubled_pair 120 diffpair 120}
