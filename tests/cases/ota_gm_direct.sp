ota transconductance from two dc points, second method for the gain bench
* OUT is held at the follower's level and INP moves by 1 mV about it; the
* change of the current into the held output is gm.

.include $ROOT/build/sizing/ab_pixel.sp

vsupply vdd 0 {vdd}
vground vss 0 0
ibias ibias vss {ibtau_nominal}
vinput inp vss 0.6995
vminus inn vss 0.7
vhold out vss 0.7

xdut vdd vss ibias inp inn out ota

.control
set noaskquit
op
let low = i(vhold)
set low = $&low
alter vinput dc = 0.7005
op
let gm_ns = abs(i(vhold) - $low) / 1e-3 * 1e9
echo "gm_ns = $&gm_ns"
.endc
.end
