# design database giving the section that the pair template reads twice
contrast 0.1
part {
    dev {model sky130_fd_pr__nfet_01v8 w 2 l 20}
}
part {
    dev {model sky130_fd_pr__nfet_01v8 w 4 l 20}
}
