Design review table
===================

The design review of the plan, made before any design work, found R1 to R10,
which are kept here with what the project does about each. A finding is closed
only by a test or a sign-off run that would fail without the fix. Where the block it
concerns is not built yet, the row names the issue that will cover it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 pair on the photoreceptor's output leaves its tail a few
       millivolts at cold and none at slow and cold.
     - high
     - Pair and filter inputs are pfet_01v8_lvt. The ota's tail headroom is
       printed at the three common modes and every corner (table below).
       The tool's headroom check of 4 UT + 50 mV comes with the sizing issue.
     - ota: ``signoff run signoff/ota.toml`` prints tail_ratio and
       tail_headroom_mv in the dc bench (not judged there). The sizing
       stops when a tail keeps less than 4 UT + 50 mV with the signal at
       its largest, at every corner and at the slow-and-cold crossing:
       tests size-headroom-1 to size-headroom-7 (the last against the dc
       bench). The sizing found the R1 failure again on the filter (-21 mV
       at slow and cold with nfet_01v8 in the photoreceptor), so the
       photoreceptor uses nfet_01v8_lvt (doc/sizing.md). tail_ratio row:
       ab_pair (pixel issue). Slow and cold bench runs: crossings study.
   * - R2
     - At 85 C one drain junction leaks 0.4 to 1.2 pA, the size of the
       lowest tau bias, so tau_error fails at hot.
     - high
     - Leakage-aware prediction, matched master drain, long and narrow tail
       and mirror devices, lowest IBTAU chosen at hot.
     - Characterisation measures junction leakage per um2 and per um and
       the zero-gate channel current at every corner, and the tau
       prediction subtracts the master's and the tail node's junctions:
       tests predict-tau-2, predict-tau-3 and predict-tau-3b (against C 2
       UT / (kappa I) with and without leakage), characterise-figures-2.
       The tau bench ran at 85 C and 5 pA first: the old split mirror's n+
       junctions starved its diode side (tau 27 ms against 15 ms). The
       mirror is now 1 um wide and a tied-off dummy copies the tail node's
       junctions onto the master's drain (doc/lpf.md), which leaves 5.8% of
       the lowest IBTAU to leakage at hot. On the dense layouts of the
       tiler issue (RC extraction, 2026-12-21) lpf tau_error was at most
       7.2% (4.9% at hot and 5 pA, 10.8% before), and with the light
       shield it is 8.8% at ff and 5.2% at hot (3.6% at hot and 5 pA),
       and the mim_halved fault is caught by tau_error in
       ``signoff run signoff/lpf.toml``. The ota's
       gm_error at hot and 5 pA rose from 3.6% to 13.6%, because the dense
       tail and bias nodes are no longer the per-device sources and drains
       that the prediction counted. The gm and tau predictions now take
       those junctions from a flat extraction of the drawn ota (tests
       junctions-match-1 to junctions-match-9, predict-drawn-1 to
       predict-drawn-7, bench-drawn-1), and on 2026-12-21 gm_error at hot
       and 5 pA is 1.5% and lpf tau_error at hot at most 8.0% (doc/sizing.md).
       As drawn, the tail node's junctions leak more than the bias node's at
       hot, which leaves 21% of the lowest IBTAU to leakage, over the
       sizing's 20% aim; the extraction also leaves one 0.53 um2 piece of the
       dummy in no device terminal (doc/sizing.md).
   * - R3
     - A bias voltage cannot hold tau_a across corners (10 us at hot).
     - high
     - IBADAPT through a replica whose source is Vprout, which follows
       Vfb; one element unit in a well on Vprout, its gate from four
       replica units (doc/photoreceptor.md).
     - photoreceptor rows adapt_dim, adapt_bright and adapt_light_ratio
       at every corner on the extracted layout: tau_a 3.99 to 10.87 ms,
       light ratio at most 1.042 (``signoff run
       signoff/photoreceptor.toml`` in ``make test``, 2026-12-21). The
       tool predicts tau_a per corner at 100 pA and 1 nA and stops when one
       IBADAPT misses a row (tests photoreceptor-check-1 to -6); the
       element alone in an .ac run agrees with the prediction at tt within
       20% (bench-element-1). tau_a in the motion prediction comes with
       the motion unit.
   * - R4
     - The kit's ss and ff sections carry typical capacitance, so tau would
       be 17% low at ss.
     - medium
     - Corner model sets built from the locked corners. The MiM unit is
       compared with a ``signoff sim`` run at ss and ff.
     - Each corner's deck swaps in the corner's resistor and capacitor
       files: tests characterise-models-1 and characterise-models-2. The
       unit is 40.2 fF at ss and 29.3 fF at ff (size-mim-1), and agrees
       with ``signoff sim`` of benches/mim_unit.sp within 1% at both
       (size-mim-ss, size-mim-ff).
   * - R5
     - Rule capm.10 forbids MiM over devices, and the deck that signoff runs
       does not check it.
     - high
     - MiM arrays over field or metal 2 only, an own KLayout capm.10 check
       with a 'tool:' row, and the area row held on ab_pixel.
     - The filter's MiM array sits under the ota over field, with a
       0.72 um ring of metal 3 and no junction under it (doc/lpf.md).
       tool/check_capm10.py reports every nwell, diff, tap, poly, li1 or
       met1 edge inside capm or on its outline, and ``make test`` runs it
       on every built cell (``make check-capm10``: the filter's 29
       capacitors have no edge under them, 2026-12-21). The row
       ``capm10:drc`` in signoff/pending holds the 'tool:' reason. Tests
       capm10-1 to capm10-10 and capm10-input-1 to capm10-input-7, a hand
       count of 8 edges (capm10-7), and capm10-magic-1, where Magic's DRC
       reports nothing on a poly edge under capm that the own check
       reports (Magic's rules have no capm.10). The area row on ab_pixel
       comes with the pixel issue.
   * - R6
     - CI would take about 95 CPU minutes with one run a figure.
     - medium
     - One deck per bench, shared ``at`` values, short transients.
     - The ota's whole sign-off run takes about 8 s on 8 cores. CI time on
       2 cores is recorded in each closing note.
   * - R7
     - With equal time constants the O_STF peak is at omega tau = sqrt(3),
       not 1.
     - medium
     - The theory step finds the peaks numerically and uses A.11.
     - tests/theory.test finds sqrt 3 with equal time constants, 1 with
       h1 = 1, pi/2 in space and the 4/pi ratio numerically; the
       discrepancies with the reference paper are in doc/theory.md.
   * - R8
     - A 5-transistor follower has 2.2 to 4.3 mV of systematic offset at the
       photoreceptor's levels, because its mirror drains sit about 0.5 V
       apart.
     - medium
     - The ota equalises the drain voltages that set the branch currents.
       Each input is a split-length chain (two 2/20 devices and a 4/1 device
       on top, gates joined), and the mirror is split-length too (two 1/20
       segments below a 1/1). The long devices see nearly equal drain
       voltages on both sides, whatever the common mode.
     - ota offset row at 0.4, 0.7 and 1.0 V, every corner: worst 0.64 mV at
       hot, 1.0 V on the extracted netlist (``signoff run
       signoff/ota.toml``, 2026-12-20, with the filter issue's mirror).
   * - R9
     - The photodiode's dark current at 85 C reaches 58 pA and eats a
       grating at 100 pA.
     - medium
     - Benches run at 1 nA; the crossings study repeats at 100 pA.
     - The characterisation reads the dark current of the 10 x 10 um
       photodiode at every corner (58.0 pA at hot), and the gain
       prediction takes its share of the light (test
       photoreceptor-gain-4). The photoreceptor's swing row holds at hot
       with 71.1 mV at 1 nA (doc/photoreceptor.md). The motion rows at
       100 pA come with the crossings study.
   * - R10
     - The 180 ms stretch needs 0.3 pA, below the master's own leakage at
       hot.
     - low
     - Attempted only where tau_error holds.
     - No setting reaches 180 ms with tau_error holding at hot: at 0.4 pA
       the master's drain and dummy leak more than the pin current at 85 C,
       and the sizing refuses the setting. Hand runs on the extracted
       filter at 0.4 pA read 182 ms at tt, 149 ms at cold and an
       uncontrolled 100 ms at hot (doc/lpf.md). tau_long_180 stays printed
       as unmet at 12.8 ms.

Tail headroom of the ota
------------------------

The dc bench runs the ota as a follower at 79 pA (the nominal setting) and
prints the tail's share of the master's current and the tail's drain-source
voltage. The tail current is the supply current less the pin current and less
the supply current with the bias off, so the well leakage at hot is not counted
as tail current. The figures below come from ``signoff run signoff/ota.toml``
on the extracted netlist, run on 2026-12-20 with the filter issue's ota (2/16
master and tail, dummy on the master).

.. list-table:: tail_ratio (tail current over master current) and tail headroom in mV
   :header-rows: 1

   * - Corner
     - 0.4 V
     - 0.7 V
     - 1.0 V
   * - tt
     - 1.003, 958
     - 1.000, 707
     - 0.997, 460
   * - ss
     - 1.000, 734
     - 0.997, 487
     - 0.992, 245
   * - ff
     - 1.005, 1185
     - 1.002, 930
     - 1.000, 680
   * - hot
     - 0.987, 1062
     - 0.984, 811
     - 0.982, 565
   * - cold
     - 0.999, 833
     - 0.996, 582
     - 0.991, 336

The least headroom is 245 mV at ss and 1.0 V, far above 4 UT + 50 mV (153 mV at
27 C). The slow-and-cold crossing (1.62 V, -40 C) is not a locked corner and
was not run for the ota. It belongs to the crossings study.

The ota at its lowest bias
--------------------------

The gain bench also runs the ota at the lowest setting of the filter's range.
With the first ota (split mirror of 2/20 under 4/1, no dummy) and 4 pA, the
gain at hot on the extracted netlist was 42.4 dB and gm was 25 pS against 49 pS
on the schematic, and a probe of the offset at 4 pA gave -50 to -56 mV at hot,
because the drain junctions leaked a large part of each 2 pA branch. With the
narrow mirror and the dummy of the filter issue the gain at hot and 5 pA is
44.8 dB and gm_error 3.3% (``signoff run signoff/ota.toml``, 2026-12-20). The
follower's offset at 5 pA, from plain ngspice runs of the dc bench's extracted
netlists with the bias changed in a copy of the deck (not a committed bench), is -2.0, -2.7
and -3.7 mV at hot for 0.4, 0.7 and 1.0 V, and below 0.9 mV at tt and cold.
The offset row is judged at the nominal setting, so this fails no row. The
remaining offset at hot comes from the p+ junctions along each input chain.
The dense tiler keeps each chain's inner node without a contact on one side
only, because the ABBA order splits the other side's segments, and these
low-bias probes were not repeated on the dense ota.

Cases of the second review
--------------------------

The second review read the plan and the specification without simulating.
None of its four cases touches the ota, and only S1 could be shown with a
probe before its block exists. Each case that holds for the plan is
entered below, with the rule it sets for the block it touches. The pixel
pair is listed as a whole in signoff/pending (``ab_pair:*``), and only
'tool:' rows may be added there, so its cases have no rows of their own
yet. The rectifier's case S3 is taken up in the section after the table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - What fails
     - Rule for the block
   * - S1
     - One IBADAPT replica at the array edge follows one Vfb. Two pixels whose
       photocurrents differ by 10 times have Vfb levels about 85 mV apart,
       so their adaptation currents and tau_a differ by about 10 times. A
       probe run (benches/probes/adapt_share.sp, tt, 27 C) of two nfet_01v8
       elements on one gate with sources 85 mV apart gave a current ratio of
       17.
     - ab_pair: each photoreceptor has its own replica that follows its own
       Vfb and receives IBADAPT as a current. Its area is counted in the
       ab_pixel budget. A motion run with 1 nA and 100 pA on the two
       photodiodes is added to the pixel's benches. The photoreceptor block
       holds its replica in its core leaf, with its source on its own
       VPROUT (193.0 um2 for the whole core, doc/photoreceptor.md); the
       two-pixel run comes with the pair.
   * - S2
     - orthogonal_ok counts a signed orthogonal mean at or below 0.30 of the
       preferred mean, so a large negative orthogonal output passes.
     - ab_pair: the motion bench prints orthogonal_ok as 1 only when the
       preferred mean is above 0 and the magnitude of the orthogonal mean is
       at most orthogonal_limit times it. The bench's figure gets a test
       with a large negative orthogonal mean.
   * - S3
     - The rectifier's rows specify only its input current. At hot the
       low-threshold pair's sources sit below about 0.82 V, so a rectifier
       whose input rests near 0.9 V gets no positive current in the pixel.
     - rectifier: ``retina size`` states, for each corner, the input-voltage
       range that the pair and mirror can drive, and the rectifier bench
       drives its input through that pair and mirror. photoreceptor: its dc
       bench prints the adapted Vprout and Vfb at 100 pA and 1 nA at every
       corner, 0.452 V (hot, 100 pA) to 0.806 V (cold, 1 nA), which bound
       the pairs' inputs with the swing (doc/photoreceptor.md).
   * - S4
     - A pixel inside a row drives two motion units, twice the load of the
       signed-off pair, so tau rises by about 11% and the Vfb array sees
       0.24 pF more.
     - ab_pair: the predictions include this load, the end pixels get dummy
       pair inputs so every load matches, and an extracted three-pixel row is
       simulated with its middle pixel held to the pair's limits.

The rectifier against S3
------------------------

``retina size`` now states the drive range of the rectifier's input at every
corner and the crossing, and stops when the diode chain's level at IBDIFF
lies over it (doc/rectifier.md). At 85 C the range is 123 to 582 mV since
the mismatch issue (123 to 470 mV before it). A three-transistor rectifier
whose diode must be starved to a few picoamperes spans about 300 mV there
and does not fit, so the chains are switched off in the negative half. The
dc bench drives IN through a pair half and the single-ending mirror from
the database's sizes. With the half's own device data the tool's pair
source lies within 1.1 mV of a plain ngspice run at 27 and 85 C (test
rectifier-range-8); the 2/20 reference data had put it 75 mV low at 85 C.

Rectifier rows for the crossings study
--------------------------------------

The rectifier holds no MiM unit, so the passive crossings (low capacitance
against slow transistors and high against fast) move only its 115 fF of
wiring and need no run. Its shortest bench is the dc deck. The study needs:

* gain_error and symmetry at plus and minus 0.1 nA at fast and hot, 1.62 V.
  Junction leakage on IN sets both at 85 C (3.3% and 2.7% at tt and 85 C),
  and off-current through the switches and the pass device adds to it with
  fast devices.
* the drive range and the diode's level at IBDIFF at fast and hot, 1.62 V,
  where the photoreceptor's level and with it the pair's source sit lowest.
  The input's dip during a crossing into the negative half (77 mV for about
  30 us at 85 C) is the place to look with the transient deck.
* rectified_mean at slow and cold, 1.62 V, where the chains are slowest and
  the input's range is highest (387 mV for negative currents at cold).
* symmetry_mc is drawn at tt only by its row. In weak inversion the copy's
  spread is the threshold mismatch over n UT, which the supply does not
  move, so we list no crossing run for it.

Findings of the mismatch review
-------------------------------

The third review read the plan and the change that characterises mismatch
from the kit and resizes every block to it. The figures of this section come
from ``make devices``, ``signoff run`` and ``make mc`` of 2026-12-21
(doc/sizing.md).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At the kit's nfet_01v8 figure one 1/20 rectifier segment holds the
       target alone, so a count-based sizing returns one segment, and
       ``retina plan`` stops on the template's expect of two.
     - high
     - The sizing changes lengths and keeps the segment counts that the
       templates expect (two for the ota's mirror and for each rectifier
       chain). No count changed, so no template, expect line or fault patch
       changed.
     - The rectifier chains went from 1/20 to 1/8 and the ota's mirror from
       1/20 to 1/12, both with two segments: tests size-ota-1,
       rectifier-size-1 and rectifier-plan-1, every plan built in CI, and
       the rectifier_mirror fault still caught by symmetry (8.6 to 12.5%).
   * - M2
     - At today's density the pixel does not add up: MiM 1350, ota 1430 and
       four rectifiers 2540 um2 make 5320 um2 before the pair halves,
       mirrors and photoreceptor.
     - high
     - Projection from the new gate areas, and budget lines restated from it
       and the dense tiler's density before the motion unit is filed.
     - The resized gate areas are 220 um2 for the ota and 55 um2 for a
       rectifier (316 and 103 before). With the photoreceptor core at about
       50 um2 and the motion unit at about 1150 um2 (sixteen 30 um2 pair
       halves, 7.75/1 dummies, four 2/16 tails, four single-ending mirrors
       and the summing mirror drawn like the rectifier chains, four
       rectifiers and the masters, none of it sized or drawn yet), the
       pixel holds about 1420 um2 of gate (about 1940 um2 with the earlier
       sizes). At today's drawn density (5.6 um2 of box per um2 of gate for
       the ota, 10.5 for the rectifier) that is about 9000 um2 before the
       MiM array and routing, so about 11000 um2 in all. At a box of twice
       the gate area it is about 2830 um2, which with the 1350 um2 array
       and 650 um2 of routing makes about 4830 um2 against 5000. The tiler
       issue must therefore reach about twice the gate area in box, and
       ``retina area`` there restates the budgets. The dense tiler drew the
       ota at 3.1 um2 of box per um2 of gate and the rectifier at 7.5
       (doc/area.md), short of the factor of 2 this projection needs.
   * - M3
     - One figure per size cannot describe subthreshold matching, because a
       pair's spread is kappa dVT / UT and moves with the inversion level.
     - medium
     - The spread of a pair's current ratio is measured at every drawn size
       and at currents from 3.2 pA to 10 nA, stored by size and current, and
       compared with the model card's vth0 term.
     - ``retina mismatch`` and its check of every spread against the model
       card (0.80 to 1.19 of it): tests mismatch-check-1 to
       mismatch-check-5, mismatch-card-1 to mismatch-card-11,
       mismatch-spread-1 to mismatch-spread-6 and mismatch-collect-1 to
       mismatch-collect-9.
   * - M4
     - The kit's subthreshold mismatch set (corners/tt/subvtmm.spice) would
       widen the pfet_01v8 figure to 8.856 mV um.
     - ruled out
     - No change. That set belongs to the older model set under
       libs.tech/ngspice, and signoff and the tool both load the combined
       continuous models, whose per-instance terms are vth0 and tox only.
     - The tool reads its figures from the section tt_mm of the combined
       library (test mismatch-card-1), and the measured tau spread agrees
       with them (3.31% predicted against 3.56% over 300 samples).
   * - M5
     - A check within 25% accepts a prediction at 0.75 of the figure, and a
       comparison of a pair with the same pair in signoff sim passes a slip
       of sqrt 2 between pair and device conventions.
     - medium
     - Each prediction must be at least 0.75 of the 40-sample figure in CI,
       ``make mc`` prints its ratio to the 300-sample figure (at least
       0.92), and a test derives a row figure from the stored device figure
       by hand.
     - ``retina predicted`` in ``make test`` (ratios 0.91 to 0.94) and
       ``retina mc`` in ``make mc`` (0.93 to 0.95): tests mc-predicted-1 to
       mc-predicted-17 and mc-run-1 to mc-run-12. The hand derivations are
       size-ota-6 and rectifier-size-7, and mismatch-chain-2 compares the
       rectifier chains' hand figure with a plain Monte Carlo run, which a
       slip of sqrt 2 would put 41% off.


Findings of the pixel review
----------------------------

The fourth review read the plan for the pixel pair. Its findings P1, P3
and P4 concern the photoreceptor and are covered by its block, P2 by the
dense tiler and P5 by the light shield.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P2
     - The leaf budgets added up to about 5440 um2 against the 5000 um2
       pixel, so every leaf could meet its budget while the binding row
       failed.
     - high
     - Budgets set from 5000 um2 downward in plan/area.tcl, each block
       plan carrying its own and its leaves' budgets, and ``retina area``
       failing when the pixel's lines add up to more than 5000 um2.
     - Tests area-table-1 to area-table-9 (exactly 5000 passes, 5000.005
       and 5001 fail, a missing line fails) and area-line-4 (a line and
       its block disagreeing). ``make test`` runs ``retina area`` on the
       built blocks and compares each box with signoff's cell area (0.000%
       apart on 2026-12-21). The ota could not reach its 300 um2 line
       without failing offset_mc (10.12 mV with 2/8 segments), so its line
       holds its best figure, 630 um2, and the motion unit's line is
       2170 um2. Four rectifiers (414 um2 each) and four doubled pairs
       (561 um2 each) drawn today would fill about 3900 um2 of that line,
       so the pixel row is not expected to hold at this density
       (doc/area.md). pixel_area_um2 on ab_pair comes with the pixel
       issue.
   * - P1
     - With one 35 fF coupling unit, 3 ms allows the element about 0.3 pA
       at 85 C, and an n+ terminal on Vfb leaks 0.43 pA.
     - high
     - A pfet element in a well on Vprout, one unit, sharing its one p+
       diffusion on Vfb with the expansive device; nothing else on Vfb
       has a junction. An 85 C probe came before the drawing and found a
       second limit: near zero bias that p+ junction conducts its
       saturation current over UT, about as much as the element, and a
       series chain puts its inner nodes' junctions across the element
       (1.6 ms in an exploratory probe, not kept; benches/probes/photoreceptor_hot.sp
       keeps the currents). The characterisation measures the saturation
       current at 10 mV of reverse bias, and the tool counts it.
     - adapt_dim and adapt_bright at hot on the extracted layout, 4.04
       and 3.99 ms, and dc_offset at hot, 3 and 34 nV (``make test``,
       2026-12-21). Tests photoreceptor-tau-2 and photoreceptor-saturation-1
       to -3. The element alone at hot in an .ac run reads 2.87 ms against
       the tool's 4.13 ms (bench-element-3, a listed miss), because the tool
       counts the replica node's and VFB's junctions at their saturation
       currents.
   * - P3
     - An element that saturates at IBADAPT slews Vfb after power-up and a
       tenfold brightening (1.3 s and 220 ms).
     - medium
     - An expansive device between Vprout and Vfb, gated one follower Vgs
       under Vfb, off at zero bias and expansive both ways; the element
       itself is expansive when Vfb is above Vprout.
     - recovery at every corner on the layout, at most 51.9 ms (cold); the
       adapt bench starts from 0 V and prints startup_ms, 14.4 to 64.0 ms
       (``make test``, 2026-12-21).
   * - P4
     - Without the pixel's load the photoreceptor would be signed off at the
       wrong gain and bandwidth.
     - medium
     - The benches load VPROUT and VFB with the pixel's gates from the
       database (subcircuit pixel_load of build/sizing/ab_pixel.sp: four
       doubled pairs against VPROUT and the filter's output, and the
       filter's input). The prediction counts the halves' weak-inversion
       gate capacitance, which the characterisation measures, and the part
       of it that the pairs' tails couple to Vprout. IBPR is 15 nA.
     - swing, gain_error and bandwidth rows at every corner with the load:
       gain_error at most 15.1%, bandwidth at least 6.4 kHz at 100 pA
       (``make test``, 2026-12-21); tests bench-load-1 to bench-load-3 and
       photoreceptor-gain-1 (the gain by hand with the load counted).
   * - P5
     - The dense tiler closed the area before the capm.11 rings were drawn,
       and the coverage check's photodiode branches had neither a test
       case nor a block with a photodiode.
     - medium
     - The tiler draws the shield with the rings: a MiM array on VSS is
       joined to the shield by a frame out to its box, and one on another
       net must hold 1.34 um from capm to its box edge. The shield issue
       adds photodiode cases. The photoreceptor issue runs the shield and
       capm.10 checks on its block in CI.
     - Tests tiler-shield-1 to tiler-shield-10 (a plate on another net one
       grid step short of capm.11 reach fails, on the west and the north)
       and shield-photodiode-1 to shield-photodiode-8 (a parent diffusion
       across the photodiode's edge, metal 3 one grid step into the
       opening, a stray metal 1 of the photodiode, the cathode contact).
       ``make check-shield`` reports 100% coverage on the ota, the filter,
       the rectifier and the doubled pair (doc/shield.md, 2026-12-21), and
       on the photoreceptor block with its photodiode (118.0 um2 of
       junction outside it, 100% covered), where ``make check-capm10``
       finds no edge under its 16 capacitors. The shield's cost in area and
       wiring capacitance is in doc/shield.md.
