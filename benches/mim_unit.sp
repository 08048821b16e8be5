MiM unit capacitor at the corner, second method for the characterisation
* One 4 x 4 um cap_mim_m3_1 unit driven by an ac source, C = |Im I| / (2 pi f).
* signoff takes a bench only when it holds a cell of the configuration, so
* the idle ota sits beside the unit and takes no part in the figure.

vsupply vdd 0 {vdd}
vground vss 0 0
ibias ibias vss 10p
vinput inp vss 0.7
xdut vdd vss ibias inp out out ota

xunit top vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
vunit top vss dc 0 ac 1

.control
set noaskquit
ac lin 1 1e6 1e6
let unit_ff = abs(imag(i(vunit))) / (2 * pi * 1e6) * 1e15
echo "unit_ff = $&unit_ff"
.endc
.end
