# bias, tail and two pair halves, for the junction matcher; MA is drawn as
# two parallel halves in junctions_good.ext

cell jtest
kit sky130A
ports {VDD IBIAS INA INB OUTA OUTB}
nets {TAIL}

devices {
    MB {leaf diffpair role master model sky130_fd_pr__pfet_01v8     w 2 l 16 nf 1 d IBIAS g IBIAS s VDD  b VDD}
    MT {leaf diffpair role tail   model sky130_fd_pr__pfet_01v8     w 2 l 16 nf 1 d TAIL  g IBIAS s VDD  b VDD}
    MA {leaf diffpair role pair   model sky130_fd_pr__pfet_01v8_lvt w 4 l 12 nf 1 d OUTA  g INA   s TAIL b VDD}
    MC {leaf diffpair role pair   model sky130_fd_pr__pfet_01v8_lvt w 2 l 12 nf 1 d OUTB  g INB   s TAIL b VDD}
}
