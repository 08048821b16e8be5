two adaptation elements on one gate voltage, sources 85 mV apart
* Second-review case S1: nfet_01v8 elements whose sources sit on two Vfb levels
* that differ by (UT / kappa) ln 10, with a shared gate. Run from the
* repository root: ngspice -b benches/probes/adapt_share.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15
.temp 27

vgate gate 0 1.0
vfb1 fb1 0 0.55
vfb2 fb2 0 0.635
vout out 0 1.2
xone out gate fb1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4
xtwo out gate fb2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4

.control
op
let ratio = i(vfb1) / i(vfb2)
print i(vfb1) i(vfb2)
echo "current_ratio = $&ratio"
.endc
.end
