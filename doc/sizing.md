# Characterisation and sizing

The tool sizes the pixel from measured device data, not from textbook constants. `retina characterise` runs one ngspice deck per corner, `retina mismatch` one deck per device type with the kit's mismatch at tt, and `retina size` turns the spec file, the six device files and the four mismatch files into the design database build/sizing/ab_pixel.tcl, and `retina plan` writes each cell plan from its template in plan/ and the database. The netlist writer and the Magic layout read only the written plan, so the ota that signoff judges is the one the database describes.

## Corners

The corners come from the locked limits (signoff/ab_pair.limits.toml), read through a short tomllib conversion in python3, which also passes the TOML type of every corner value, so a quoted number such as vdd = "1.8" is refused. The spec file names the corners it wants, and a name the limits lack stops the tool. The slow-and-cold crossing (design review R1) is built from the locked corners as well: process, supply and passives of the lowest-supply ss corner and the temperature of the coldest corner, which gives ss, 1.62 V, -40 C with high R and C.

Whatever python3 writes to stderr during a conversion that succeeds is passed on to the tool's stderr, one line at a time and prefixed with the limits file, and the converted corners are still used.

Each deck loads the kit's FET section of the corner's process and swaps in the corner's own resistor and capacitor parameter files, because the kit's ss and ff sections carry typical passives (design review R4). The deck sets gmin = 1e-15 and runs on one thread.

## What is measured

| figure | how |
|---|---|
| kappa, I0 | least-squares line of ln ID against VGS over IC 1e-4 to 3e-3, at the reference size 2/20 and at every drawn size, with VDS = VDD/2 |
| specific current | the current per square where gm/ID has fallen to 2/(1 + sqrt 5) of its peak (IC = 1 in EKV), from a running median of five steps |
| gm/ID against IC | on a fixed grid from IC 1e-4 to 10, at body offsets of 0, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2 and 1.4 V |
| junction leakage per um2 and per um | drain current less source current of three off devices whose drains differ only in area or only in perimeter, at VDD/2 reverse bias |
| zero-gate channel current | source current of the first of those devices |
| junction saturation current per um2 and per um | the same three devices at 10 mV of reverse bias, divided by 1 - exp(-10 mV / UT); near zero bias a junction conducts this current over UT |
| p-type gate capacitance | every swept p-type size at 0.25 nA per square (a pair half's density), driven at 1 MHz with source and well on the supply; a second device whose source follows its gate gives the part that goes to the source |
| photodiode dark current | a 10 x 10 um sky130_fd_pr__diode_pw2nd_05v5 at a 0.3 V cathode |
| MiM unit | one 4 x 4 um cap_mim_m3_1 driven at 1 MHz |

The channel current is read at the source, and a twin device with its drain on its source carries the junction current alone, which is subtracted. A sweep is used only where the channel current stands 100 times above that junction floor. At a body offset where too little remains (pfet_01v8 above 0 V, not used by any tail or pair) the offset is marked missing, and any lookup there fails. A p-type pair's source sits up to about 1.1 V under its well at 85 C, so the offsets reach 1.4 V, and the tail-voltage iteration holds the body bias at that top offset. A gate-voltage lookup interpolates the stored curve, which keeps only the top of the sweep where the current rises at every step. The lookup fails when more than one voltage carries the asked current or the curve falls through it, so a damaged device file cannot hand the sizing one of several answers.

Every size that the sizing can write into the database is swept too: its candidate lengths and its fixed sizes, listed by `::retina::size::drawn` (with the photoreceptor's parts), and any fixed transistor size that a plan template names. The mismatch decks leave the photoreceptor's sizes out: it has no mismatch row, and the decks' one fixed seed would otherwise draw every other device's samples anew and move the ota's sizing. Lookups take the device's own size, and the 2/20 reference data stay for sizes not drawn, such as the equivalent device of a series chain. Scaling the 2/20 data had put the photoreceptor's level 58 mV and the pair half's source 26 to 75 mV low. With the own-size data the tool's level lies within 2 mV of the photoreceptor's dc loop at 27 and 85 C (test bench-level-1), and the pair half's source within 1.1 mV of a plain ngspice run (test rectifier-range-8).

## Device data

From `make devices`, run on 2026-12-20 at the reference size. A corner takes about 14 s on one core with all the drawn sizes. I0 is per square at VGS = 0, and leakage is at VDD/2 reverse bias.

| corner | device | kappa | I0 (A) | leakage (A/um2) | leakage (A/um) |
|---|---|---|---|---|---|
| tt | nfet_01v8 | 0.677 | 2.8e-13 | 1.9e-15 | 4.2e-16 |
| tt | pfet_01v8 | 0.768 | 7.4e-19 | 1.5e-17 | 5.5e-16 |
| tt | pfet_01v8_lvt | 0.682 | 2.6e-12 | 1.5e-17 | 1.0e-16 |
| tt | nfet_01v8_lvt | 0.795 | 1.1e-12 | 1.9e-15 | 4.2e-16 |
| ss | nfet_01v8 | 0.677 | 1.8e-13 | 1.9e-15 | 4.2e-16 |
| ss | pfet_01v8 | 0.768 | 5.4e-19 | 1.5e-17 | 5.5e-16 |
| ss | pfet_01v8_lvt | 0.683 | 2.6e-13 | 1.5e-17 | 1.0e-16 |
| ss | nfet_01v8_lvt | 0.795 | 5.5e-13 | 1.9e-15 | 4.2e-16 |
| ff | nfet_01v8 | 0.678 | 4.4e-13 | 1.9e-15 | 4.2e-16 |
| ff | pfet_01v8 | 0.768 | 1.0e-18 | 1.5e-17 | 5.5e-16 |
| ff | pfet_01v8_lvt | 0.683 | 2.6e-11 | 1.5e-17 | 1.0e-16 |
| ff | nfet_01v8_lvt | 0.796 | 2.0e-12 | 1.9e-15 | 4.1e-16 |
| hot | nfet_01v8 | 0.676 | 6.4e-12 | 8.4e-13 | 1.8e-13 |
| hot | pfet_01v8 | 0.765 | 3.5e-16 | 7.2e-15 | 2.7e-13 |
| hot | pfet_01v8_lvt | 0.685 | 1.2e-10 | 7.2e-15 | 4.9e-14 |
| hot | nfet_01v8_lvt | 0.796 | 1.9e-11 | 8.4e-13 | 1.8e-13 |
| cold | nfet_01v8 | 0.677 | 1.1e-15 | below 1e-20 | below 1e-20 |
| cold | pfet_01v8 | 0.769 | 1.5e-23 | below 1e-20 | below 1e-20 |
| cold | pfet_01v8_lvt | 0.690 | 3.0e-15 | below 1e-20 | below 1e-20 |
| cold | nfet_01v8_lvt | 0.795 | 6.1e-15 | below 1e-20 | below 1e-20 |
| slow_cold | nfet_01v8 | 0.676 | 6.2e-16 | below 1e-20 | below 1e-20 |
| slow_cold | pfet_01v8 | 0.769 | 9.9e-24 | below 1e-20 | below 1e-20 |
| slow_cold | pfet_01v8_lvt | 0.689 | 1.5e-16 | below 1e-20 | below 1e-20 |
| slow_cold | nfet_01v8_lvt | 0.793 | 2.8e-15 | below 1e-20 | below 1e-20 |

The MiM unit is 34.45 fF at tt, hot and cold, 40.18 fF at ss and slow_cold (high C) and 29.27 fF at ff (low C). At cold the junction current is below what the printed digits resolve, so the leakage is taken as zero there.

## Mismatch

The mismatch rows are predicted from the kit's own mismatch, sampled with the same combined continuous models that signoff loads (section tt_mm, whose per-instance terms are vth0 and tox). The kit's older model set under libs.tech/ngspice has other mismatch files, which those models do not use (design review M4).

`retina mismatch` builds one deck for each device type at tt. For every drawn size it holds 200 mirror pairs: the first device is diode-connected on a current, the second shares its gate and has its drain held at the first one's drain voltage, so the ratio of their currents holds mismatch alone. Every instance draws its own sample (seed 1), and one dc sweep steps all pairs through 3.2 pA to 10 nA in half decades. The stored figure is the standard deviation of ln(I2 / I1), a pair's spread, by size and current. Currents above IC 3 at a size are left out. Below threshold the spread is kappa dVT / UT, so it falls slowly with the current as the inversion level rises (design review M3).

Each spread is checked against the model card's own vth0 term, gm/ID at that size and current times A sqrt(2 / WL), with A from continuous/models_global.spice (3.356, 5.856, 10.89 and 5.456 mV um for nfet_01v8, pfet_01v8, pfet_01v8_lvt and nfet_01v8_lvt) and the size product by which the kit multiplies the nfet_01v8 threshold shift (1.21 at 1/20). A spread more than three standard errors (15% at 200 pairs) plus 10% from that figure stops the run, which catches mismatch left off, a shared sample or a slip of sqrt 2. The measured spreads run 0.80 to 1.19 of the model card. pfet_01v8_lvt sits lowest, about 9% under on average, and a 0.5/1 nfet_01v8 highest. Test mismatch-card-8 repeats the comparison by hand for pfet_01v8 2/16 at 100 pA (1.04).

Spreads in % from `make devices`, run on 2026-12-21, with their ratio to the model card at 100 pA:

| device | W/L | 32 pA | 100 pA | 1 nA | against the card |
|---|---|---|---|---|---|
| nfet_01v8 | 1/1 | 16.63 | 16.50 | 15.94 | 0.94 |
| nfet_01v8 | 1/2 | 12.19 | 12.09 | 11.67 | 1.05 |
| nfet_01v8 | 1/4 | 7.13 | 7.07 | 6.79 | 0.94 |
| nfet_01v8 | 1/6 | 6.02 | 5.95 | 5.68 | 0.98 |
| nfet_01v8 | 1/8 | 4.88 | 4.81 | 4.57 | 0.92 |
| nfet_01v8 | 1/12 | 4.18 | 4.11 | 3.88 | 0.98 |
| nfet_01v8 | 1/20 | 3.28 | 3.22 | 3.02 | 1.00 |
| pfet_01v8 | 2/8 | 5.16 | 4.64 | 3.64 | 0.98 |
| pfet_01v8 | 2/12 | 4.19 | 3.73 | 2.98 | 1.01 |
| pfet_01v8 | 2/16 | 3.64 | 3.21 | | 1.04 |
| pfet_01v8 | 2/20 | 3.08 | 2.71 | | 1.00 |
| pfet_01v8_lvt | 2/1 | 26.07 | 25.76 | 24.34 | 0.99 |
| pfet_01v8_lvt | 4/1 | 17.11 | 16.94 | 16.12 | 0.87 |
| pfet_01v8_lvt | 2/8 | 9.00 | 8.56 | 7.28 | 0.91 |
| pfet_01v8_lvt | 2/12 | 6.96 | 6.57 | 5.55 | 0.88 |
| pfet_01v8_lvt | 2/20 | 5.73 | 5.34 | 4.50 | 0.95 |
| pfet_01v8_lvt | 7.75/3.85 | 6.67 | 6.53 | 5.98 | 0.88 |
| nfet_01v8_lvt | 2/2 | 12.98 | 12.89 | 12.48 | 1.06 |

The other drawn sizes are in build/devices/mismatch-MODEL.tcl. With 200 pairs one spread is known to about 5%, which is as large as the step between neighbouring lengths (pfet_01v8_lvt 2/15 reads lower than 2/20).

The sizing reads these files back and checks every entry before any lookup. The model must be one of the kit's four transistors and the one that the file is named for, and the pair count must be a whole number of at least 2. In each size, w and l, its currents and its spreads must all be numbers above zero, there must be one spread for each current and at least two currents, and no size or current may be given twice. A file that breaks any of these stops `retina size` with the file, the model and size, and the fault.

Every data file of the tool (the device files, the mismatch files and the design database) is read as a Tcl dict without being evaluated. A dict keeps only the last of a repeated key, so the reader counts the keys first and fails on any key given more than once, and on a model named twice in a device file's devices.

A series chain on one gate, such as the ota's input chain or a rectifier chain, behaves below threshold as one device whose specific current is the series sum of its segments'. Each segment's spread is then weighted by its share of the chain's squares, all at the chain's current, and the weighted spreads add in quadrature. The predictions are:

| row | prediction |
|---|---|
| ota offset_mc | 3 times the quadrature sum of the input chain's and the mirror chain's spreads at half the nominal pin current, over the pair segment's gm/ID at zero body bias |
| lpf tau_matching | the master's spread against the tail at the nominal pin current, because tau goes as 1 / gm and gm as the tail current |
| rectifier symmetry_mc | 1.88% of systematic copy error plus 3 times the chain's spread at 1 nA |

signoff takes a 3sigma figure as the mean plus 3 sigma. The rectifier's copy chain sits at another drain voltage than the diode chain, which leaves a mean asymmetry of 1.5 to 1.9% without mismatch, so its prediction adds the figure measured on the 1/6 chains (1.88% without mismatch at tt and 1 nA). The tool does not predict that term. The ota's mean offset over 300 samples is -0.69 mV, which lowers signoff's figure.

| row | limit | prediction | 40 samples (`signoff run`) | ratio | 300 samples (`make mc`) | ratio |
|---|---|---|---|---|---|---|
| ota offset_mc | 10 mV | 6.73 mV | 7.52 mV | 0.89 | 6.82 mV | 0.99 |
| lpf tau_matching | 0.05 | 0.0331 | 0.0370 | 0.89 | 0.0344 | 0.96 |
| rectifier symmetry_mc | 15% | 11.34% | 11.12% | 1.02 | 12.16% | 0.93 |

Both runs are of 2026-12-21 on the RC-extracted netlists of the dense layouts of the tiler issue. `make mc` took 2 min on 8 cores. Every prediction holds the 0.75 that `make test` asks of the 40-sample figure and the 0.92 that `make mc` asks of the 300-sample one. On the ringed layouts of the mismatch issue the 300-sample figures had been 7.07 mV, 0.0356 and 12.22%. The 3 sigma parts alone run lower than measured: a plain Monte Carlo run of 200 rectifier chain pairs (test mismatch-chain-2) gives 10.98% against 9.46% predicted. benches/probes/chain_mismatch.tcl (run of 2026-12-21, 1000 pairs each, not part of CI) puts the 1/8 segment's spread at 1 nA at 4.99% against the 4.57% stored from 200 pairs, and the chain's spread at 1.05 times the squares-weighted sum of its segments'. Most of the gap is therefore the 5% sampling error of the stored spreads, which happens to read low at 1/8, and about 5% lies in the chain weights.

Gate area of the blocks at the mismatch issue, with the box from `signoff run` (cell area) and a guard ring around every device in both. The dense layouts of the tiler issue are in doc/area.md (ota 626 um2, lpf 1460 um2, rectifier 414 um2).

| block | gate before (um2) | gate after (um2) | box before (um2) | box after (um2) |
|---|---|---|---|---|
| ota | 316 | 220 | 1632 | 1225 |
| lpf (ota and 29 units) | 316 | 220 | 3180 | 2584 |
| rectifier | 103 | 55 | 994 | 575 |

## Design database

| item | value | reason |
|---|---|---|
| ota input chains | two 2/12 pfet_01v8_lvt segments under a 4/1 cascode | the pair and mirror lengths of least gate area whose offset 3 sigma, predicted from the measured pair spreads (below), is within 7 mV, 70% of the 10 mV row; it gives 6.73 mV. At an 85% share the sizing gave 2/8 segments, which read 10.12 mV on the dense layout (doc/area.md) |
| ota mirror | two 1/12 nfet_01v8 segments under a 1/1 nfet_01v8 | chosen with the input chains; 1 um wide to keep its n+ junctions small at 85 C (doc/lpf.md); the kit bins nfet_01v8 no longer than 20 um, and the template is drawn for two segments |
| ota master and tail | 2/16 pfet_01v8, and a 2/1 pfet_01v8_lvt dummy on the master's drain | the shortest length at width 2 whose measured current spread at the nominal pin current is within 75% of the 5% tau matching row (3.31% against 3.75%); the dummy copies the pair sources' junctions onto the bias node |
| filter | 29 MiM units (1.0 pF at tt) | the spec's filter_cap_pf |
| photoreceptor | 1 coupling and 15 ground units, 2/2 nfet_01v8_lvt amplifier and feedback, IBPR 15 nA, and the fixed parts of doc/photoreceptor.md | low-threshold devices keep Vprout at 0.85 V at slow and cold; 15 nA keeps the upper corner over 2 kHz with the pixel's load |
| pair halves | 7.75/3.85 pfet_01v8_lvt | 30 um2 of gate from the area table, W/L 2 |
| rectifier chains | two 1/8 nfet_01v8 segments under a 1/2 top and a 1/1 switch | the shortest segments, two of them as the template is drawn, whose asymmetry at 1 nA (1.88% of systematic copy error plus 3 sigma from the measured spreads) is within 80% of the 15% row (11.34% against 12%); the other rectifier devices are fixed sizes from simulation (doc/rectifier.md) |
| rectifier bias | 50 pA amplifier load, 200 pA enable load | IBDIFF through pfet_01v8 0.5/20 and 0.5/5 mirrors of a 1/1 master |
| IBTAU | 5, 77 and 130 pA | 1.4 times the highest current for 1 ms (92 pA at ss) and the lowest for 10 ms (5.8 pA at cold) over 1.1, rounded; 77 pA gives 1 ms at tt. The ota is sized at this nominal current, which itself follows from the ota's gm, so the sizing repeats until the rounded current settles |
| IBDIFF | 2 nA | the spec's output_scale_na |
| IBADAPT | 2.0 pA | the largest whole 0.5 pA step whose element share (a quarter of a quarter) leaves tau_a at least 1.5 times 3 ms at every corner, with the coupling unit alone |

The sizing stops, and writes nothing, when a tail keeps less than 4 UT + 50 mV with the signal at its largest. The signal is Vprout plus its swing at the largest contrast of any locked row (10%), with the loaded gain of Vprout - Vfb (the photoreceptor's gain prediction below, a capacitor ratio of about 25 at tt). The ota tail carries the highest IBTAU split over both sides, and a pair tail carries all of IBDIFF through one side. Tail voltages are found by iterating on the body bias of the p-type devices.

| corner | Vprout (V) | swing (mV) | ota tail (mV) | pair tail (mV) | 4 UT + 50 mV |
|---|---|---|---|---|---|
| tt | 0.650 | 78 | 685 | 695 | 153 |
| ss | 0.699 | 74 | 427 | 438 | 153 |
| ff | 0.600 | 82 | 947 | 955 | 153 |
| hot | 0.518 | 83 | 894 | 904 | 173 |
| cold | 0.803 | 63 | 445 | 456 | 130 |
| slow_cold | 0.852 | 60 | 192 | 202 | 130 |

With nfet_01v8 in the photoreceptor Vprout reached 1.03 V at slow and cold, and the sizing stopped with -21 mV on the ota tail. That is the R1 failure moved from the pairs to the filter, so the photoreceptor issue inherits the low-threshold devices.

The sizing also states the range in which the pixel's drivers can hold a rectifier's input (design review S3), and stops when the rectifier's diode chain at IBDIFF lies over its top. The single-ending mirror's output needs 4 UT. The pair half needs 4 UT under its source, with its gate at Vprout less the swing and half of IBDIFF in it.

| corner | drive range (mV) | diode chain at 2.05 nA (mV) |
|---|---|---|
| tt | 103 to 836 | 457 |
| ss | 103 to 925 | 475 |
| ff | 103 to 741 | 440 |
| hot | 123 to 582 | 402 |
| cold | 80 to 1134 | 523 |
| slow_cold | 80 to 1217 | 540 |

The pair half's source comes from the half's own 7.75/3.85 data and lies within 1.1 mV of a plain ngspice run of the half at 27 and 85 C (test rectifier-range-8). The 2/20 data had put it 26 and 75 mV low. The diode chain sits lower than before because its segments are 1/8 instead of 1/20.

## Predictions

| figure | model |
|---|---|
| ota gm | gm/ID of the input chain (summed squares, 1/12.25) at its IC and body bias, times half the tail current that remains after node leakage; below the table's lowest IC gm/ID keeps its weak-inversion value |
| tau | C / gm at the photoreceptor level, with and without leakage, with nothing on OUT but the array |
| tail current after leakage | (pin current less the junctions of the master's drain and its dummy) times the mirror ratio, plus the junctions on the tail node |
| photoreceptor gain | (15 C_unit + the pair halves' weak-inversion gates on Vfb) over (C_unit + the part the pairs' tails couple to Vprout), times UT / kappa of the feedback device at its source level, times the light's share against the photodiode's dark current |
| tau_a | C_couple UT over the element's current, the expansive device's and the saturation current of the p+ junction on Vfb, at 100 pA and 1 nA; the element's current is IBADAPT less the junctions on the masters' and the replica's nodes, over 16 |
| photoreceptor bandwidth | gm of the amplifier times kappa times C_couple / (C_couple + C_ground), over the capacitance on Vprout |
| tuning | A.11 at six temporal frequencies from 0.25 / tau to 8 / tau, h1 from tau_a and h2, phi2 from tau, normalised to its peak |

The database from `make sizing` (2026-12-21, with the photoreceptor's own tau_a) predicts, at 5, 77 and 130 pA:

| corner | ota gm (nS) | tau (ms) | tau_a (ms) | tuning peak (Hz) |
|---|---|---|---|---|
| tt | 0.072, 0.997, 1.63 | 13.8, 1.00, 0.61 | 7.9 | 197 |
| ss | 0.071, 0.986, 1.61 | 16.4, 1.18, 0.72 | 8.7 | 167 |
| ff | 0.073, 1.006, 1.64 | 11.6, 0.84, 0.52 | 7.0 | 234 |
| hot | 0.062, 0.882, 1.45 | 16.1, 1.12, 0.68 | 4.1 | 180 |
| cold | 0.088, 1.113, 1.78 | 11.5, 0.90, 0.56 | 5.9 | 219 |

With the dummy on the master the database's leakage takes 5.8% of the lowest IBTAU at hot (the output node's junctions), within the 20% the sizing allows. These figures count one 0.29 um source or drain for each device, and they choose the bias settings. The post scripts judge the benches against the predictions from the drawn junctions below.

### Junctions as drawn

The dense layout shares and widens the sources and drains on the ota's bias, tail and output nodes, so the estimate of one 0.29 um piece per device no longer holds. `make` extracts the built ota flat with Magic (layout/extract.tcl, into build/junctions/ota.ext) and `retina predict` reads each transistor's source and drain area and perimeter from it. The extraction knows only the port names, so the tool finds the plan's internal nets through the devices: starting from the ports, a plan device is matched to an extracted device of the same model and size once every remaining candidate binds the same nodes. Parallel devices are merged on both sides first, as LVS merges them, because the tiler draws the cascodes as two halves. The tool stops when a plan device has no twin, when two devices cannot be told apart, or when the device counts differ. The junctions on IBIAS, TAIL and OUT then replace the estimate in the tail current and the output leakage, and `retina predict` writes the gm and tau predictions of every corner to build/sizing/drawn.tcl, which the gm and tau post scripts read.

| node | drawn junctions (area, perimeter) | estimate |
|---|---|---|
| IBIAS | master drain 0.80 um2, 2.80 um (pfet_01v8); dummy 0.80 um2, 2.80 um (pfet_01v8_lvt) | three pieces of 0.58 um2, 4.58 um |
| TAIL | tail drain 0.53 um2, 4.53 um (pfet_01v8); two pair sources of 0.80 um2, 2.80 um (pfet_01v8_lvt) | three pieces of 0.58 um2, 4.58 um |
| OUT | cascode halves 0.56 um2, 4.56 um (pfet_01v8_lvt); mirror top 0.265 um2, 2.53 um (nfet_01v8) | one p and one n piece |

At 85 C pfet_01v8 leaks 0.27 pA/um of perimeter and pfet_01v8_lvt 0.048 pA/um, so the tail drain's end piece outweighs the master's drain, and the tail node now feeds the pair more than the bias node takes from the master. At 5 pA the tail current is 5.60 pA instead of 5.00 pA, and the leakage takes 21% of the lowest IBTAU at hot, over the 20% that the sizing aims for (`retina predict` prints a note). The predictions at hot move as follows (`make`, 2026-12-21):

| setting | gm estimate | gm drawn | tau estimate | tau drawn |
|---|---|---|---|---|
| 5 pA | 0.0617 nS | 0.0691 nS | 16.04 ms | 14.32 ms |
| 77 pA | 0.882 nS | 0.889 nS | 1.120 ms | 1.112 ms |
| 130 pA | 1.453 nS | 1.460 nS | 0.680 ms | 0.677 ms |

The other corners move by less than 0.1%, because their junctions leak less than a femtoampere.

Note that the node record of the extraction gives IBIAS 2.13 um2 and 10.13 um of p diffusion, the same as TAIL, while its device terminals give 1.60 um2 and 5.60 um. Magic lists the dummy, whose source and drain are both IBIAS, with a single terminal, so one of its two pieces (0.53 um2 and 4.53 um) is in no device, in the RC netlist that signoff simulates as in ours. The prediction follows the device terminals, because they are what the benches simulate. In silicon that piece would take about 0.2 pA more from the master at hot, 4% of the tail current at 5 pA.

The ota's gm bench and the filter's tau bench print error_pct against drawn.tcl. On the RC-extracted netlists (`make signoff`, 2026-12-21) gm_error is at most 3.4% at every corner and setting (1.5% at hot and 5 pA, 13.6% with the estimate). The filter's tau_error is at most 8.9% (doc/lpf.md).

## Checks against a second method

| figure | second method | agreement | test |
|---|---|---|---|
| kappa | two points of the raw tt sweep | within 3% | fit-real-1 |
| gm | kappa I / (2 UT) with the characterised kappa | within 15% | predict-gm-1 |
| tau without leakage | C 2 UT / (kappa I) at tt, 79 pA | within 10% | predict-tau-1 |
| tau with leakage | the same with the tail current after the junctions and kappa at the tail's body bias, at hot, 5 pA | within 10% | predict-tau-2 |
| MiM unit | `signoff sim` of benches/mim_unit.sp at ss and ff | within 1% | size-mim-ss, size-mim-ff |
| ota tail headroom | the dc bench's tail_headroom_mv at tt, 1.0 V | within 10% | size-headroom-7 |
| offset 3 sigma | derived in the test from the stored pair spreads | exact | size-ota-6 |
| tau spread | the stored 2/16 spread at the pin current, in the test | exact | size-master-4 |
| tau with leakage and the dummy | the tail current by hand, equal to the pin current | within 2% | predict-tau-3 |
| tail current from the drawn junctions | summed in the test from the extracted pieces at hot, 5 pA; pieces equal to the estimate's give the estimate | exact | predict-drawn-5, predict-drawn-6 |
| pair current change from the drawn junctions | plain ngspice of the schematic at hot and 5 pA with and without the drawn bias and tail junctions as drain-only devices | within 20%; 0.50 pA simulated against 0.61 pA predicted | bench-drawn-1 |
| rectifier asymmetry | derived in the test from the stored pair spreads | exact | rectifier-size-1, rectifier-size-7 |
| rectifier chains' 3 sigma | plain ngspice Monte Carlo of 200 chain pairs at 1 nA | within the sampling bound (25%); 10.98% against 9.46% | mismatch-chain-2 |
| pair spread | the model card's vth0 term times gm/ID, pfet_01v8 2/16 at 100 pA, by hand | within the sampling bound; 1.04 | mismatch-card-8 |
| photoreceptor level | the photoreceptor's dc loop in plain ngspice at 27 and 85 C | within 10 mV (2 mV seen) | bench-level-1 |
| photoreceptor gain | C_ground / C_couple UT / kappa by hand at tt, the pair halves' gates and the dark current counted | within 1% | photoreceptor-gain-1 |
| tau_a | an .ac run of the element alone (masters, copies, replica, element, follower and expansive device with drawn-style junctions) on the coupling capacitance | within 20% at tt and cold (7.65 against 7.90 ms, 6.57 against 5.94 ms); at hot 2.87 against 4.13 ms, a listed miss | bench-element-1 to -3 |
| rectifier bias currents | IBDIFF times the ratio of squares, by hand | exact | rectifier-size-5 |
| rectifier diode level at IBDIFF | plain ngspice run of the chain at 27 and 85 C | within 15 mV | rectifier-range-7 |
| pair half's source in the drive range | plain ngspice run of the half at 27 and 85 C | within 15 mV (1.1 mV seen) | rectifier-range-8 |
