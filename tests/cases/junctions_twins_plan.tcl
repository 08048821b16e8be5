# two devices alike but for internal nets that nothing else reaches

cell jtwins
kit sky130A
ports {VDD IN}
nets {N1 N2}

devices {
    MX {leaf diffpair role pair model sky130_fd_pr__pfet_01v8_lvt w 2 l 12 nf 1 d N1 g IN s VDD b VDD}
    MY {leaf diffpair role pair model sky130_fd_pr__pfet_01v8_lvt w 2 l 12 nf 1 d N2 g IN s VDD b VDD}
}
