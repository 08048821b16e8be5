# lpf

The low-pass filter is the ota run as a unity-gain follower into an array of MiM unit capacitors, so tau = C / gm with gm = kappa IBTAU / (2 UT) in weak inversion. It gives the pixel Vprfilt, the delayed copy of Vprout. The array is 29 units of cap_mim_m3_1, 4 x 4 um each, about 1 pF at typical. The top plates (metal 4) are on OUT and the bottom plates (metal 3) on VSS, so the bottom plate's own capacitance to the substrate is harmless.

## Ports

| port | kind | use |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground; VSS also holds the bottom plates |
| IBTAU | bias current | drawn out of the pin to VSS; sets tau (5 to 130 pA) |
| IN | analog in | Vprout in the pixel |
| OUT | analog out | Vprfilt, the follower's output and the array's top plate |

## Cell plan and layout

plan/lpf.tcl holds the ota as a subcell (its own plan, build/plans/ota.tcl) and one capacitor entry with a unit count from the design database's filter section. `retina netlist` writes the ota's subcircuit first and one line for each unit, so LVS compares unit by unit. layout/lpf.tcl draws the ota with its leaves, builds the array from the unit leaf (layout/leaf/mim.tcl) and places it under the ota, over field only, never over a device (rule capm.10).

- Every unit is a 4.84 um tile. Metal 3 and metal 4 fill the tile, so abutted units share one bottom plate and one top plate. The capm squares are 0.84 um apart (capm.2a), which is the only rule that sets the pitch.
- The bottom plate reaches 0.72 um past the outer capm edges on every side, a keep-out ring that holds no junction. Unrelated metal 3 must stay 1.34 um from the capm (capm.11), 0.62 um past the ring.
- The ota's OUT and INN pins drop on metal 2 under the array's first row and run east of the array, where one via stack climbs to metal 4, 1.34 um clear of the capm, 0.3 um clear of the shield's frame east of the ring and over no junction. A metal 4 strap joins it to the top plate.
- The ring is on VSS. The light shield over the ota meets it through a metal 3 frame out to the array's box, so the ring, the frame and the shield are one shape and reach VSS through the ota's shield tie (doc/shield.md).

The block is drawn by the dense tiler with the array under the ota (doc/area.md). Its MiM array takes 10 columns so that it fits the ota's width, and the climb uses the room east of the array under the wider ota. The layout places the climb for each column count as it will draw it and takes the count of least box among those whose climb stays within the ota's width. When even one column leaves no room, it stops with 'no room east of the array for the output's climb' and writes no views (tests layout-lpf-3 and layout-columns-1 to layout-columns-6). The block is 1460 um2, the array with its ring 747 um2 of it. That is over the 1250 um2 of the standalone filter, because the ota is 629.5 um2 (doc/ota.md). With a ring around every device it was 2584 um2.

## Leakage at hot

At 85 C an n+ junction of the kit leaks about 0.84 pA/um2 and 0.18 pA/um, and a pfet_01v8 p+ junction about 0.27 pA/um of perimeter, against a lowest bias of 5 pA (2.5 pA for each branch). Before anything else was drawn, we ran the follower at 85 C and 5 pA on the ota's extracted netlist from the previous sign-off. tau read 27.7 ms against 15.1 ms predicted. The mirror's split-length devices (2/20 under 4/1) put about 6 pA of n+ junction on the diode side, which starved the mirror (its gate sat at 27 mV) and shifted the output by 33 mV.

benches/probes/lpf_mirror_hot.tcl repeats the follower at 85 C and 5 pA on ota variants, with junctions as Magic extracts them (0.29 um of source or drain) and without them. The output below is from a run of 2026-12-20.

| variant | mirror | master | dummy | tau with junctions | tau without | change |
|---|---|---|---|---|---|---|
| first | 2/20 under 4/1 | 1/8 | none | 27.12 ms | 16.85 ms | +60.9% |
| narrow | two 1/20 under 1/1 | 1/8 | none | 14.99 ms | 16.34 ms | -8.2% |
| dummy | two 1/20 under 1/1 | 1/8 | lvt 2/1 | 15.75 ms | 16.40 ms | -4.0% |
| chosen | two 1/20 under 1/1 | 2/16 | lvt 2/1 | 15.81 ms | 16.48 ms | -4.0% |

We therefore made three changes to the ota:

- The mirror is 1 um wide, with two 1/20 segments under a 1/1 device (the kit bins nfet_01v8 no longer than 20 um). The gate area and so the offset stay as before.
- A tied-off pfet_01v8_lvt dummy of the pair's width (gate on VDD, both terminals on IBIAS) copies the two pair sources' junctions onto the master's drain. The tail device's drain is the master's twin. The master then loses to leakage what the tail node gains, and the tail current equals the pin current at every corner. The tool's prediction counts both.
- Master and tail are 2/16 instead of 1/8, for tau matching (below). The dummy keeps the junctions matched at the new size.
- Since the mismatch issue the input segments are 2/12 and the mirror segments 1/12 (doc/sizing.md). The table above was run with the earlier 2/20 and 1/20 segments.

The gm at 5 pA no longer depends on the mirror's junctions, so the ota's gm_error row now passes at hot (3.3%).

## Tau matching

tau follows the tail current, so the master and tail mismatch sets the spread of tau. A 40-sample `signoff sim` of the follower on the schematic at 79 pA (2026-12-20) gave sigma/mean of 7.1% with the 1/8 master and tail, 3.7% at 2/16, 2.9% at 3/20 and 2.7% at 4/20. The sizing picks the shortest master of width 2 whose current spread against the tail, measured on 200 mirror pairs of the kit's own mismatch models at the nominal pin current (doc/sizing.md), stays within 75% of the 5% row. That is 2/16, with 3.31% predicted at 77 pA against 3.63% over the 40 samples of sign-off and 3.56% over 300 (`make mc`, 2026-12-21).

## Benches

Every deck sets the input at the photoreceptor's level, which it builds from the photoreceptor's own dc loop with the database's models and sizes: the amplifier on PD loaded by IBPR, and the feedback device from VDD into PD, which carries the mean photocurrent. `retina size` writes this replica as the subcircuit photoreceptor_level into build/sizing/ab_pixel.sp, beside the bias settings. In the tau and noise benches a 1 F capacitor on the level keeps the loop's noise off the input. The step bench holds the level with 1 uF instead: with 1 F its companion currents reach about 1e5 A, whose rounding alone exceeds ngspice's current tolerance, and Newton stalled in signoff's hsa mode (769 s at ss in CI on 2 cores, against 9.6 s with 1 uF). The tool's predictions are made at the tool's own estimate of the same level, from device data at the 2/2 size, which lies within 2 mV of the loop at 27 and 85 C (test bench-level-1). The earlier replica, with both devices diode-connected, read 14 mV higher than the loop.

| bench | deck | what it prints |
|---|---|---|
| tau | benches/lpf_tau.sp | tau = 1 / (2 pi f3) at the lowest, nominal and highest IBTAU (long_ms, nominal_ms, short_ms), f3 being 3 dB under the gain at 10 mHz; the post script `retina post tau` prints error_pct against the leakage-aware prediction for the corner with the ota's drawn junctions (build/sizing/drawn.tcl), and fails when a measurement or the prediction is missing |
| noise | benches/lpf_noise.sp | output noise from 0.1 Hz to 10 kHz at the nominal setting |
| step | benches/lpf_step.sp | overshoot of a 20 mV step up and of the step back down, at the highest setting; edges of 10 us, because with 1 us edges ngspice in signoff's hsa mode crawls after the falling edge at ss; largest time step 10 us |

tau_matching runs the tau bench over 40 mismatch samples at tt and judges sigma/mean of nominal_ms.

## Results

From `signoff run signoff/lpf.toml` in `make test` on the RC-extracted netlist of the dense layout with the light shield, with the predictions from the drawn junctions and the step bench's 1 uF hold, run on 2026-12-21 (verdict SIGNOFF PASS). Settings are 5, 77 and 130 pA.

| corner | 5 pA (long) | 130 pA (short) | worst tau_error |
|---|---|---|---|
| tt | 14.92 ms | 0.648 ms | 7.9% |
| ss | 17.61 ms | 0.762 ms | 7.4% |
| ff | 12.61 ms | 0.550 ms | 8.9% |
| hot | 15.46 ms | 0.716 ms | 8.0% |
| cold | 12.43 ms | 0.600 ms | 8.1% |

| row | limit | result | where |
|---|---|---|---|
| tau_short | at most 1 ms | 0.762 ms | ss |
| tau_long | at least 10 ms | 12.43 ms | cold |
| tau_long_180 (stretch) | at least 180 ms | 12.43 ms, unmet | cold |
| tau_error | at most 25% | 8.9% | ff, 5 pA |
| tau_matching | sigma/mean at most 5% | 3.70% | tt, 40 samples |
| output_noise | at most 1000 uV | 101.0 uV (tt 91.7) | hot |
| step_overshoot | at most 5% | 0.0005% | every corner, falling step |

The worst tau_error at hot was 12.1% on the ringed layout, 5.2% on the dense layout with the database's prediction, and is 8.0% with the drawn junctions. With the database's prediction tau at hot and 5 pA lay 3.6% under it, because the tail node's drawn junctions feed the pair more than the estimate says, and that leakage offset the wiring. The drawn junctions shorten the predicted tau at that setting from 16.04 to 14.32 ms, so the error there is now the wiring alone, as at the other corners. The step bench used to take most of the block's spec time. In CI on 2 cores its five runs took 1118 s with the 1 F hold (769 s at ss, 257 s at hot) and take 37 s with 1 uF (9.6 s at ss), and the block's spec group fell from 829 to 97 s. step_overshoot went from 0.0015% to 0.0005%.

Every other measured tau lies 5 to 9% above its prediction. Most of it is wiring capacitance on OUT that the prediction leaves out, mainly the top plate's metal 4 over the shared metal-3 plate between the units, and since the shield the output's metal 2 under the array's first row (signoff gives the block 215 fF of wiring, 181 fF before the shield). Before the shield the worst tau_error was 7.2%.

The prediction takes C from the MiM array alone and counts the ota's junctions only in gm, and the tau bench puts nothing on OUT but the array. In a pixel inside a row, OUT also carries the gates of two doubled pairs (doc/photoreceptor.md), and with them tau fails the 25% row against this prediction. The pixel pair is not built, so no bench of the project runs the filter with that load.

The mim_halved fault (tests/faults/mim_halved.patch, 14 units in the plan) is caught by tau_error in the same run, at 44 to 48% at every corner and setting.

## The 180 ms stretch

180 ms needs about 0.4 pA at typical and about 0.33 pA at cold with low capacitance. At 85 C the master's drain and dummy leak about 1.7 pA, more than such a pin current, so the master turns off and the tail current is whatever the tail node's junctions feed. The sizing refuses such a setting at hot (the master leaks more than its pin current), so no setting of the datasheet's range reaches 180 ms with tau_error holding at every corner (design review R10). In plain ngspice runs of the sign-off run's extracted netlists at 0.4 pA (not a committed bench), tau read 181.7 ms at tt and 148.7 ms at cold. At hot it read 100.3 ms, with IBTAU at 1.79 V and the output 26 mV below the input, that is, with no control left. The stretch row stays printed as unmet (12.2 ms since the mismatch issue).
