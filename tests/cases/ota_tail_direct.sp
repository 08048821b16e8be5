ota tail current read from the tail device, second method for the offset bench
* The schematic netlist keeps device names, so the tail's drain current is
* read directly and divided by the pin current.

.include $ROOT/build/sizing/ab_pixel.sp

vsupply vdd 0 {vdd}
vground vss 0 0
ibias ibias vss {ibtau_nominal}
vinput inp vss {common_mode}

xdut vdd vss ibias inp out out ota

.control
set noaskquit
op
let tail_ratio = abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8[id]) / ibtau_nominal
echo "tail_ratio = $&tail_ratio"
.endc
.end
