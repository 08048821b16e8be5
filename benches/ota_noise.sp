ota input-referred noise from 0.1 Hz to 1 kHz at the 1 ms setting
* Same open loop as the gain bench: the choke closes the loop at dc only.

.include $ROOT/build/sizing/ab_pixel.sp

vsupply vdd 0 {vdd}
vground vss 0 0
ibias ibias vss {ibtau_nominal}
vinput inp vss dc 0.7 ac 1

xdut vdd vss ibias inp inn out ota
lchoke out inn 1e20
chold inn vss 1

.control
set noaskquit
noise v(out) vinput dec 20 0.1 1k
let input_uv = inoise_total * 1e6
echo "input_uv = $&input_uv"
.endc
.end
