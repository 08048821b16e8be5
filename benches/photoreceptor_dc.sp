photoreceptor adapted operating point
.include $ROOT/build/sizing/ab_pixel.sp

vsupply vdd 0 {vdd}
vground vss 0 0
ibpr ibpr vss {ibpr}
iadapt vdd ibadapt {ibadapt}
iph pd vss {photocurrent_pa*1e-12}

xdut vdd vss pd ibpr ibadapt vprout vfb photoreceptor
xload vdd vss vprout vfb pixel_load

.control
set noaskquit
op
let offset_abs_mv = abs(v(vprout) - v(vfb)) * 1e3
let vprout_v = v(vprout)
let vfb_v = v(vfb)
echo "offset_abs_mv = $&offset_abs_mv"
echo "vprout_v = $&vprout_v"
echo "vfb_v = $&vfb_v"
.endc
.end
