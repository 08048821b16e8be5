# design database holding the section that the pair template reads
contrast 0.1
part {
    dev {model sky130_fd_pr__nfet_01v8 w 2 l 20}
}
