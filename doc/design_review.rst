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
       tests predict-tau-2 and predict-tau-3 (against C 2 UT / (kappa I)
       with and without leakage), characterise-figures-2. The sizing
       finds node leakage at 51% of the lowest IBTAU at hot, against 20%,
       and the ota's gm_error row fails at hot and 5 pA (38.5%), so the
       finding stays open for the low-pass filter issue.
   * - R3
     - A bias voltage cannot hold tau_a across corners (10 us at hot).
     - high
     - IBADAPT through a replica that follows Vfb.
     - Not covered yet (pixel issue).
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
     - Not covered yet (tiler issue for the check, low-pass filter issue for
       the placement).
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
       on top, gates joined), and the mirror is split-length too (2/20 below
       a 4/1). The long devices see nearly equal drain voltages on both
       sides, whatever the common mode.
     - ota offset row at 0.4, 0.7 and 1.0 V, every corner: worst 0.54 mV at
       hot, 1.0 V on the extracted netlist (``signoff run
       signoff/ota.toml``).
   * - R9
     - The photodiode's dark current at 85 C reaches 58 pA and eats a
       grating at 100 pA.
     - medium
     - Benches run at 1 nA; the crossings study repeats at 100 pA.
     - Not covered yet (crossings study).
   * - R10
     - The 180 ms stretch needs 0.3 pA, below the master's own leakage at
       hot.
     - low
     - Attempted only where tau_error holds.
     - Not covered yet (low-pass filter issue).

Tail headroom of the ota
------------------------

The dc bench runs the ota as a follower at 74 pA (the 1 ms setting) and prints
the tail's share of the master's current and the tail's drain-source voltage.
The tail current is the supply current less the pin current and less the
supply current with the bias off, so the well leakage at hot is not counted as
tail current. The figures below come from ``signoff sim signoff/ota.toml dc
--samples 0`` on the extracted netlist, run on 2026-12-20.

.. list-table:: tail_ratio (tail current over master current) and tail headroom in mV
   :header-rows: 1

   * - Corner
     - 0.4 V
     - 0.7 V
     - 1.0 V
   * - tt
     - 1.006, 960
     - 1.001, 709
     - 0.995, 462
   * - ss
     - 1.001, 736
     - 0.995, 489
     - 0.988, 247
   * - ff
     - 1.011, 1187
     - 1.005, 932
     - 1.000, 682
   * - hot
     - 1.004, 1064
     - 0.999, 813
     - 0.994, 567
   * - cold
     - 1.000, 835
     - 0.993, 584
     - 0.985, 338

The least headroom is 247 mV at ss and 1.0 V, far above 4 UT + 50 mV (153 mV at
27 C). The slow-and-cold crossing (1.62 V, -40 C) is not a locked corner and
was not run for the ota. It belongs to the crossings study.

Open finding of the ota at its lowest bias
------------------------------------------

The gain bench also runs the ota at 4 pA, the low end of the filter's planned
bias range. At hot on the extracted netlist the gain is 42.4 dB (the row asks
for 40) and gm is 25 pS against 49 pS on the schematic, because the drain
junctions leak a large part of each 2 pA branch current. A probe run of the
offset bench at 4 pA (the bench itself runs at 74 pA) gave -50 to -56 mV of
offset at hot and below 0.6 mV at tt and cold. The offset row names no bias,
and the ota judges it at the 1 ms setting like the noise row, so this does not
fail a row. It is the R2 effect in the ota itself. A probe of the extracted
netlist at hot and 4 pA showed why: every p+ diffusion of the input chains
takes current from the well at VDD, so the branch currents grow along each
chain (0.83 pA at the tail end of the INP chain, 1.45 pA at its drain) and the
two sides no longer match. With the junction areas removed from the same
netlist the offset was -4.2 mV. The low-pass filter issue must choose the
lowest bias with this in view, and the tiler issue can halve the internal
junctions by drawing each chain on one shared diffusion.

Cases of the second review
--------------------------

The second review read the plan and the specification without simulating.
None of its four cases touches the ota, and only S1 could be shown with a
probe before its block exists. Each case that holds for the plan is
entered below, with the rule it sets for the block that is not built yet.
Those blocks are listed as a whole in signoff/pending (``ab_pair:*`` and
``rectifier:*``), and only 'tool:' rows may be added there, so the cases have no
rows of their own yet.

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
       photodiodes is added to the pixel's benches.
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
       drives its input through that pair and mirror.
   * - S4
     - A pixel inside a row drives two motion units, twice the load of the
       signed-off pair, so tau rises by about 11% and the Vfb array sees
       0.24 pF more.
     - ab_pair: the predictions include this load, the end pixels get dummy
       pair inputs so every load matches, and an extracted three-pixel row is
       simulated with its middle pixel held to the pair's limits.
