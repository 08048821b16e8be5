# written by layout/filter.tcl; do not edit
cell filter
pitch 0.46
leaves {
    AMP {cell amp box {0 0 20 15}}
    mim {cell filter_mim box {20 0 40 20}}
}
