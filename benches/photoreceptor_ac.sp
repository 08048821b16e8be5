photoreceptor response of Vprout to a small modulation of the photocurrent
* The ac part of the photocurrent equals its mean, so Vprout is read in
* volts per unit of ln(photocurrent). The response is a band-pass, the
* high-pass from tau_a near 30 Hz. The bandwidth is where the magnitude
* falls 3 dB under its peak, above the peak's frequency.

.include $ROOT/build/sizing/ab_pixel.sp

vsupply vdd 0 {vdd}
vground vss 0 0
ibpr ibpr vss {ibpr}
iadapt vdd ibadapt {ibadapt}
iph pd vss dc {photocurrent_pa*1e-12} ac {photocurrent_pa*1e-12}

xdut vdd vss pd ibpr ibadapt vprout vfb photoreceptor
xload vdd vss vprout vfb pixel_load

.control
set noaskquit
ac dec 50 0.1 1meg
let magnitude = vdb(vprout)
let top = 0
let index = 1
while index < length(magnitude)
  if magnitude[index] > magnitude[top]
    let top = index
  end
  let index = index + 1
end
let peak_hz = real(frequency[top])
let peak_gain = mag(v(vprout)[top])
let level = magnitude[top] - 3.0103
echo "peak_hz = $&peak_hz"
echo "peak_gain = $&peak_gain"
meas ac bandwidth_hz when vdb(vprout)=$&level fall=1 from=$&peak_hz
.endc
.end
