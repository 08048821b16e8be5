# rectifier

The rectifier takes the single-ended current of one motion term and returns its magnitude, so that the pixel can sum |S11 - S22| and the other three terms on one node. The pixel uses four. A positive input current (into IN) runs down a diode chain and is copied to OUT by a matched chain. A negative input is supplied from OUT by a pass device whose gate is driven by a one-device amplifier, so the input node stays at one level for every negative current. When the amplifier takes over, an inverter opens a switch at the top of each chain, so the diode passes nothing while the input is negative. In both halves OUT sinks the magnitude of the input.

The AB sensor of "Analog VLSI Implementation of Spatio-Temporal Frequency Tuned Visual Motion Algorithms" (Section III-B) uses three-transistor current-mode absolute value circuits. We need more devices, for two reasons. In the pixel the input is driven by a low-threshold pair half from above and by the single-ending mirror from below, which at 85 C leaves the input between about 123 and 582 mV (design review S3). And the rows ask for 10% accuracy at 0.1 nA at 85 C, where one junction leaks about a picoampere. The sections below give the figures that led to this circuit.

## Ports

| port | kind | use |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| IBDIFF | bias current | drawn out of the pin to VSS (2 nA); the amplifier's load and the switches' enable load mirror it at 1/40 and 1/10 |
| IN | current in | the term's current, either sign; held between about 0.19 and 0.39 V for negative currents |
| OUT | current out | sinks the magnitude of the input; held at VDD/2 in the benches |

In the pixel, IBDIFF is the pairs' bias line, so the rectifiers add no port. Each rectifier draws about 0.25 nA from VDD for its amplifier and switches.

## Devices

| devices | size | reason |
|---|---|---|
| diode and copy chains | two 1/8 nfet_01v8 segments, a 1/2 top and a 1/1 switch each | the segments set the copy's accuracy; the shortest two segments whose asymmetry, from the measured mismatch (doc/sizing.md), stays within 80% of the 15% row (11.34% predicted); the top device holds both chains' segments at one drain voltage |
| sense | nfet_01v8 1/2 | its trip, at the load's 50 pA, holds the input 90 to 110 mV under the diode's level at 0.1 nA |
| pass | nfet_01v8 0.5/1 | carries up to 10 nA from OUT with its gate under 1.1 V |
| inverter and enable load | nfet_01v8 1/1, pfet_01v8 0.5/5 at 200 pA | the enable load raises the switch gates by 0.4 V in about 20 us after the input turns positive (about 10 fF, by hand) |
| amplifier load | pfet_01v8 0.5/20 at 50 pA | |
| IBDIFF master | pfet_01v8 1/1 | |

`retina size` writes them into the database's rectifier section. Only the chain length is computed. The other sizes come from the simulations below. They were chosen while the tool had only 2/20 reference data, and the characterisation now covers each of them at its own size.

## Cell plan and layout

plan/rectifier.tcl names the fourteen devices (the expected count of two segments is stated in the template). The dense mirror leaf (layout/leaf/mirror.tcl) draws both chains and their switches on one strip around the ground contact, the chain gates on one poly bar north and the switch gates on one bar south. The control leaf (layout/leaf/rectifier.tcl) draws the sense device and the inverter on one n strip, the pass device beside them, and the load and enable load on one p strip under the supply rail beside the master. Its enable, input and output pins stand at its east edge on the grid lines of the mirror's pins, so layout/rectifier.tcl joins them with straight metal-2 runs, and the two ground rails join by abutment. Where a plan gives a chain segment another width (the rectifier_mirror fault), the strip breaks at that node and both sides get a contact, joined on li. The block is 414 um2 (575 um2 with a ring around every device).

## Holding the input

At the zero crossing the input node must move from one branch to the other. IN carries about 0.3 pF, mostly the chains' 80 um2 of gate in weak inversion (by hand), and a 0.5 nA, 320 Hz sine passes zero at 1 nA/ms, so moving IN by 100 mV takes about 0.25 ms, 8% of the period. benches/probes/rectifier_crossing.tcl compares three ways to hold the input, each with the chosen chains and driven by an ideal current with 20 fF on IN. The table is from a run of 2026-12-20. Errors are in %, levels in mV, and the dead time is how long each period the output stays under half the input while the input exceeds a tenth of its amplitude.

| arrangement | temp | error at -0.1 nA | error at +0.1 nA | IN at -10 nA | IN at +2 nA | mean error | dead time |
|---|---|---|---|---|---|---|---|
| bare diode pair | 27 C | 17.6 | 9.1 | 134 | 498 | +0.27 | 168 us (5.4%) |
| bare diode pair | 85 C | 17.3 | 8.5 | 18 | 449 | -0.43 | 258 us (8.2%) |
| amplifier, no switches | 27 C | 18.6 | 0.7 | 278 | 498 | -0.31 | 398 us (12.7%) |
| amplifier, no switches | 85 C | 17.7 | 0.6 | 186 | 449 | -1.24 | 423 us (13.5%) |
| chosen | 27 C | 0.1 | 0.7 | 278 | 498 | -0.21 | 307 us (9.8%) |
| chosen | 85 C | 1.6 | 0.6 | 186 | 449 | -0.59 | 339 us (10.8%) |

- In the bare pair the pass device's gate sits on a replica stack at the amplifier's 50 pA. Both branches then conduct near zero, which costs 9 to 18% at 0.1 nA. Its input falls by UT for every factor of e of current, to 18 mV at 85 C and -10 nA, far under the 123 mV that the single-ending mirror needs.
- The amplifier holds the input within 2 mV from -0.1 to -10 nA. Without the switches, the diode chain still carries about 9 pA at that level, and the copy doubles it in the output, so -0.1 nA reads 18% high. In exploratory plain ngspice runs (not kept), a sense device that starved the diode to about 2 pA held the input at 131 mV at 85 C, 8 mV over the mirror's 4 UT, and still read 3.5% high at -0.1 nA before any junction leakage.
- The switches remove that current, so the sense device can hold the input close under the diode's level. The window from the negative level to the diode at IBDIFF is then about 260 mV at 85 C. The dead time is mostly the diode chain's own lag, 17 us at 1 nA from the ac bench's -3 dB frequency and five times that at 0.2 nA, plus the switches' turn-on.

Between 0 and about 10 pA of positive input the mode is undecided: the switches are partly open and the pass device partly on. In exploratory plain ngspice runs of the schematic with an ideal input, +5 pA read 9% high at 27 C and 70% high at 85 C, where the junctions leak as much. The rows start at 0.1 nA.

## Input range in the pixel

`retina size` states for each corner the range that the pixel's drivers can give the input (design review S3). The single-ending mirror's output needs 4 UT, and the pair half needs 4 UT under its source, which sits lowest with the gates at Vprout less the swing and half of IBDIFF in each half. The tool also predicts the diode chain's level at IBDIFF, the largest current of a term in the pixel, and stops when it lies over the range. The dc bench drives IN through a pair half and the single-ending mirror built from the database's sizes (subcircuit rectifier_drive in build/sizing/ab_pixel.sp) and prints the levels it meets.

| corner | drive range, tool (mV) | diode at 2.05 nA, tool (mV) | IN at -1 nA, bench (mV) | IN at +1 nA, bench (mV) | IN at +10 nA, bench (mV) |
|---|---|---|---|---|---|
| tt | 103 to 836 | 457 | 279 | 434 | 536 |
| ss | 103 to 925 | 475 | 302 | 455 | 558 |
| ff | 103 to 741 | 440 | 256 | 413 | 515 |
| hot | 123 to 582 | 402 | 187 | 373 | 493 |
| cold | 80 to 1134 | 523 | 387 | 505 | 589 |
| slow_cold | 80 to 1217 | 540 | | | |

The bench's levels are from the sign-off run below, with the 1/8 chains. The 10 nA rows lie past the pixel's largest term and still inside the stated range. The tool takes the pair half's source from the half's own 7.75/3.85 data, within 1.1 mV of a plain ngspice run at 27 and 85 C (test rectifier-range-8). With the 2/20 reference data it had been 75 mV low at 85 C, where the 10 nA level lay over the stated range. During the sine the input dips to 77 mV at hot while the amplifier's output rises after each crossing into the negative half. It stays under the mirror's 123 mV for about 30 us a period (a plain ngspice run of the sign-off deck with the 1/20 chains, not repeated with the 1/8 chains).

## Benches

Both row benches drive IN through the rectifier_drive subcircuit. Each side mirrors an ideal reference over a common current of IBDIFF/4, as the pair half and the mirror carry in the pixel, and a 0 V source measures what reaches IN.

| bench | deck | what it prints |
|---|---|---|
| dc | benches/rectifier_dc.sp | for the magnitude of input_na, both signs: the input and output currents after the references are trimmed, over four steps, until exactly plus and minus the magnitude reaches IN; the input levels; the drive error, the share of a reference step that fails to reach IN. The post script `retina post rectifier_dc` prints gain_error_pct for the run's sign, and symmetry_pct and the signed asymmetry_pct from the two signs |
| tran | benches/rectifier_tran.sp | four periods of a 0.5 nA, 320 Hz sine after its dc offset is trimmed to zero, with a largest step of 0.5 us; `retina post rectifier_tran` takes the last three from the written waveform and prints mean_error_pct against 2/pi of the input's amplitude (its 320 Hz component), the input's mean and the dead time |
| ac | benches/rectifier_ac.sp | gain, -3 dB frequency and output current noise from 1 Hz to 1 kHz at +1 and -1 nA; no row uses it, so it runs in `make sims` |

The dc and ac benches hold the photoreceptor level that feeds the drivers with 1 F. The transient holds it with 1 uF, because a 1 F hold stalls Newton in signoff's hsa mode (its companion currents near 1e5 A round off by more than ngspice's current tolerance). With 1 uF rectified_mean moved by at most 0.0003 points at every corner (`make test`, 2026-12-21).

The post scripts fail when a value is missing, printed twice or not a number, when a trimmed input is more than 1% off the magnitude, and when the waveform holds no whole period after the first. With ngspice's default abstol and chgtol the transient's charge error reached a fifth of the output on the schematic at cold. At abstol 1e-15 A and chgtol 1e-16 C the mean error agreed within 0.01 points with runs at ten times tighter abstol, chgtol and reltol, on the extracted netlists at tt and cold (plain ngspice runs of the sign-off decks, 2026-12-20), and a run took about 20 s.

## Results

From `signoff run signoff/rectifier.toml` on the extracted netlist, run on 2026-12-21 with the 1/8 chains of the mismatch issue (verdict SIGNOFF PASS). Gain errors and symmetry are in %.

| corner | gain error at -0.1 / +0.1 nA | at -1 / +1 nA | at -10 / +10 nA | symmetry at 0.1 / 1 / 10 nA | mean error | dead time |
|---|---|---|---|---|---|---|
| tt | 0.06 / 2.26 | 0.01 / 1.52 | 0.00 / 1.02 | 2.18 / 1.50 / 1.02 | +2.98 | 104 us (3.3%) |
| ss | 0.03 / 1.88 | 0.00 / 1.19 | 0.00 / 0.73 | 1.83 / 1.18 / 0.72 | +2.45 | 110 us (3.5%) |
| ff | 0.11 / 2.62 | 0.01 / 1.82 | 0.00 / 1.30 | 2.48 / 1.80 / 1.30 | +3.53 | 101 us (3.2%) |
| hot | 3.39 / 2.09 | 0.34 / 1.32 | 0.03 / 0.87 | 1.26 / 0.98 / 0.83 | +3.53 | 74 us (2.4%) |
| cold | 0.00 / 2.59 | 0.00 / 1.81 | 0.00 / 1.26 | 2.55 / 1.80 / 1.25 | +2.97 | 128 us (4.1%) |

| row | limit | result | where |
|---|---|---|---|
| gain_error | at most 10% | 3.39% | hot, -0.1 nA |
| symmetry | at most 5% | 2.55% | cold, 0.1 nA |
| symmetry_mc | 3 sigma at most 15% | 12.25% | tt, 1 nA, 40 samples |
| rectified_mean | at most 10% | 3.53% | ff and hot |

The latest run, on the dense layout with the light shield (2026-12-21, SIGNOFF PASS), gives gain_error 3.28%, symmetry 2.55%, symmetry_mc 11.12% and rectified_mean 4.72%. Its per-corner figures were not copied into the tables above.

- At 85 C the junctions on IN (the diode switch's drain, the pass device's source and the drivers' drains) leak a few picoamperes, which the negative branch supplies and the positive branch loses. That is the whole of the hot row at 0.1 nA.
- The positive branch reads 0.7 to 2.6% high at every current, and the rectified mean about 3% high. The copy chain's drain sits at OUT, 0.3 to 0.6 V above the diode chain's, and the 1/8 segments under a 1/2 top shield it less than the 1/20 segments of the first drawing did (0.3 to 0.9% high then). The shorter chains also cut the dead time from about 300 to about 100 us a period.
- The mismatch spread is predicted from the kit's own mismatch measured at the chains' sizes (doc/sizing.md), plus the 1.88% systematic copy error that the 1/6 chains showed. The 40 samples give 12.25% (mean plus 3 sigma) against 11.34% predicted, and 300 samples in `make mc` 12.22%.
- The rectifier_mirror fault (tests/faults/rectifier_mirror.patch: the copy chain's lower segment 1.25 um wide in the plan) is caught by the symmetry row at every corner and current, at 8.6 to 12.5%.

`make sims` prints the ac bench. From runs of 2026-12-20 on the extracted netlist, the gain at 1 nA is 1.003 for a positive and 1.000 for a negative input at every corner. The -3 dB frequency is 8.1 to 11.2 kHz positive and 34 to 49 kHz negative. The output noise from 1 Hz to 1 kHz is 1.18 to 1.35 pA rms. By hand, four devices in weak inversion at 1 nA (the two chains and the driver's two devices) give sqrt(4 x 2qI x 1 kHz) = 1.13 pA of shot noise, so about 15% of the simulated noise is flicker noise and the remaining devices.
