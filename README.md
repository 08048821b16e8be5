# cayenne-retina

cayenne-retina sizes, draws and signs off subthreshold motion-sensing pixels on SKY130 at 1.8 V. The central block is an Adelson-Bergen pixel pair, built after the AB sensor of "Analog VLSI Implementation of Spatio-Temporal Frequency Tuned Visual Motion Algorithms" (Section III-B). The tool is a Tcl program with Magic Tcl leaf cells, and every view comes from a cell plan and the PDK, so no drawing is edited by hand.

We prove the flow on the pixel's own circuits first. The first block is `ota`, the five-transistor transconductance amplifier of the pixel's low-pass filter, drawn from two dense leaf cells (a p-type pair and an n-type mirror) that the tiler places on a 0.46 um pitch. The second is `lpf`, the gm-C low-pass filter: the ota as a follower driving an array of MiM unit capacitors, with the ota as a subcell. The third is `rectifier`, the current-mode full-wave rectifier that the pixel uses on each of its four motion terms. The fourth, `photoreceptor`, is the pixel's front end: a 10 x 10 um photodiode and the adaptive photoreceptor that turns its current into Vprout and Vfb, with its IBPR and IBADAPT masters. The tool characterises the kit's devices at every corner, sizes the pixel from spec/ab_pixel.spec into a design database, and writes each block's cell plan from it (doc/sizing.md). The theory behind the tuning prediction is in doc/theory.md, the design notes in doc/ota.md, doc/lpf.md, doc/rectifier.md and doc/photoreceptor.md, and the review findings in doc/design_review.rst.

## Building and testing

On a fresh machine of the project's kind, from the repository root:

    make          # characterisation, sizing, plans, netlists, layouts and the predictions from the drawn ota, into build/
    make test     # our own tests, `signoff run` on every block, and the shield and capm.10 checks

`.ci/run` does the same with the packages it needs, and prints the open items at the end. `make sims` prints the benches that no row judges (the ota's follower step and its tail headroom table, and the rectifier's small-signal gain and noise). `make mc` runs every mismatch row of every block that has one with 300 fixed-seed samples through `signoff sim` and prints each figure against its limit and the tool's prediction. It is not part of CI and takes about a minute and a half on 8 cores.

The build needs Magic, ngspice, netgen, KLayout, tclsh with tcllib, python3 (3.11 or later, for tomllib) and the sky130A PDK under `$PDK_ROOT`. `make` runs the six characterisation decks (five corners and the slow-and-cold crossing) and the four mismatch decks (one for each device type at tt) in parallel, one run folder each under build/devices. A mismatch deck holds up to 4 GB while it runs. It also needs `signoff`, the project's sign-off command, which is installed on the machine and not kept here. `make test` runs `signoff run signoff/NAME.toml` for each block, then `retina predicted` for each block with mismatch rows (all but the photoreceptor), which fails when a mismatch prediction lies under 0.75 of the figure that the run measured over 40 samples, and last `retina area`, which prints every leaf and block against its area budget, checks the pixel's budgets against its 5000 um2 row, checks every leaf box of the tiler's record against the GDS and compares each block's box with the cell area that signoff reports (doc/area.md). The gm and tau rows are judged against predictions that take the ota's source and drain junctions from a flat Magic extraction of its layout (`retina predict`, doc/sizing.md). `make area` prints the same table without the comparison. `make test` also runs `make check-shield`, which fails when metal 3 leaves any diffusion, tap or nwell of a built cell uncovered or any metal lies over a photodiode's opening, and `make check-capm10`, the project's check of rule capm.10, which the DRC that signoff runs does not make (doc/shield.md). Both run KLayout's Python through `$PYTHON_EXE`. The last line of each `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason, and the block is not signed off.

## Layout of the repository

| folder | contents |
|---|---|
| spec | the pixel's spec file, read by `retina size` |
| plan | cell plan templates: devices, nets, tiles and area budgets of each cell, with sizes named in the design database; plan/area.tcl holds the pixel's area table |
| tool | `tool/retina`, the Tcl tool: `characterise`, `mismatch`, `corners`, `size`, `plan`, `netlist`, `theory`, `predict` for the gm and tau predictions with the ota's drawn junctions, `post` (gm, tau, rectifier_dc and rectifier_tran) for the benches, `predicted` and `mc` for the mismatch predictions, and `area` for the area table (tool/lib/tiler.tcl holds the tiler's pitch, abutment and centroid checks and plans the light shield); the KLayout scripts check_shield.py and check_capm10.py, gds_boxes.py for the area report and net_caps.py, which sums each net's extracted wiring capacitance |
| layout, layout/leaf | Magic Tcl scripts of each block and its leaf cells, and layout/extract.tcl, the flat device extraction that the predictions read |
| benches | ngspice decks that signoff runs on the extracted netlists; benches/probes holds design probes that CI does not run |
| signoff | sign-off configurations, the locked limits and the pending list |
| lef | committed LEF views, compared with the rebuilt ones |
| tests | tcltest suites, their inputs (tests/cases) and planted faults (tests/faults) |
| doc | design notes and the review table |

Built files (device data, the design database, plans, netlists, GDS, LEF, sign-off runs) go to build/ and are not committed.

## Status

The ota, the low-pass filter and the rectifier are drawn by the dense tiler: one well and one tap strip for each device type in a leaf, series devices on shared diffusion, the ota's input units in ABBA order with a dummy at each end, and every leaf and pin on a 0.46 um pitch (doc/area.md). Each carries a metal-3 light shield on VSS over every junction (doc/shield.md). All three are clean in DRC, LVS, RC extraction and LEF, and meet every row of their specifications at every corner on the extracted netlists as their benches run them. For the ota, the offset row is held at the nominal setting only and the dc_gain row with the input at 0.7 V only. At 85 C with the 5 pA setting its offset fails the 2 mV row and its gain fails the 40 dB row with the input at 1.0 V, and at the fast and hot crossing with 1.62 V its offset fails at 5 pA (doc/ota.md). The ota's cut_spacing fault is caught by drc and its shield_removed fault by `make check-shield`, the filter's mim_halved fault by its tau_error row, and the rectifier's rectifier_mirror fault by its symmetry row. The 180 ms stretch of the filter is printed as unmet (doc/lpf.md). The pixel's doubled pair is built as a cell of its own (doubled_pair) and passes DRC, LVS and extraction in the ota's configuration. The ota (629.5 um2) and the standalone filter (1460 um2) are over the 300 and 1250 um2 lines of the plan's area table, because the ota could not halve its gate area without failing its offset row, and the motion unit as drawn today would not fit its line either (doc/area.md). The mismatch rows are predicted from the kit's own mismatch, measured at every drawn size, and the gm and tau rows from the ota's junctions as drawn, which bring gm_error at hot and 5 pA from 13.6% to 1.5% (doc/sizing.md). Every transient bench holds its nodes with at most 1 mF and states its largest step, so CI takes about 15 minutes on 2 cores with the photoreceptor (868 s for `make all` and `make test` on 2026-12-21). The photoreceptor is drawn from a photodiode leaf, a core and two MiM arrays (853 um2), is clean in DRC, LVS, extraction and LEF, passes the shield and capm.10 checks, and meets every row of its specification at every corner on the extracted netlist with the pixel's gate load on its outputs (doc/photoreceptor.md). At 85 C its adaptation time constant, 4.0 ms against the 3 ms row, is set mostly by the one junction on VFB. The block is extracted with its capacitances only, because the resistor mesh on its MiM plates throws the solver off by millivolts on VFB (doc/photoreceptor.md). The pixel pair is not built yet, and signoff/pending names every part that is still open.
