photoreceptor adaptation: power-up, small steps at two means and a tenfold step
* One run from VDD at 0 V. At 100 pA the mean steps by 1% once the
* power-up has settled, then moves to 1 nA, steps by 1% again, goes up
* tenfold and back down. The 1% steps move Vprout - Vfb by under 10 mV,
* under half of UT, so the element stays close to linear. The step times
* are printed, and retina post photoreceptor_adapt reads Vprout - Vfb from
* photoreceptor_adapt.txt.

.include $ROOT/build/sizing/ab_pixel.sp
.param dim=100p bright=1n edge=10u
.param dim_at=150m move_at=230m bright_at=330m up_at=410m down_at=610m stop_at=810m
.csparam dim_step_ms={dim_at*1e3}
.csparam move_ms={move_at*1e3}
.csparam bright_step_ms={bright_at*1e3}
.csparam up_ms={up_at*1e3}
.csparam down_ms={down_at*1e3}
.csparam stop={stop_at}

vsupply vdd 0 pwl(0 0 10u {vdd})
vground vss 0 0
ibpr ibpr vss {ibpr}
iadapt vdd ibadapt {ibadapt}
iph pd vss pwl(0 {dim} {dim_at} {dim} {dim_at+edge} {1.01*dim}
+ {move_at} {1.01*dim} {move_at+edge} {bright}
+ {bright_at} {bright} {bright_at+edge} {1.01*bright}
+ {up_at} {1.01*bright} {up_at+edge} {10.1*bright}
+ {down_at} {10.1*bright} {down_at+edge} {1.01*bright})

xdut vdd vss pd ibpr ibadapt vprout vfb photoreceptor
xload vdd vss vprout vfb pixel_load

.control
set noaskquit
echo "dim_step_ms = $&dim_step_ms"
echo "move_ms = $&move_ms"
echo "bright_step_ms = $&bright_step_ms"
echo "up_ms = $&up_ms"
echo "down_ms = $&down_ms"
tran 20u $&stop 0 20u uic
let difference = v(vprout) - v(vfb)
wrdata photoreceptor_adapt.txt difference
.endc
.end
