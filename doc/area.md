# Area

The pixel's binding row holds ab_pixel less its photodiode to at most 5000 um2. Its budget is split from that figure downward in plan/area.tcl, and each block plan carries the budgets of the block and of its leaves. `tclsh tool/retina area plan/area.tcl build/plans build/gds ota lpf rectifier` (also `make area`) prints every leaf and block against its budget and the sum of the pixel's lines against the limit. It fails when a block or leaf has no budget, when the lines add up to more than 5000 um2, when a line's parts add up to more than the line, when a line, a part or a key of either is given twice, or when a line and the block it names disagree on the budget. A box over its budget is printed as such and does not fail the command.

The leaf and part boxes come from the tiles record that each layout writes beside its GDS (build/gds/NAME.tiles.tcl), and every one of them is checked against the GDS. The record holds each box as placed in the block, so the box of the named cell is shifted by that cell's one instance in the block's top cell, and the two must agree to 0.1 nm at every edge. A part that is a whole block (the ota in the filter) must also agree with the top cell of its own GDS, placed at the same spot. The command fails when a box differs, when the GDS lacks the cell or places it other than once by a plain shift, and when a whole block's part has no GDS of its own (tests area-leaf-1 to area-leaf-18).

Every leaf cell carries its box as its abutment boundary (Magic's FIXED_BBOX property, written to GDS layer 235/4), because the n-type leaves and the MiM array draw nothing out to the box that the tiler abuts and the shield covers. Without it the ota's mirror read 52.90 x 2.35 um against its 52.90 x 2.76 um box, and the filter's array 49.00 x 15.12 um against 49.22 x 15.18 um. The boundary changes no block box and no LEF.

## Dense leaves

Every leaf is drawn on one or two diffusion strips per device type, with no ring around any device:

- **Strips.** Series devices share one strip. A node that only two series gates reach has no contact. Gates on one net join on a poly bar beside the strip, with one poly contact.
- **Wells and taps.** A p-type leaf has one nwell over its whole box and a tap strip under its VDD rail. An n-type leaf has a substrate tap strip under its VSS rail.
- **Rails.** The rails are metal1 bars 0.48 um wide whose centre lines lie 0.33 um inside the box, across the full width. Leaves placed side by side therefore join their rails by abutment (VSS of the rectifier's control and mirror leaves).
- **Pitch.** Leaf boxes and pins sit on a 0.46 um grid. A pin is a metal2 pad on a grid point.
- **Tiler.** The tiler places the leaves as the plan's `tiles` key says (rows south to north, leaves west to east). It stops on a leaf whose box edge or pin is off the grid, naming the leaf and the edge, and on neighbours whose rails or nwell miss (tool/lib/tiler.tcl, tests tiler-pitch-1 to tiler-arrange-14, the photodiode in tiler-arrange-13 and 14).

### Pair placement

The ota's input units sit in ABBA order along one row, with a tied-off dummy of the unit's width at each end (ME1, ME2 in the plan). With one chain per input the units are the chain's two segments. With two halves per input (the pixel's doubled pairs) each half is split into two units of half the width, one row per half, the second row mirrored (ABBA over BAAB), and each input's gate bars in the two rows join on metal 2. The outer gaps of a row are made equal (in the ota the shared tail contact is widened to the width of a strip break), so both sides have the same centroid. The layout computes the centroid of each side from the placed gate areas and stops when they differ by more than 5 nm (tests tiler-centroid-1 to tiler-centroid-11).

The doubled form is built as its own cell, doubled_pair (plan/doubled_pair.tcl: the 7.75/3.85 halves of the database, a 2/16 master and tail until the pixel sizes its tails, four end dummies), and passes DRC, LVS and RC extraction as a second cell of signoff/ota.toml. Tests layout-pair-1 and layout-pair-2 build it and refuse it with three end dummies.

## Areas

From `retina area` after `make all` and the `signoff run` of each block with the light shield, 2026-12-21. Gate area is the sum of W L over the transistors, the dummies included. The block boxes are the GDS bounding boxes, and they equal signoff's CELL.area_um2 to 0.000% (the `--report` comparison that `make test` runs).

| block or leaf | devices | gate (um2) | box (um2) | budget (um2) |
|---|---|---|---|---|
| ota | 17 | 224 | 629.5 | 630 |
| ota diffpair | 11 | 174 | 478.4 | 480 |
| ota mirror | 6 | 50 | 146.0 | 150 |
| lpf | 17 + 29 MiM units | 224 | 1460.5 | 1250 (over by 210) |
| lpf MiM array with its ring | 29 units | 464 of plate | 747.2 | 800 |
| rectifier | 14 | 55 | 418.1 | 420 |
| rectifier control | 6 | 17 | 170.6 | 175 |
| rectifier mirror | 8 | 38 | 133.3 | 135 |
| doubled_pair | 10 | 199 | 561.2 | 120 (over by 441) |
| photoreceptor | 28 + photodiode + 16 MiM units | 48 | 853.2 | 1000 |
| photoreceptor photodiode | 1 | - | 116.8 | 150 |
| photoreceptor core | 28 | 48 | 193.0 | 200 |
| photoreceptor ground array (mim) | 15 units | 240 of plate | 377.1 | 560 |
| photoreceptor coupling unit (couple) | 1 unit | 16 of plate | 57.1 | 90 |

The photoreceptor's rows come from `retina area` on its layout of 2026-12-21, and its box equals signoff's CELL.area_um2 of 853.17 um2 from that day's `signoff run signoff/photoreceptor.toml --only drc,lvs,pex,lef,rebuilt`. Its lower row is as high as the photodiode and its upper row as the ground array, so 22.08 x 1.84 um over the core and 8.28 x 8.28 um over the coupling unit hold no device (doc/photoreceptor.md).

The shield fills each leaf box with metal 3, so the ota's and the rectifier's boxes are now their leaf boxes. They were 626.2 and 413.9 um2 before it (doc/shield.md). With a ring around every device the boxes had been 1225 um2 (ota, 220 um2 of gate), 2584 um2 (lpf) and 575 um2 (rectifier). The doubled pair's width is set by its 2/16 master and tail in the bias row (its pair rows are 22 um long in a 36 um box).

### The pixel's table

| line | budget (um2) | drawn |
|---|---|---|
| MiM array with its keep-out ring | 1350 | photoreceptor 434.2 (ground array 377.1, coupling unit 57.1) |
| photoreceptor core | 200 | 193.0 (core) |
| filter ota | 630 | 629.5 (ota) |
| motion unit | 2170 | four rectifiers 1672.5, four doubled pairs 2244.7 |
| routing outside the array | 650 | not drawn |
| total | 5000 | |

## The ota's budget

The table's line for the ota was 300 um2. To reach it the ota was first resized to 2/8 input and mirror segments and a 2/10 master and tail (148 um2 of gate, offset 3 sigma predicted at 8.3 mV). On the dense layout that ota read offset_mc 10.12 mV against the 10 mV row, gm_error 20.1% at hot and 5 pA, dc_gain 40.48 dB and offset 1.92 mV (`signoff run signoff/ota.toml`, 2026-12-21). The offset row failed, so the segments went back to 2/12. That ota, with the 2/16 master and tail that the tau matching row needs (a 2/10 pair read 5.24% against 5%), has 224 um2 of gate and a 626 um2 box (629.5 um2 with the shield). Its pair row, four 12 um units between two dummies, sets the width (54.7 um), and the bias row under it uses about half of it.

So the ota keeps its best figure as its budget (630 um2), and the 330 um2 difference comes out of the motion unit's line, which leaves 2170 um2 and the total at 5000 um2. Four rectifiers at their 420 um2 take 1680 um2 of that, and the four doubled pairs get the 120 um2 each that remains before the mirrors and the summing mirror. The doubled pair draws 561 um2, so the motion unit as drawn today comes to about 3900 um2 against its 2170, and the pixel is not expected to meet its row at today's density. The pixel issue must draw the motion unit far denser (the pair's master moves to the array edge, and its tail can share the pair rows' width). The same holds for the standalone lpf, which is 1460 um2 against its 1250 um2 line, because the array fits the ota's width at 10 columns and the ota is 2.1 times its first budget.

## Open items

- The doubled pair is over its budget (561 against 120 um2).
- The lpf and the ota are over their lines of the plan's table (1250 and 300 um2).
