ota follower offset at one input common mode
* Unity follower at the 1 ms setting: OUT drives INN, so the offset is
* v(out) - v(inp) and both mirror branches see the pixel's own levels.

.include $ROOT/build/sizing/ab_pixel.sp

.param ibias = {ibtau_nominal}

vsupply vdd 0 {vdd}
vground vss 0 0
ibias ibias vss {ibias}
vinput inp vss {common_mode}

xdut vdd vss ibias inp out out ota

.control
set noaskquit

* supply current with the bias off: well and junction leakage only
let pin = @ibias[dc]
alter ibias dc = 0
op
let leakage = abs(i(vsupply))
set leakage = $&leakage
alter ibias dc = $&pin

op
let offset_mv = (v(out) - v(inp)) * 1e3
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"

* the supply carries the master's pin current, the tail's and the leakage
let tail_ratio = (abs(i(vsupply)) - $leakage - pin) / pin
let tail_headroom_mv = (v(vdd) - v(xdut.tail)) * 1e3
echo "tail_ratio = $&tail_ratio"
echo "tail_headroom_mv = $&tail_headroom_mv"
.endc
.end
