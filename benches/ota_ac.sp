ota open-loop gain at each bias setting
* A 1e20 H choke closes the loop at dc only, so the operating point is the
* follower's and INN is ac ground through 1 F. The bias settings are the
* ends and the nominal of the IBTAU range in the design database.

.include $ROOT/build/sizing/ab_pixel.sp

vsupply vdd 0 {vdd}
vground vss 0 0
ibias ibias vss {ibtau_nominal}
vinput inp vss dc 0.7 ac 1

xdut vdd vss ibias inp inn out ota
lchoke out inn 1e20
chold inn vss 1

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
  let gain = vdb(out)
  meas ac dc_gain_db find gain at=0.1
  let k = k + 1
end

.endc
.end
