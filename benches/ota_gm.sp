ota short-circuit transconductance at each bias setting
* The loop is closed at dc by the choke and OUT is held at ac ground by
* 1 F, so the current into it is gm * vin. The post script compares each
* value with the design database's prediction for the corner.

.include $ROOT/build/sizing/ab_pixel.sp

vsupply vdd 0 {vdd}
vground vss 0 0
ibias ibias vss {ibtau_nominal}
vinput inp vss dc 0.7 ac 1

xdut vdd vss ibias inp inn out ota
lchoke out inn 1e20
chold inn vss 1
vsense out sense 0
cshort sense vss 1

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
  ac dec 5 0.1 10
  let gm_ns = mag(i(vsense)) * 1e9
  meas ac gm_ns find gm_ns at=0.1
  let k = k + 1
end

.endc
.end
