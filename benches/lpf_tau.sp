lpf time constant at the ends of the bias range and at the nominal setting
* tau = 1 / (2 pi f3) of the follower, with f3 where the gain has fallen
* 3 dB below its value at 10 mHz. The input sits at the photoreceptor's
* level; the post script compares each tau with the database.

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
let settings = vector(3)
let settings[0] = ibtau_low
let settings[1] = ibtau_nominal
let settings[2] = ibtau_high
let k = 0
while k < 3
  let ib = settings[k]
  alter ibias dc = $&ib
  ac dec 40 0.01 10k
  meas ac floor find vdb(out) at=0.01
  let corner = floor - 3.0103
  meas ac f3 when vdb(out)=corner
  let tau = 1e3 / (2 * pi * f3)
  if k = 0
    echo "long_ms = $&tau"
  end
  if k = 1
    echo "nominal_ms = $&tau"
  end
  if k = 2
    echo "short_ms = $&tau"
  end
  let k = k + 1
end
.endc
.end
