adaptation element and the Vfb node at 85 C
* Finding P1: what conducts across the coupling unit at 85 C. Vprout is
* held at its hot level and Vfb is moved 10 mV either way; each path's
* current over the 20 mV gives its conductance, printed as the current at
* zero bias that conducts so over UT. The element and its replica are the
* plan's units (four replica units, IBADAPT 2.5 pA into four master units);
* the p+ diffusion on Vfb is the drawn one (0.118 um2, 1.40 um). Run from the
* repository root: ngspice -b benches/probes/photoreceptor_hot.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15
.temp 85

vsupply vdd 0 1.8
vvprout vprout 0 0.52
iadapt vdd ibadapt 2.5p
xmaster ibadapt ibadapt 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4
xcopy va ibadapt 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4
xreplica va va vprout vprout sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=4

* ELEMENT: channel only, no junction on Vfb
xelement fbe va vprout vprout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0 pd=0 as=0 ps=0
velement fbe vfb 0

* JUNCTION: the drawn p+ diffusion on Vfb in the well on Vprout, channel off
xjunction fbj vprout vprout vprout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.118 pd=1.40 as=0 ps=0
vjunction fbj vfb 0

* CHAIN: four element units in series, inner junctions drawn, no end junction
xchain1 c1 va vprout vprout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.09 pd=1.26 as=0 ps=0
xchain2 c2 va c1 vprout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.09 pd=1.26 as=0 ps=0
xchain3 c3 va c2 vprout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.09 pd=1.26 as=0 ps=0
xchain4 fbc va c3 vprout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0 pd=0 as=0 ps=0
vchain fbc vfb 0

vvfb vfb 0 0.51

.control
set noaskquit
dc vvfb 0.51 0.53 0.02
let ut = 8.617e-5 * (273.15 + 85)
let element = ut * (i(velement)[0] - i(velement)[1]) / 0.02
let junction = ut * (i(vjunction)[0] - i(vjunction)[1]) / 0.02
let chain = ut * (i(vchain)[0] - i(vchain)[1]) / 0.02
let allowed = 34.4e-15 * ut / 3e-3
echo "element_pa = $&element"
echo "junction_pa = $&junction"
echo "chain_of_four_pa = $&chain"
echo "allowed_for_3ms_pa = $&allowed"
.endc
.end
