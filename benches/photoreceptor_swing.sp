photoreceptor swing for a sinusoidal photocurrent
* The photocurrent swings by the row's contrast about its mean. The first
* 40 ms, three to ten tau_a over the corners, let the adaptation settle from the
* operating point; the amplitude is half the peak-to-peak of Vprout - Vfb
* over the four whole periods after that.

.include $ROOT/build/sizing/ab_pixel.sp
.csparam depth={contrast}
.csparam settled={ceil(0.04*frequency_hz)/frequency_hz}
.csparam stop={(ceil(0.04*frequency_hz)+4)/frequency_hz}
.csparam largest={0.005/frequency_hz}

vsupply vdd 0 {vdd}
vground vss 0 0
ibpr ibpr vss {ibpr}
iadapt vdd ibadapt {ibadapt}
iph pd vss dc {photocurrent_pa*1e-12} sin({photocurrent_pa*1e-12} {contrast*photocurrent_pa*1e-12} {frequency_hz})

xdut vdd vss pd ibpr ibadapt vprout vfb photoreceptor
xload vdd vss vprout vfb pixel_load

.control
set noaskquit
echo "contrast = $&depth"
tran $&largest $&stop 0 $&largest
let difference = v(vprout) - v(vfb)
meas tran top_v max difference from=$&settled to=$&stop
meas tran bottom_v min difference from=$&settled to=$&stop
let amplitude_mv = (top_v - bottom_v) / 2 * 1e3
echo "amplitude_mv = $&amplitude_mv"
.endc
.end
