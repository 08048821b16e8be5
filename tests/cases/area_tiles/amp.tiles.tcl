# written by layout/amp.tcl; do not edit
cell amp
pitch 0.46
leaves {
    pair {cell amp_pair box {0 0 20 5}}
    load {cell amp_load box {0 5 20 15}}
}
