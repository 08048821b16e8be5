lpf step response at the shortest time constant
* A 20 mV step up and, once settled, back down, on the photoreceptor's
* level. Overshoot is the peak beyond the settled value, as a share of the
* step; the settled value is the last 1 ms of each half. The edges take
* 10 us, 2% of the shortest tau: with 1 us edges ngspice in the hsa mode
* that signoff sets crawls after the falling edge at ss.

.include $ROOT/build/sizing/ab_pixel.sp

vsupply vdd 0 {vdd}
vground vss 0 0

* Input level as the pixel's photoreceptor sets it, held by 1 uF against
* the edges. A 1 F hold stalls Newton in hsa mode, because its companion
* currents near 1e5 A round off by more than abstol.
xlevel vdd vss level photoreceptor_level
cquiet level vss 1u

ibias ibtau vss {ibtau_high}
vinput in level pulse(0 20m 2m 10u 10u 20m 40m)

xdut vdd vss ibtau in out lpf

.control
set noaskquit
tran 10u 42m 0 10u
meas tran base avg v(out) from=1m to=2m
meas tran high avg v(out) from=21m to=22m
meas tran low avg v(out) from=41m to=42m
meas tran peak max v(out) from=2m to=22m
meas tran trough min v(out) from=22m to=42m
let rise_pct = 100 * (peak - high) / (high - base)
let fall_pct = 100 * (low - trough) / (high - low)
echo "overshoot_pct = $&rise_pct"
echo "overshoot_pct = $&fall_pct"
.endc
.end
