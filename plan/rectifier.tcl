# Cell plan of the full-wave rectifier. A positive input current runs into
# the diode chain and is copied to OUT. A negative one is supplied from OUT
# through the pass device, whose gate the sense device and its load drive
# so that the input node is held; the inverter then opens the switch at
# the top of each chain. Sizes marked @ come from the database's rectifier
# section.

cell rectifier
kit sky130A
sizing rectifier
# each chain is drawn as two bottom segments, a top device and a switch
expect {@mirror_bottom.segments 2}
ports {VDD VSS IBDIFF IN OUT}
nets {GATE ENABLE DB DT DS OB OT OS}

devices {
    MB  {leaf control role master   model @master.model   w @master.w   l @master.l   nf 1 d IBDIFF g IBDIFF s VDD b VDD}
    ML  {leaf control role load     model @load.model     w @load.w     l @load.l     nf 1 d GATE   g IBDIFF s VDD b VDD}
    ME  {leaf control role enable   model @enable.model   w @enable.w   l @enable.l   nf 1 d ENABLE g IBDIFF s VDD b VDD}
    MS  {leaf control role sense    model @sense.model    w @sense.w    l @sense.l    nf 1 d GATE   g IN     s VSS b VSS}
    MN  {leaf control role inverter model @inverter.model w @inverter.w l @inverter.l nf 1 d ENABLE g GATE   s VSS b VSS}
    MP  {leaf control role pass     model @pass.model     w @pass.w     l @pass.l     nf 1 d OUT    g GATE   s IN  b VSS}
    MDA {leaf mirror role bottom model @mirror_bottom.model w @mirror_bottom.w l @mirror_bottom.l nf 1 d DB g IN     s VSS b VSS}
    MDB {leaf mirror role bottom model @mirror_bottom.model w @mirror_bottom.w l @mirror_bottom.l nf 1 d DT g IN     s DB  b VSS}
    MDT {leaf mirror role top    model @mirror_top.model    w @mirror_top.w    l @mirror_top.l    nf 1 d DS g IN     s DT  b VSS}
    MDS {leaf mirror role switch model @switch.model        w @switch.w        l @switch.l        nf 1 d IN g ENABLE s DS  b VSS}
    MOA {leaf mirror role bottom model @mirror_bottom.model w @mirror_bottom.w l @mirror_bottom.l nf 1 d OB g IN     s VSS b VSS}
    MOB {leaf mirror role bottom model @mirror_bottom.model w @mirror_bottom.w l @mirror_bottom.l nf 1 d OT g IN     s OB  b VSS}
    MOT {leaf mirror role top    model @mirror_top.model    w @mirror_top.w    l @mirror_top.l    nf 1 d OS g IN     s OT  b VSS}
    MOS {leaf mirror role switch model @switch.model        w @switch.w        l @switch.l        nf 1 d OUT g ENABLE s OS  b VSS}
}

# control beside the mirror; areas in um2
tiles {{control mirror}}
budget {rectifier 420 control 175 mirror 135}
