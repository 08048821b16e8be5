# Light shield and the capm.10 check

Light that reaches a junction outside the photodiode adds current there, and in a block that runs on picoamps that current moves every bias. Extraction cannot see light, so the shield has its own coverage check, and the MiM rule that the sign-off decks leave out has its own check too.

## The shield

The tiler paints metal 3 on VSS over the box of every leaf that holds junctions, after the block's routes are drawn (`::retina::layout::shield` in layout/block.tcl, planned by `::retina::tiler::shield`). Each leaf record says how it takes the shield:

| role | leaf | shield |
|---|---|---|
| cover | a device leaf, the default for a leaf with rails | metal 3 over its whole box, nwell included |
| plate NET RING CAPM | a MiM array | on VSS, a frame from its bottom plate ring out to its box, so the plate and the shield are one shape. On another net, the box must hold capm.11's 1.34 um between the capm and the neighbour's shield, and the tiler stops when it does not |
| own | a block placed inside another (the ota in the filter) | carries its own shield |
| open | a photodiode | left free of metal |

A covered leaf lower than the leaves over it is covered on up to the lowest of them, so that its shield meets their shield or plate (the photoreceptor's core, which is lower than its photodiode, under the arrays). A via stack ties the shield to the VSS rail of each covered leaf that has one. The tie sits at the first grid point from the rail's west end whose 0.4 um metal 2 pad keeps 0.14 um from every metal 2 the layout procedures have drawn in the cell and its placed leaves. The doubled pair has no device on VSS, so its plan names VSS as its shield port (key `shield`) and the label sits on the shield itself.

Metal 3 of another net inside a block must keep 0.3 um from the shield, and the tiler stops when it does not. The filter is the only block with such metal 3. Its output and inverting input used to climb to metal 4 at their pins over the ota, where the hole in the shield would have opened the pair's well to light. They now drop on metal 2 under the array's first row and climb east of the array, 1.34 um clear of its capm, where no junction lies.

## Coverage check

`tool/check_shield.py GDS CELL` flattens the cell and reports every piece of diffusion, tap or nwell outside a photodiode instance that metal 3 does not cover. A photodiode is an instance of the cell `photodiode`. A junction of another cell that reaches into a photodiode's box is reported as crossing its edge. Any li1 or metal over the photodiode's diffusion (its opening) is reported too, except the photodiode's own li1 and metal 1 within 0.1 um of its own contact cuts. With `--net VSS`, as `make check-shield` runs it, every metal 3 piece over a junction must also be joined to a VSS label through via2, metal 2, via1, metal 1, mcon and li1, and every VSS label must be on one net. A floating shield is a net without devices, so LVS would not notice a broken tie. The check fails when the GDS is missing or is not GDS, the cell is missing or empty, or the diff, tap or metal 3 layer is empty (nwell may be absent in a block of n devices only). `make check-shield` runs it on every built cell, and `make test` runs that target.

## capm.10 check

Rule capm.10 of the kit forbids any nwell, diff, tap, poly, li1 or met1 edge under capm. The KLayout deck that signoff runs lists capm.1 to capm.5 and capm.11 in its report, and Magic's rules hold capm.1, 2a, 3, 4, 5, 7, 8 and 11, so neither checks it. The row `capm10:drc` in signoff/pending records this with a 'tool:' reason. `tool/check_capm10.py GDS CELL --capm present|absent` merges each layer and reports every edge part inside capm or on its outline. `--capm` says whether the cell should hold capacitors, so a cell that lost its capm layer, or gained one, fails. `make check-capm10` runs it on every built cell, with `present` for a cell whose plan holds a MiM device.

The kit's own KLayout deck (sky130A.lydrc) writes capm.10 as capm AND layer edges NOT capm edges, in its FEOL section, which is off by default. That expression, evaluated through KLayout's Python on an li1 edge lying exactly on the capm outline, drops the edge, which ours reports (test capm10-4). The kit deck itself was not run.

## Tests

tests/shield.test writes its GDS cases at run time with tests/cases/shield_gds.py.

- Coverage: a covered and an uncovered diffusion, a diffusion edge on the shield edge and one a grid step (5 nm) past it, an nwell one grid step out, an uncovered tap, and shapes in a subcell. The uncovered area of a case with two protruding rectangles is 2 x 2 + 2.5 x 1.25 = 7.125 um2 from its coordinates, and the check prints 7.125 um2.
- Photodiode: a junction inside the instance, a parent diffusion across its edge, metal 3 one grid step into the opening, metal 3 ending on the opening's edge, the cathode contact, a stray metal 1 of the photodiode, and a rotated photodiode.
- capm.10: a capacitor over field, a poly edge under capm, metal 2 under capm, an li1 edge on the outline and one a grid step outside, an nwell that holds the whole capacitor, and both wrong `--capm` cases. One case has 8 edges under its capacitor by count from its coordinates, and the check reports 8.
- Magic against the own check: on the poly case Magic's DRC reports no error, while check_capm10.py reports the 3 poly edges. A control case with a 0.8 um capm shows that Magic's DRC ran (it reports capm.1).
- Ties: a shield tied through via2, metal 2 and via1 to a metal 1 rail labelled VSS, the same without its via2, a shield tied to a rail labelled OTHER, two shield pieces of which one is untied (drawn in both orders), a VSS label on the shield itself and on the metal 3 pin purpose, a label on the rail's edge and one a grid step off it, VSS on two separate nets, and a tie inside a placed cell.
- Inputs that must fail: no VSS label with `--net VSS`, an empty cell, a missing metal 3 or diff layer, a missing, cut or non-GDS file and an unknown cell.

tests/tiler.test covers the shield's plan (a plate on VSS and on another net one grid step short of capm.11 reach on the west and north, a leaf with no role, a garbled role, a covered leaf under a higher row with gaps of one step and more, the lower of two leaves over it in both orders, and leaves that only touch it) and the tie's search (metal 2 exactly at spacing and one step inside, a rail with no free point).

## Results

Coverage from `make check-shield` and `make check-capm10` on the layouts of this issue (2026-12-21), the photoreceptor's from the run on its own layout that day:

| cell | junction area | covered, all on VSS | capm.10 |
|---|---|---|---|
| ota | 545.3 um2 | 100% | no capacitor |
| lpf | 545.3 um2 | 100% | 29 capacitors, no edge under them |
| rectifier | 146.8 um2 | 100% | no capacitor |
| doubled_pair | 561.2 um2 | 100% | no capacitor |
| photoreceptor | 118.0 um2 | 100%, one photodiode | 16 capacitors, no edge under them |

The shield adds no leaf and moves none. The ota's and the rectifier's boxes grow by the margin between their drawn shapes and their leaf boxes, which the shield now fills (ota 626.2 to 629.5 um2, rectifier 413.9 to 418.1 um2, filter and doubled pair unchanged), and both stay inside their budgets.

Wiring capacitance of each net to all others, summed by `tool/net_caps.py` from signoff's RC netlists (`signoff run --only drawn`) of this issue's layouts and of a copy with tests/faults/shield_removed.patch applied, 2026-12-21:

| block | net | without shield | with shield |
|---|---|---|---|
| ota | OUT | 4.96 fF | 9.27 fF |
| ota | INP | 12.03 fF | 13.96 fF |
| ota | INN | 9.56 fF | 10.70 fF |
| ota | IBIAS | 10.77 fF | 12.56 fF |
| ota | x (mirror gate) | 18.00 fF | 20.74 fF |
| ota | tail | 2.35 fF | 3.44 fF |
| lpf | OUT | 90.59 fF | 97.77 fF |
| lpf | IN | 12.07 fF | 13.96 fF |
| lpf | IBTAU | 11.44 fF | 12.72 fF |
| rectifier | OUT | 7.17 fF | 12.69 fF |
| rectifier | IN | 16.05 fF | 18.92 fF |
| rectifier | enable | 15.61 fF | 18.98 fF |
| rectifier | IBDIFF | 9.82 fF | 10.67 fF |

The filter's 7 fF on OUT is under 1% of its 1 pF array. The largest relative rise is on the ota's and the rectifier's outputs, whose metal 2 routes run under the shield.
