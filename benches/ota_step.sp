ota follower step response at the 1 ms setting
* A 20 mV step into the follower with a 1 pF bench load. With gm near 1 nS
* the 10 to 90% rise is about 2.2 C / gm, 2.2 ms.

.include $ROOT/build/sizing/ab_pixel.sp

vsupply vdd 0 {vdd}
vground vss 0 0
ibias ibias vss {ibtau_nominal}
vstep inp vss pulse(0.69 0.71 1m 1u 1u 1 2)

xdut vdd vss ibias inp out out ota
cload out vss 1p

.control
set noaskquit
tran 20u 12m 0 20u
meas tran start find v(out) at=0.99m
meas tran end find v(out) at=11.9m
let low = start + 0.1 * (end - start)
let high = start + 0.9 * (end - start)
meas tran rise_from when v(out)=$&low cross=1
meas tran rise_to when v(out)=$&high cross=1
let rise_ms = (rise_to - rise_from) * 1e3
let overshoot_pct = (vecmax(v(out)) - end) / (end - start) * 100
echo "rise_ms = $&rise_ms"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
