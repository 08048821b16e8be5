# Theory step

Before the sizing uses a tuning formula, the tool re-derives it from the signals of the Adelson-Bergen and Hassenstein-Reichardt units in the appendix of "Analog VLSI Implementation of Spatio-Temporal Frequency Tuned Visual Motion Algorithms". The code is tool/lib/theory.tcl (namespace `::retina::theory`, plain Tcl 8.6) and its tests are tests/theory.test.

## What it computes

`signals` builds S11, S12, S21 and S22 of the paper's appendix (A.4 to A.7) at one instant. `numeric_mean` samples them uniformly over one whole period (4096 points by default) and averages either O_HR = S21 S12 - S11 S22 (A.14) or the absolute-value output O_AB (A.9). `ostf` and `ab_mean` are the closed forms A.15 and A.11. `filters` gives h1 and phi1 of a first-order high-pass of time constant tau_a (or h1 = 1, phi1 = 0 for `none`) and h2 and phi2 of a first-order low-pass of time constant tau, with phi2 negative. `tuning` evaluates O_STF or A.11 at one temporal frequency, with phis = pi/2 unless given.

`peak` finds the temporal frequency of the greatest response by a log sweep of 24 points a decade, from 1e-3 over the longer time constant to 1e3 over the shorter one, and then 100 golden-section steps in ln(omega) between the neighbours of the best point. `spatial_peak` sweeps phis over 179 points inside (0, pi) and refines in the same way. Both fail when the greatest value sits at an end of the sweep or is not above 0, because such a sweep cannot tell where the peak is. `check` runs the whole re-derivation and returns its figures as a dict.

C, h1 and h2 are magnitudes and must be at least 0, omega must be at least 0, tau must be above 0 and tau_a at least 0 (above 0 for the peak finders, whose curve is flat at tau_a = 0). The direction of motion is carried by the sign of phis. Any argument that breaks these rules, is not a finite number, or names an unknown form raises an error with the code {RETINA THEORY} and a message naming the argument.

## Results

Every figure below comes from the `check` proc; the tests in tests/theory.test, run by `tclsh tests/all.tcl`, check the same quantities against closed forms where one exists and against the plan's ranges otherwise. Frequencies are given as omega tau.

| figure | value | source |
|---|---|---|
| sampled O_HR against A.15, largest relative gap over four parameter sets | 6.9e-14 | `check` hr_rel_error |
| sampled O_AB mean over A.11, four parameter sets | 1.2732391 to 1.2732396 (4/pi = 1.2732395) | `check` ab_ratios |
| largest relative gap of that ratio to 4/pi, 4096 and 16384 samples | 3.5e-7 and 4.8e-8 | `check` ab_ratio_rel_error, ab_ratio_rel_error_4x |
| that gap over the sampling error bound of a rectified sine | 0.41 | `check` ab_error_over_sampling_bound |
| spatial peak of O_STF and of A.11 (tau_a = 10 tau, omega tau = 1) | 1.5707963 both (pi/2) | `check` spatial_peak_stf, spatial_peak_ab |
| temporal peak of O_STF, h1 = 1 | 1.0000000 | `check` peak_stf_h1_one |
| temporal peak of O_STF, tau_a = tau | 1.7320508 (sqrt 3) | `check` peak_stf_equal |
| temporal peak of O_STF, tau_a = 10 tau | 1.0193 | `check` peak_stf_tau_a_10 |
| temporal peak of A.11, h1 = 1 | 1.2247449 (sqrt(3/2)) | `check` peak_ab_h1_one |
| temporal peak of A.11, tau_a = tau | 1.5742 | `check` peak_ab_equal |
| temporal peak of A.11, tau_a = 10 tau | 1.2317 | `check` peak_ab_tau_a_10 |
| greatest gap of O_STF and A.11, each over its own peak, tau_a = 10 tau | 10.3% of the peak, at omega tau = 0.51 | `check` shape_gap_tau_a_10 |
| the same gap, h1 = 1 | 11.6%, at omega tau = 0.46 | `check` shape_gap_h1_one |
| the same gap, tau_a = tau | 13.2%, at omega tau = 0.56 | `check` shape_gap_equal |
| peaks with both time constants at 180 ms (the paper's Fig. 9) | O_STF 1.53 Hz, A.11 1.39 Hz | `check` fig9_peak_hz_stf, fig9_peak_hz_ab |

The gaps come from a sweep of 1201 points from omega tau = 1e-3 to 1e3 at phis = pi/2. The design case, tau_a = 10 tau, is at the low end of the plan's 10 to 13%, and equal time constants are slightly above it. We therefore keep A.11 for the AB prediction and for the bench frequencies, as the plan says: O_STF puts the design's peak at 1.02 / tau against 1.23 / tau for A.11, and its curve differs by up to a tenth of the peak.

For O_STF with unequal time constants the peak solves 3 - 2y^2/(1+y^2) - 2x^2/(1+x^2) = 0 with x = omega tau and y = omega tau_a, which gives omega^2 = ((a + b) + sqrt(a^2 + 14ab + b^2)) / (2ab) with a = tau_a^2 and b = tau^2. The tests compare `peak` with this form in both orders of the two time constants. For A.11 with h1 = 1 and phis = pi/2 the squared response is (2u + 4 - 2 sqrt(u^2 + 4)) / (1 + u) with u = (omega tau)^2, whose derivative vanishes at u = 3/2; the numeric peak agrees with sqrt(3/2) to eight digits.

## Discrepancies with the reference paper

(a) Section II-A states after eq. (4) that the temporal peak of O_STF is at omega_t = 1/tau when both filters are first order with time constant tau. This holds only for h1 = 1, that is without the high-pass filter. With equal high-pass and low-pass time constants, h1^2 h2 sin(-phi2) = x^3 / (1 + x^2)^2 with x = omega tau, whose derivative vanishes at x^2 = 3, so the peak is at omega tau = sqrt 3. `peak` finds 1.7320508. The paper's own Fig. 9 (Section V) uses 180 ms for both filters to match sensors tuned to peak at 1.4 Hz (Section IV-A); there O_STF peaks at 1.53 Hz and A.11 at 1.39 Hz, so the figure fits the A.11 form with equal time constants and not the statement omega_t = 1/tau.

(b) Eq. (9) of Section II-D writes h2(omega_t2)^2 where eq. (8) and A.15 have h1 squared. We take this as a misprint: with h2 cubed the second grating's mean would not be O_STF of that grating, and eq. (10) would not follow. The tool uses h1^2 h2 for every grating.

(c) A.11 in Section I of the appendix is the mean of O_AB under the approximation A.10, which replaces the mean 2A/pi of |A sin| by A/2. Each absolute value in A.9 holds one sinusoid whose amplitude is the square root that A.11 uses, so the exact mean of A.9 over any whole number of periods is 4/pi times A.11, with no other difference, for every parameter set with C and h1 at least 0 at which A.11 is not zero. Where A.11 is zero (phis = 0 or pi, phi2 = 0, h2 = 0, or C or h1 zero) the exact mean is zero too and the ratio is undefined; `check` returns both as 0 at phis = 0. The factor is only close, not exact, when the average does not span whole periods (a bench that stops mid-period) and when the differential pairs saturate (A.8), which A.11 leaves out. Our sampled averages differ from 4/pi by at most 3.5e-7 with 4096 samples, 0.41 of the bound set by sampling a rectified sine, and the difference falls to 4.8e-8 with four times the samples, so the sampling is its only source. A negative C h1 would flip the sign of A.11 but not of the exact mean, which is why the tool rejects negative magnitudes.
