# photoreceptor

The photoreceptor is the adaptive photoreceptor of the AB pixel ("Analog VLSI Implementation of Spatio-Temporal Frequency Tuned Visual Motion Algorithms", Section III-A), built around a 10 x 10 um n+ photodiode. The photocurrent leaves PD through the photodiode. A feedback nfet from VDD supplies it, with its gate on VFB, and a cascoded inverting amplifier on PD drives VPROUT. A MiM divider closes the loop: one unit couples VPROUT to VFB against 15 units from VFB to ground. A step of the log photocurrent moves VFB by UT / kappa of the feedback device at once, so VPROUT moves by the divider's ratio times that, and Vprout - Vfb carries the transient with a gain of C_ground / C_couple times UT / kappa per unit of ln(photocurrent). An adaptation element between VPROUT and VFB then returns Vprout - Vfb to zero with tau_a = C_couple UT / I, where I / UT is the element's conductance at zero bias. The pixel's motion pairs compare Vprout with Vfb, so they see the transient and not the mean.

## Ports

| port | kind | use |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground; VSS is also the substrate and the photodiode's anode |
| PD | analog | photodiode cathode; the benches draw the photocurrent out of it |
| IBPR | bias current | drawn out of the pin to VSS (15 nA); the amplifier's load and the cascode bias mirror it 1:1 |
| IBADAPT | bias current | fed into the pin (2.0 pA); a quarter of it sets the element's replica and twice it the follower |
| VPROUT | analog out | the amplifier's output, 0.52 V (hot) to 0.80 V (cold) at 1 nA |
| VFB | analog out | the feedback node, equal to VPROUT once adapted |

IBPR enters through a pfet diode from VDD and IBADAPT through four nfet diodes to VSS. In an array the masters would move to the array edge, and each photoreceptor keeps its replica, so the element follows its own Vprout (design review S1).

## Devices

| devices | size | reason |
|---|---|---|
| amplifier MA, feedback MF | nfet_01v8_lvt 2/2 | low-threshold devices keep Vprout low, which leaves the pairs' tails their headroom at slow and cold (design review R1) |
| cascode MC, cascode bias MCU and MCL | nfet_01v8_lvt 2/1, 2/1 and 8/0.5 | the wide lower diode sets the cascode's source about 80 mV under PD, so the amplifier keeps its gain at the bottom of the swing; the cascode keeps MA's gate-drain capacitance off PD |
| IBPR master MBM, load ML, bias copy MLC | pfet_01v8 1/2 | copies by count of the master's own geometry; 15 nA, the most that finding P4 allows, because exploratory probes with the load as 590 and 500 fF put the upper corner at 1 nA and 85 C under 2 kHz at 10 nA (not kept); at 15 nA the ac bench reads 6.4 kHz or more with the final load, and 10 nA was not run with it |
| IBADAPT master MAM1 to MAM4, copies MAC and MSC1 to MSC8 | nfet_01v8 0.42/4 | copies by count |
| replica MR1 to MR4, element ME | pfet_01v8 0.42/1, wells on VPROUT | four replica units set the element's gate so that it carries a quarter of the replica's current at zero bias |
| follower MS | nfet_01v8 0.42/1 | holds PF one Vgs under VFB at eight master units' current |
| expansive device MX | pfet_01v8 0.42/4, well on VPROUT | gated from PF, so its gate follows VFB and not VPROUT; it is off at zero bias and conducts expansively in both directions, which carries the large steps and the power-up |
| coupling and ground units CC, CG | 1 and 15 MiM units of 4 x 4 um | the capacitor ratio of the spec file |
| photodiode DPD | sky130_fd_pr__diode_pw2nd_05v5, 10 x 10 um | n+ on the substrate, which LVS knows; its own cell, "photodiode" |

## The adaptation element at 85 C

One coupling unit and tau_a of at least 3 ms allow a conductance of C_couple / 3 ms at 85 C, which is 0.35 pA over UT. The design is ruled by what else conducts across the coupling unit.

- A replica whose source follows Vprout sets the element. A bias voltage would give 10 us at 85 C (design review R3), and one replica for two pixels would give tau_a 17 times apart (case S1).
- An nfet element puts an n+ junction on VFB that leaks about 0.4 pA to the substrate at 85 C (finding P1). A pfet element in a well on VPROUT puts its p+ terminal on VFB near zero bias, so it leaks nothing off VFB, but near zero bias a junction conducts its saturation current over UT, in both directions. One minimum p+ diffusion conducts about 0.2 pA over UT at 85 C, which is more than half of the element's whole allowance.
- A chain of element units in series puts the junctions of its inner nodes across the chain as well. In exploratory probes (plain ngspice, not kept), four units in series with four replica units gave tau_a of 1.6 ms at 85 C, against 5.0 ms without junctions; the kept probe below shows the same effect as a current.
- A low-threshold element would halve the junction's perimeter leakage, but at a few picoamperes its replica needs a negative Vsg, and its drain then forward-biases into the well: in exploratory probes (not kept) tau_a fell to 0.03 ms at the ff and hot corners.

The element is therefore one unit, its replica four units, and the element and the expansive device share one p+ diffusion on VFB, which is the only diffusion on that node. The tool counts that junction's saturation current beside the element's and the expansive device's currents. The characterisation measures it at 10 mV of reverse bias for every model and corner.

The element alone saturates at its zero-bias current when Vprout rises over Vfb, so a tenfold brightening would be slewed at a fraction of a picoampere (finding P3). The expansive device takes the large steps. Its gate sits one follower Vgs under VFB, so it is off at zero bias and turns on as Vprout - Vfb grows. Gating it from PD instead would put its gate capacitance on the amplifier's input: in the probes that cut the upper corner at 100 pA from 2.3 to 0.9 kHz. A fixed diode-connected device would turn on at 0.2 V at 85 C and at 0.5 V at -40 C, which left a slewed recovery of 84 ms at -40 C.

The figures above come from plain ngspice probes of a hand-written copy of the circuit with ideal capacitors and the pixel's load as 590 fF on VFB and 500 fF on VPROUT, run before the drawing; those decks are not kept. benches/probes/photoreceptor_hot.sp keeps the 85 C comparison of the paths across the coupling unit, each as the current that conducts its zero-bias conductance over UT (plain ngspice, 2026-12-21):

| path at 85 C | current (pA) |
|---|---|
| allowed for tau_a of 3 ms with one 34.4 fF unit | 0.354 |
| the element, one unit, its replica's node without junctions | 0.289 |
| the drawn p+ diffusion on VFB (0.118 um2, 1.40 um) alone | 0.201 |
| four element units in series with their inner junctions | 0.157, where 0.072 would be the chain alone |

In the block the replica's node carries its own junctions, which at 85 C take most of the element's current (the tool counts 0.015 pA), so the junction on VFB sets tau_a there. The figures of the block come from the benches below.

## Predictions

`retina size` writes a photoreceptor section into the database and these predictions for every corner (predictions, CORNER, photoreceptor):

- gain: C_ground / C_couple times UT / kappa of the feedback device at its source level, times the light's share against the photodiode's dark current. C_ground is the 15 units and the weak-inversion gates of the eight pair halves on VFB (case S4), as the characterisation measures them at a half's current density. Each pair's tail follows the mean of its gates, so a half on VFB couples half its gate-source capacitance to its partner: for the two pairs against VPROUT that adds to C_couple, and for the two against the filter's output, which a step has not reached yet, to C_ground. With the plan's 2.45 fF/um2 the schematic's swing bench read 25 to 32% under the prediction at tt, ff and hot (`signoff sim` runs with an earlier load of separate tails, not kept); the measured gates (2.0 fF/um2 at tt, 0.04 of it to the source) and kappa at the source level bring it to 3 to 9% on the schematic.
- tau_dim_ms and tau_bright_ms: C_couple UT over the element's current, the expansive device's current at zero bias and the junction's saturation current, at 100 pA and 1 nA. The element's current is IBADAPT less the masters' drain leakage, shared by the master units, with the replica node's junctions added and taken, over the replica's four units.
- bandwidth_hz: the loop's crossing, gm of the amplifier times kappa times the divider, over the capacitance on VPROUT.
- swing_mv and linear_mv: the swing at the spec's 10% contrast against the pairs' linear range of 2 UT over the pair half's kappa (taken at zero body bias, though the halves' wells sit on VDD). With the 30 um2 halves the swing lies over the range at tt, ff and cold (78 against 76, 82 against 76 and 63 against 58 mV) and under it at ss and hot, and `retina size` prints a note for each corner over it. The motion unit's resize to its own prediction (the next issue) sets the halves and with them this swing.

`retina size` stops when one IBADAPT setting does not hold tau_a of 3 ms at both light levels, the light ratio of 2 and the offset of 10 mV at every corner. No junction joins VFB to a fixed level, so the predicted offset is zero.

## Layout

The block is drawn by layout/photoreceptor.tcl from four leaves on the 0.46 um grid. The photodiode and the core form the lower row, and the ground array and the coupling unit sit over them, the coupling unit over the east end of the core.

| leaf | cell | contents | box (um) | box (um2) | budget (um2) |
|---|---|---|---|---|---|
| photodiode | photodiode | DPD, 10 x 10 um of n+ on the substrate | 11.04 x 10.58 | 116.8 | 150 |
| core | photoreceptor_core | the 28 transistors | 22.08 x 8.74 | 193.0 | 200 |
| mim | photoreceptor_mim | CG, 15 units in 5 columns on one VSS plate | 24.84 x 15.18 | 377.1 | 560 |
| couple | photoreceptor_couple | CC, one unit on its own VPROUT plate | 8.28 x 6.90 | 57.1 | 90 |
| block | photoreceptor | | 33.12 x 25.76 | 853.2 | 1000 |

The coupling unit has a leaf of its own (CC is on leaf couple in the plan), because its bottom plate is on VPROUT and the tiler gives a MiM leaf one plate. Its box holds capm.11's 1.34 um from the capm on every side. The top plate climbs from metal 2 to metal 4 in the same box, west of the capm, and a metal-4 strap as tall as the unit joins it to the ground array's top plate. The via2 onto the VPROUT plate lies in the plate's ring south of the capm, 0.22 um from it (capm.8 asks 0.1 um). Both pins of the coupling leaf stand over the core's VFB and VPROUT pins, and the block joins each pair with a straight metal-2 wire.

### Core

The core is drawn in three rows over the ground rail:

- The slow nfets on three strips: MAC and the four masters on the lowest, the eight sinks on two strips over it whose contacts stand over the lowest strip's, so that the ground contacts of all three join on one li column each. MS sits west of the sinks.
- The low-threshold row: MF, then MCL as four 2 um fingers with MA and MC on one strip (X has no contact), then MCU.
- The well on VPROUT with its own tap and one strip (MR4 to MR1, ME, MX), and east of it, 1.27 um away, the well on VDD with ML and MLC on one strip and MBM under them.

ME and MX share the one p+ diffusion on VFB. VFB reaches no other diffusion, and its well is on VPROUT with a tap of its own, so no junction joins VFB to a fixed level. The lower bar between the slow strips takes gates from both sides and keeps only licon.14's space to them, which saved a grid step of height. The core's shield is carried up to the arrays, because the photodiode sets the row's height (doc/shield.md).

Drawn source and drain junctions of the core's small nodes, summed from signoff's RC netlist (`signoff run signoff/photoreceptor.toml --only drc,lvs,pex,lef,rebuilt`, 2026-12-21). Magic splits a shared diffusion between its two devices, so VFB's one diffusion shows as two terminals.

| node | diffusions | device terminals | area (um2) | perimeter (um) |
|---|---|---|---|---|
| VFB | 1 (p+, shared by ME and MX) | 2 | 0.118 | 1.40 |
| VA | 3 (two p+ shared by replica pairs, MAC's n+ end) | 5 | 0.347 | 4.17 |
| PF | 5 (four n+ shared by sink pairs, MS's n+ end) | 9 | 0.582 | 6.97 |
| PD | 1 (MF's n+ end), besides the photodiode | 1 | 0.530 | 4.53 |

### Checks

From the runs of 2026-12-21 on this layout:

| check | result |
|---|---|
| `signoff run signoff/photoreceptor.toml --only drc,lvs,pex,lef,rebuilt` | drc no violation (kit deck and Magic), lvs 45 devices and 7 ports match, pex 88.25 fF and 480 resistors (with the rc extraction of that day, since replaced by capacitances only), lef 7 pins, rebuilt equal |
| `make check-shield` | 118.045 um2 of junction outside the photodiode, 100.000% covered, all on VSS; 1 photodiode |
| `make check-capm10` | 16 capacitor shapes, 0 edges under them |

LVS takes the netlist writer's diode line (`area=100 perim=40`) as it is. tests/photoreceptor_layout.test builds the block and checks its ports and shield, the photodiode's pin limits, and the core's and the arrays' refusals.


## Benches

Every bench loads VPROUT and VFB with the pixel's gates, written by `retina size` from the database into the subcircuit pixel_load of build/sizing/ab_pixel.sp: four doubled pairs of the database's half size with their halves on VFB, two against VPROUT and two against the filter's output, each tail at IBDIFF, and the filter's input chain on VPROUT. The filter's output is a bench low-pass of VPROUT at 1 ms. A resize of the pair halves therefore judges the block again at its new load. The photocurrent is an ideal source from PD to VSS, present only in the benches.

| bench | deck | what it prints |
|---|---|---|
| swing | benches/photoreceptor_swing.sp | amplitude_mv of Vprout - Vfb for a 10% sine at 200 Hz on 1 nA, over whole periods after the high-pass has settled; `retina post photoreceptor_swing` adds gain_error_pct, the amplitude over atanh(contrast) against the prediction |
| adapt | benches/photoreceptor_adapt.sp | one run: power-up from 0 V at 100 pA (startup_ms), a 1% step at 100 pA and at 1 nA (tau_dim_ms, tau_bright_ms, light_ratio), a tenfold step up from 1 nA and back (recovery_ms, the longer), all fitted by `retina post photoreceptor_adapt` |
| ac | benches/photoreceptor_ac.sp | the upper -3 dB frequency of Vprout from the peak of its band-pass response, at 100 pA and 1 nA |
| dc | benches/photoreceptor_dc.sp | offset_abs_mv and the adapted levels of Vprout and Vfb, at 100 pA and 1 nA |
| noise | benches/photoreceptor_noise.sp | noise of Vprout - Vfb from 1 Hz to 1 kHz at 1 nA; the ideal photocurrent carries no shot noise |

## Results

From `signoff run signoff/photoreceptor.toml` on 2026-12-21 (SIGNOFF PASS, every figure on the extracted layout with its capacitances):

| row | limit | tt | ss | ff | hot | cold |
|---|---|---|---|---|---|---|
| swing (mV) | at least 20 | 68.3 | 67.3 | 69.7 | 71.4 | 57.2 |
| gain_error (%) | at most 25 | 12.4 | 9.5 | 15.1 | 14.6 | 9.5 |
| adapt_dim (ms) | at least 3 | 9.64 | 10.87 | 8.41 | 4.04 | 8.29 |
| adapt_bright (ms) | at least 3 | 9.36 | 10.43 | 8.23 | 3.99 | 8.13 |
| adapt_light_ratio | at most 2 | 1.030 | 1.042 | 1.023 | 1.011 | 1.020 |
| recovery (ms) | at most 100 | 42.9 | 41.3 | 42.9 | 15.7 | 51.9 |
| bandwidth at 100 pA (Hz) | at least 2000 | 7058 | 6435 | 7725 | 7605 | 8275 |
| bandwidth at 1 nA (Hz) | at least 2000 | 9611 | 9027 | 10020 | 9132 | 9887 |
| dc_offset at 100 pA (mV) | at most 10 | 0.000004 | 0.00004 | 0.00003 | 0.000003 | 0.00001 |
| dc_offset at 1 nA (mV) | at most 10 | 0.007 | 0.00002 | 0.00004 | 0.00003 | 0.00002 |
| output_noise (mV) | at most 2 | 0.85 | 0.85 | 0.85 | 0.86 | 0.77 |

Figures without a row, from the same runs, and the database's predictions:

| figure | tt | ss | ff | hot | cold |
|---|---|---|---|---|---|
| measured gain, V per unit of ln (swing) | 0.681 | 0.671 | 0.694 | 0.712 | 0.570 |
| predicted gain | 0.778 | 0.741 | 0.818 | 0.834 | 0.630 |
| predicted tau_a at 100 pA / 1 nA (ms) | 7.98 / 7.90 | 8.91 / 8.71 | 7.05 / 7.02 | 4.15 / 4.13 | 5.96 / 5.94 |
| Vprout = Vfb at 100 pA (V) | 0.581 | 0.630 | 0.532 | 0.453 | 0.750 |
| Vprout = Vfb at 1 nA (V) | 0.653 | 0.702 | 0.604 | 0.524 | 0.806 |
| recovery up / down (ms) | 0.1 / 42.9 | 18.1 / 41.3 | 7.4 / 42.9 | 6.3 / 15.7 | 42.0 / 51.9 |
| startup from 0 V (ms) | 51.1 | 50.9 | 49.7 | 14.4 | 64.0 |
| response peak at 100 pA / 1 nA (kHz) | 4.57 / 0.76 | 4.17 / 0.72 | 4.79 / 0.79 | 4.57 / 0.91 | 5.01 / 0.72 |

- The adapted Vprout and Vfb bound the pairs' inputs (case S3): adapted, they lie between 0.453 V (hot, 100 pA) and 0.806 V (cold, 1 nA), and with the measured swing Vprout spans about 0.38 to 0.86 V. The tool's headroom table uses its own level of Vprout at 1 nA, which lies within 6 mV of these.
- The measured gain is 8 to 15% under the prediction on the layout and 3 to 9% under it on the schematic (`signoff sim ... swing --schematic` at each corner, the same day). The extracted wiring between the coupling unit's pins and the core adds to the coupling, which the prediction does not count.
- The measured tau_a lies within 3% of the prediction at hot and 18 to 38% over it at the other corners, where the element alone sets it. In an .ac run of the element alone on the coupling unit (tests bench-element-1 to -3) it reads 7.65 ms against 7.90 at tt, 6.57 against 5.94 at cold and 2.87 against 4.13 at hot. The last is a listed miss: there the replica's node and the junction on VFB carry most of the current, the tool counts both at their saturation currents, and the fit of the junction's saturation current from the 2 um reference devices lies about 40% over a direct run of the drawn 0.42 um diffusion (0.29 against 0.20 pA, benches/probes/photoreceptor_hot.sp). In the block the two errors offset each other at hot.
- The ac response peaks at 100 pA (0.83 V per unit of ln at tt against 0.71 at 1 nA), because the photodiode's pole and the amplifier's loop form a second-order response with little damping at low light; the bandwidth is taken from that peak. The tool's bandwidth, the amplifier's loop alone, is 4.9 to 6.5 kHz and lies under every measured figure.

### Extraction of the block

The block is extracted with its capacitances only (`parasitics = "c"` in signoff/photoreceptor.toml). With the resistor mesh that `"rc"` extracts, VFB carries sub-ohm resistors on the MiM top plates (conductances up to about 62 S) while its only DC path is the element's few pS. The linear solve then loses femtoamperes at every step, which across the element is millivolts: on the rc netlist the dc bench read offsets of 1.4 to 4.1 mV, and at ss the adapt bench held Vprout 15.8 mV over Vfb, where the operating point put it 3.7 mV under. Plain ngspice runs of the rc netlist at ss (100 pA, a transient from the operating point over 100 ms, 2026-12-21, not kept) showed the cause:

| variant of the rc netlist | operating point | after 100 ms |
|---|---|---|
| as extracted | -3.77 mV | +15.79 mV |
| every wire resistor merged | -0.09 uV | +0.36 uV |
| only VFB's wire resistors merged | +0.05 uV | +0.28 uV |
| VFB's resistors raised to at least 1000 ohm | 0.0 uV | 0.5 uV |
| as extracted, with the KLU solver | +5.99 mV | -3.93 mV |

Changing only the linear solver reverses both levels, which no current in the circuit would do, and zeroing every junction area or dropping every wiring capacitor leaves the drift. The plates carry femtoamperes, so their resistance drops nanovolts, and the capacitance-only netlist keeps every wiring capacitance that the gain and tau_a see. With it the offsets are microvolts and every corner settles at its operating point.

### At 85 C: the photodiode's dark current and the leakage on VFB

The characterisation reads the photodiode's dark current at a 0.3 V cathode as 58.0 pA at hot (0.21 pA at tt). At 1 nA it dilutes a 10% grating to 9.45%, which the gain prediction counts, and at 100 pA to 6.3% (design review R9). It also raises Vfb by UT / kappa ln(1 + 58 / 100) = 17 mV at 100 pA and by 2.1 mV at 1 nA, a level shift that Vprout follows, not an offset of Vprout - Vfb.

No junction joins VFB to a fixed level, so nothing leaks off VFB against IBADAPT. The one p+ diffusion on VFB sits in the well on VPROUT near zero bias and conducts its saturation current over UT, counted as 0.29 pA at hot against the element's 0.015 pA (IBADAPT 2.0 pA, of which the masters' and the replica node's junctions take nearly all at 85 C). The offset of Vprout - Vfb at hot is 3 and 34 nV at 100 pA and 1 nA. The replica's own node is not held near zero bias: its p+ drains sit a few hundred millivolts in reverse, and at 85 C they take most of the copy's current, which leaves the junction on VFB to set tau_a there.
