lpf output noise at the nominal bias
* Integrated from 0.1 Hz to 10 kHz at the output, with the input at the
* photoreceptor's level.

.include $ROOT/build/sizing/ab_pixel.sp
.include $ROOT/benches/lpf_level.inc

vsupply vdd 0 {vdd}
vground vss 0 0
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
