photoreceptor level replica of the filter benches, alone
.include $ROOT/build/sizing/ab_pixel.sp

vsupply vdd 0 {vdd}
vground vss 0 0
xlevel vdd vss level photoreceptor_level

.control
op
let level_v = v(level)
let pd_v = v(xlevel.pd)
echo "level_v = $&level_v"
echo "pd_v = $&pd_v"
.endc
.end
