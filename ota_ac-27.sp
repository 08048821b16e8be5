ota open-loop gain and transconductance at each bias setting
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-15
.param vdd=1.8 
.include /work/main/build/cells/ota.spice
* A 1e20 H choke closes the loop at dc only, so the operating point is the
* follower's and INN is ac ground through 1 F. The short-circuit run puts 1 F
* on OUT, so the current into it is gm * vin. The bias settings are the ends
* and the middle of the low-pass filter's range (4 pA, 74 pA for 1 ms, 150 pA).

vsupply vdd 0 {vdd}
vground vss 0 0
ibias ibias vss 74p
vinput inp vss dc 0.7 ac 1

xdut vdd vss ibias inp inn out ota
lchoke out inn 1e20
chold inn vss 1
vsense out sense 0
cshort sense vss 1e-18

.control
set noaskquit
let settings = vector(3)
let settings[0] = 4e-12
let settings[1] = 74e-12
let settings[2] = 150e-12
let k = 0
while k < 3
  let ib = settings[k]
  alter ibias dc = $&ib
  alter cshort c = 1e-18
  ac dec 5 0.1 10
  let gain = vdb(out)
  meas ac dc_gain_db find gain at=0.1
  alter cshort c = 1
  ac dec 5 0.1 10
  let gm_ns = mag(i(vsense)) * 1e9
  meas ac gm_ns find gm_ns at=0.1
  let k = k + 1
end

.endc
.end
