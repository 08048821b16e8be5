lpf output noise at the nominal bias
* Integrated from 0.1 Hz to 10 kHz at the output, with the input at the
* photoreceptor's level.

.include $ROOT/build/sizing/ab_pixel.sp

vsupply vdd 0 {vdd}
vground vss 0 0

* input level as the pixel's photoreceptor sets it; the 1 F capacitor keeps
* the replica's own noise off the input
xlevel vdd vss level photoreceptor_level
cquiet level vss 1

ibias ibtau vss {ibtau_nominal}
vinput in level dc 0 ac 1

xdut vdd vss ibtau in out lpf

.control
set noaskquit
noise v(out) vinput dec 20 0.1 10k 1
setplot noise2
let output_uv = onoise_total * 1e6
echo "output_uv = $&output_uv"
.endc
.end
