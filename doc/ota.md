# ota

The ota is the transconductance amplifier of the pixel's low-pass filter, where it runs as a unity follower driving the MiM array. It is a five-transistor amplifier in topology: a low-threshold p-type input pair, an n-type mirror load, and a p-type tail fed by a diode-connected master from the bias-current pin. Every device of the five is drawn split-length, and a tied-off dummy sits on the master's drain, so the cell holds fifteen transistors.

In a plain five-transistor follower the mirror's diode drain sits one Vgs above ground while the output sits at the input common mode, so the two branches see drain voltages up to 0.9 V apart and the offset reaches several millivolts. We split each input device into a chain of two long devices with a short, wide device on top (gates joined), and each mirror device into two long segments below a short one. The short devices take up the difference in drain voltage, and the long devices that set the currents see nearly equal drains. The split devices keep the offset within the 2 mV row from 0.4 to 1.0 V at the nominal setting at every corner. The long input chain also raises the pair's source-gate voltage, which keeps the output-side input device saturated at 85 C, where the 4 pA setting would otherwise leave it with about 4 UT.

## Ports

| port | kind | use |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground; VSS is also the substrate |
| IBIAS | bias current | tail bias, drawn out of the pin to VSS (5 to 135 pA) |
| INP, INN | analog in | non-inverting and inverting inputs |
| OUT | analog out | output current; in the filter OUT is tied to INN |

## Devices

Sizes come from the design database (doc/sizing.md). `retina plan` fills the template plan/ota.tcl with them and writes build/plans/ota.tcl, which the netlist writer and the layout both read.

| device | model | W/L (um) | drain, gate, source |
|---|---|---|---|
| MB | pfet_01v8 | 2/16 | IBIAS, IBIAS, VDD |
| MBD | pfet_01v8_lvt | 2/1 | IBIAS, VDD, IBIAS (tied-off dummy) |
| MT | pfet_01v8 | 2/16 | TAIL, IBIAS, VDD |
| ME1, ME2 | pfet_01v8_lvt | 2/1 | VDD, VDD, VDD (end dummies of the pair row) |
| MP1A, MP1S | pfet_01v8_lvt | 2/12 each | chain TAIL to SP1, gate INP |
| MP1D | pfet_01v8_lvt | 4/1 | X, INP, SP1 |
| MP2A, MP2S | pfet_01v8_lvt | 2/12 each | chain TAIL to SP2, gate INN |
| MP2D | pfet_01v8_lvt | 4/1 | OUT, INN, SP2 |
| MN1A, MN1B | nfet_01v8 | 1/12 each | chain VSS to MN1, gate X |
| MN2A, MN2B | nfet_01v8 | 1/12 each | chain VSS to MN2, gate X |
| MN1T | nfet_01v8 | 1/1 | X, X, MN1 |
| MN2T | nfet_01v8 | 1/1 | OUT, X, MN2 |

The mirror is 1 um wide and the dummy copies the two pair sources' junctions onto the bias node, because at 85 C the junctions of the first, wider mirror starved it at the lowest bias (doc/lpf.md). Master and tail are 2/16 so that their current ratio, which sets the filter's tau, spreads by about 3.3%. A 2/10 pair (4.2% predicted) read 5.24% on the dense lpf, over the 5% row. The input and mirror segments are the lengths of least gate area whose offset 3 sigma, predicted from the kit's mismatch measured at each size (doc/sizing.md), stays within 7 mV. They were 2/20 and 1/20 until the mismatch issue.

All pfet wells are tied to VDD. The layout is drawn by the dense tiler (doc/area.md). The p-type leaf holds one nwell, the VDD tap rail along its bottom, the bias row and the pair row above it. In the bias row the tail, the master and the junction dummy share one strip, and each cascode is two fingers. The pair row holds MP1A, MP2A, MP2S and MP1S in ABBA order with ME1 and ME2 at the ends. MP1A and MP2A share one tail contact, widened to 0.8 um so that both sides see equal gaps, and the dummy shares the master's drain on a contact of the same length, so the bias node carries the tail node's junctions. The n-type leaf is one strip of six gates (output drain, output chain, ground contact, diode chain, diode drain) under one poly bar. The block is 629.5 um2 with 224 um2 of gate, its box filled by the light shield (doc/shield.md). With a ring around every device it was 1225 um2. It misses the 300 um2 line of the area table, because the 2/8 segments that would have halved the gate area read 10.12 mV on offset_mc.

## Benches

Every bench is an ngspice deck that signoff runs on the extracted netlist at the five locked corners. The bias settings are the ends and the nominal of the IBTAU range in the design database (5, 77 and 130 pA from the current sizing), which every deck reads from build/sizing/ab_pixel.sp.

| bench | deck | what it prints |
|---|---|---|
| ac | benches/ota_ac.sp | open-loop gain at 0.1 Hz at each bias setting; a 1e20 H choke closes the loop at dc only |
| gm | benches/ota_gm.sp | short-circuit gm at each bias setting, and gm.error_pct from the post script against the prediction with the drawn junctions (build/sizing/drawn.tcl) |
| dc | benches/ota_dc.sp | follower offset at the row's common mode, tail ratio and tail headroom, at the nominal setting |
| noise | benches/ota_noise.sp | input-referred noise from 0.1 Hz to 1 kHz at the nominal setting |
| step | benches/ota_step.sp | 10 to 90% rise of a 20 mV step into the follower with 1 pF, and the overshoot (no row uses it, so only `make sims` runs it) |

gm is the short-circuit transconductance, read as the current into 1 F on OUT. The tail ratio is the supply current, less the pin current and less the supply current with the bias off, over the pin current.

## Results

From `signoff run signoff/ota.toml` on the RC-extracted netlist of the dense layout, run on 2026-12-21 (verdict SIGNOFF PASS). The dc_gain and gm_error rows are run at the settings 5, 77 and 130 pA with the input at 0.7 V. The offset row is held at the nominal setting (77 pA) only, with the input at 0.4, 0.7 and 1.0 V.

No bench runs the offset at 5 pA or the gain with the input above 0.7 V, and there the two rows do not hold. At 85 C with the 5 pA setting the offset fails the 2 mV row from 0.4 to 1.0 V, and the gain fails the 40 dB row with the input at 1.0 V. At the fast and hot crossing with a 1.62 V supply, which no locked corner covers, the offset fails at 5 pA as well.

| row | limit | tt | worst | where |
|---|---|---|---|---|
| dc_gain | at least 40 dB | 54.8, 57.9, 58.4 dB | 43.0 dB | hot, 5 pA |
| offset | at most 2 mV | 0.13, 0.53, 0.86 mV | 1.27 mV | hot, 1.0 V |
| offset_mc | 3 sigma at most 10 mV | signoff judges 7.52 mV | | tt, 0.7 V, 40 samples |
| input_noise | at most 1000 uV | 215 uV | 256 uV | hot |
| gm_error | at most 25% | 1.7, 2.4, 2.6% | 3.3% | cold, 130 pA |

The run with the light shield (doc/shield.md), also on 2026-12-21, gave the same worst figures (42.97 dB, 1.27 mV, 7.52 mV and 256.6 uV). Its tt columns were not compared with the table. The gm_error row is from `make test` of 2026-12-21 with the predictions from the drawn junctions, which left every other row's figure unchanged.

signoff takes offset_mc as the mean plus 3 sigma. The predicted figure is 6.73 mV (ratio 0.89). The 300-sample run of `make mc` was not repeated for the dense layout.

At hot and 5 pA gm was 13.6% above the database's prediction, against 4.0% on the ringed layout. That prediction counts one drawn source or drain, 0.29 um long, for each device on the tail and bias nodes, and the dense layout shares and widens those diffusions instead. The tail's drain is now an end piece of 4.53 um perimeter in pfet_01v8, whose perimeter leaks 5.6 times that of pfet_01v8_lvt at 85 C, so the tail node feeds the pair 0.6 pA more than the bias node takes from the master. With the junctions taken from the drawn layout (doc/sizing.md) the prediction rises by 12% at that setting and the error is 1.5%. The filter's tau at the same setting now lies 8.0% over its prediction, like the other corners, because the wiring capacitance on OUT no longer offsets the leakage (doc/lpf.md). The follower step of `make sims` was not run again for this design.

## Hand and second-simulation checks

- gm at the nominal setting (schematic) agrees with a two-point dc measurement of the output current within 5%, and with kappa I / (2 UT) for kappa 0.7 within 30% (tests/bench.test). The prediction's own comparisons are listed in doc/sizing.md.
- The tail ratio at hot and 1.0 V agrees with the tail device's own drain current within 1% (tests/bench.test).
