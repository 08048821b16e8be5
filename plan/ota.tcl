# Cell plan of the ota. Sizes marked @ come from the design database
# section named by sizing; retina plan writes the sized plan into build/plans.

cell ota
kit sky130A
sizing ota
# the mirror's bottom device is drawn as two series segments
expect {@mirror_bottom.segments 2}
ports {VDD VSS IBIAS INP INN OUT}
nets {TAIL SQ1 SQ2 SP1 SP2 X MN1 MN2 MB1 MB2}

devices {
    MB   {leaf diffpair role master model @master.model w @master.w l @master.l nf 1 d IBIAS g IBIAS s VDD  b VDD}
    MBD  {leaf diffpair role dummy  model @dummy.model  w @dummy.w  l @dummy.l  nf 1 d IBIAS g VDD   s IBIAS b VDD}
    ME1  {leaf diffpair role edge   model @pair.model   w @pair.w   l @dummy.l  nf 1 d VDD   g VDD   s VDD  b VDD}
    ME2  {leaf diffpair role edge   model @pair.model   w @pair.w   l @dummy.l  nf 1 d VDD   g VDD   s VDD  b VDD}
    MT   {leaf diffpair role tail   model @tail.model   w @tail.w   l @tail.l   nf 1 d TAIL  g IBIAS s VDD  b VDD}
    MP1A {leaf diffpair role pair   model @pair.model   w @pair.w   l @pair.l   nf 1 d SQ1   g INP   s TAIL b VDD}
    MP1S {leaf diffpair role pair   model @pair.model   w @pair.w   l @pair.l   nf 1 d SP1   g INP   s SQ1  b VDD}
    MP1D {leaf diffpair role casc   model @casc.model   w @casc.w   l @casc.l   nf 1 d X     g INP   s SP1  b VDD}
    MP2A {leaf diffpair role pair   model @pair.model   w @pair.w   l @pair.l   nf 1 d SQ2   g INN   s TAIL b VDD}
    MP2S {leaf diffpair role pair   model @pair.model   w @pair.w   l @pair.l   nf 1 d SP2   g INN   s SQ2  b VDD}
    MP2D {leaf diffpair role casc   model @casc.model   w @casc.w   l @casc.l   nf 1 d OUT   g INN   s SP2  b VDD}
    MN1A {leaf mirror   role bottom model @mirror_bottom.model w @mirror_bottom.w l @mirror_bottom.l nf 1 d MB1 g X s VSS b VSS}
    MN1B {leaf mirror   role bottom model @mirror_bottom.model w @mirror_bottom.w l @mirror_bottom.l nf 1 d MN1 g X s MB1 b VSS}
    MN1T {leaf mirror   role top    model @mirror_top.model    w @mirror_top.w    l @mirror_top.l    nf 1 d X   g X s MN1 b VSS}
    MN2A {leaf mirror   role bottom model @mirror_bottom.model w @mirror_bottom.w l @mirror_bottom.l nf 1 d MB2 g X s VSS b VSS}
    MN2B {leaf mirror   role bottom model @mirror_bottom.model w @mirror_bottom.w l @mirror_bottom.l nf 1 d MN2 g X s MB2 b VSS}
    MN2T {leaf mirror   role top    model @mirror_top.model    w @mirror_top.w    l @mirror_top.l    nf 1 d OUT g X s MN2 b VSS}
}

# mirror under the pair; areas in um2. The 300 um2 line of the area table
# cannot hold the offset row (doc/area.md), so the ota keeps its best figure.
tiles {{mirror} {diffpair}}
budget {ota 630 diffpair 480 mirror 150}
