photoreceptor output noise of Vprout - Vfb from 1 Hz to 1 kHz
* The photocurrent is an ideal source, so the figure holds the circuit's
* own noise and no shot noise of the light.

.include $ROOT/build/sizing/ab_pixel.sp

vsupply vdd 0 {vdd}
vground vss 0 0
ibpr ibpr vss {ibpr}
iadapt vdd ibadapt {ibadapt}
iph pd vss dc {photocurrent_pa*1e-12} ac 1

xdut vdd vss pd ibpr ibadapt vprout vfb photoreceptor
xload vdd vss vprout vfb pixel_load

.control
set noaskquit
noise v(vprout,vfb) iph dec 20 1 1k
setplot noise2
let output_mv = onoise_total * 1e3
echo "output_mv = $&output_mv"
.endc
.end
