package require tcltest 2
namespace import -force ::tcltest::*
source [file join $::root tool lib theory.tcl]

set pi [expr {acos(-1.0)}]

# 1 when a and b agree within the relative tolerance, else both values.
proc near {a b tolerance} {
    if {abs($a - $b) <= $tolerance * abs($b)} {
        return 1
    }
    return "$a is not within $tolerance of $b"
}

# CLOSED FORMS AGAINST THE SAMPLED SIGNALS

test theory-hr-1 {A.15 equals the sampled mean of O_HR, aligned phases} -body {
    near [::retina::theory::numeric_mean hr 1 1 1 0 [expr {-$pi / 4}] [expr {$pi / 2}]] \
        [::retina::theory::ostf 1 1 1 [expr {-$pi / 4}] [expr {$pi / 2}]] 1e-6
} -result 1

test theory-hr-2 {A.15 equals the sampled mean of O_HR, small contrast} -body {
    near [::retina::theory::numeric_mean hr 0.1 0.7 0.3 0.4 -1.2 1.0] \
        [::retina::theory::ostf 0.1 0.7 0.3 -1.2 1.0] 1e-6
} -result 1

test theory-hr-3 {A.15 equals the sampled mean of O_HR, phis past pi/2} -body {
    near [::retina::theory::numeric_mean hr 0.5 0.2 0.9 1.1 -0.3 2.5] \
        [::retina::theory::ostf 0.5 0.2 0.9 -0.3 2.5] 1e-6
} -result 1

test theory-ratio-1 {the sampled absolute-value mean is 4/pi times A.11} -body {
    near [expr {[::retina::theory::numeric_mean ab 0.1 0.7 0.3 0.4 -1.2 1.0]
                / [::retina::theory::ab_mean 0.1 0.7 0.3 -1.2 1.0]}] [expr {4 / $pi}] 1e-5
} -result 1

test theory-ratio-2 {the 4/pi ratio holds with phis negative} -body {
    near [expr {[::retina::theory::numeric_mean ab 0.3 0.9 0.6 -0.7 -0.9 -1.3]
                / [::retina::theory::ab_mean 0.3 0.9 0.6 -0.9 -1.3]}] [expr {4 / $pi}] 1e-5
} -result 1

# COMPARISONS WITH CLOSED ARITHMETIC

test theory-arith-ab {A.11 at h2 = 1, phi2 = -pi/4, phis = pi/2, h1 = C = 1} -body {
    # cos(phi2 - phis) = -sqrt(2)/2 and cos(phi2 + phis) = sqrt(2)/2, so the
    # four roots are sqrt(2 + sqrt 2), -sqrt(2 - sqrt 2), sqrt(2 + sqrt 2),
    # -sqrt(2 - sqrt 2), and A.11 = (sqrt(2 + sqrt 2) - sqrt(2 - sqrt 2)) / 2,
    # about 0.5412.
    near [::retina::theory::ab_mean 1 1 1 [expr {-$pi / 4}] [expr {$pi / 2}]] \
        [expr {(sqrt(2 + sqrt(2)) - sqrt(2 - sqrt(2))) / 2}] 1e-12
} -result 1

test theory-arith-stf {O_STF at the same point is sqrt(2)/8} -body {
    # -(1/4) * sin(pi/2) * 1 * 1 * sin(-pi/4) = sqrt(2)/8
    near [::retina::theory::ostf 1 1 1 [expr {-$pi / 4}] [expr {$pi / 2}]] \
        [expr {sqrt(2) / 8}] 1e-12
} -result 1

test theory-arith-filters {both filters at omega tau = omega tau_a = 1} -body {
    # h1 = h2 = 1/sqrt(2), phi1 = pi/2 - pi/4, phi2 = -pi/4
    set f [::retina::theory::filters 2.0 0.5 0.5]
    list [near [dict get $f h1] [expr {1 / sqrt(2)}] 1e-12] \
        [near [dict get $f phi1] [expr {$pi / 4}] 1e-12] \
        [near [dict get $f h2] [expr {1 / sqrt(2)}] 1e-12] \
        [near [dict get $f phi2] [expr {-$pi / 4}] 1e-12]
} -result {1 1 1 1}

test theory-arith-gap {normalised A.11 at omega tau = 1 with h1 = 1} -body {
    # With h1 = 1 and phis = pi/2, A.11 = (sqrt(x^2+2x+2) - sqrt(x^2-2x+2))
    # / (2 sqrt(1+x^2)), x = omega tau: (sqrt 5 - 1) / (2 sqrt 2) at x = 1.
    # Its peak is at x^2 = 3/2, where the roots' difference squared is
    # 7 - 2 * 2.5 = 2, so the peak value is sqrt(2) / (2 sqrt(2.5)).
    set top [::retina::theory::tuning ab [::retina::theory::peak ab 1 none] 1 none]
    near [expr {[::retina::theory::tuning ab 1 1 none] / $top}] \
        [expr {(sqrt(5) - 1) / (2 * sqrt(2)) / (sqrt(2) / (2 * sqrt(2.5)))}] 1e-9
} -result 1

# PEAKS

test theory-peak-1 {O_STF with h1 = 1 peaks at omega tau = 1} -body {
    near [::retina::theory::peak stf 1 none] 1.0 1e-6
} -result 1

test theory-peak-2 {O_STF with equal time constants peaks at omega tau = sqrt 3} -body {
    near [::retina::theory::peak stf 2e-3 2e-3] [expr {sqrt(3) / 2e-3}] 1e-6
} -result 1

test theory-peak-3 {the A.11 form with h1 = 1 peaks at omega tau = sqrt(3/2)} -body {
    # d/du of (2u + 4 - 2 sqrt(u^2 + 4)) / (1 + u), u = x^2, is 0 at u = 3/2
    near [::retina::theory::peak ab 1 none] [expr {sqrt(1.5)}] 1e-6
} -result 1

# For O_STF, omega^2 = ((a + b) + sqrt(a^2 + 14ab + b^2)) / (2ab) with
# a = tau_a^2 and b = tau^2, from 3 - 2y^2/(1+y^2) - 2x^2/(1+x^2) = 0.
proc stf_peak {tau tau_a} {
    set a [expr {$tau_a * $tau_a}]
    set b [expr {$tau * $tau}]
    expr {sqrt((($a + $b) + sqrt($a * $a + 14 * $a * $b + $b * $b)) / (2 * $a * $b))}
}

test theory-peak-order-1 {unequal time constants, the longer one first} -body {
    near [::retina::theory::peak stf 1.0 0.1] [stf_peak 1.0 0.1] 1e-6
} -result 1

test theory-peak-order-2 {unequal time constants, the longer one last} -body {
    near [::retina::theory::peak stf 0.1 1.0] [stf_peak 0.1 1.0] 1e-6
} -result 1

test theory-spatial-1 {O_STF peaks at phis = pi/2} -body {
    near [::retina::theory::spatial_peak stf 1 10 1.2] [expr {$pi / 2}] 1e-6
} -result 1

test theory-spatial-2 {A.11 peaks at phis = pi/2} -body {
    near [::retina::theory::spatial_peak ab 1 10 1.2] [expr {$pi / 2}] 1e-6
} -result 1

# THE PICKERS OF A GREATEST VALUE

test theory-greatest-1 {the greatest value comes first} -body {
    ::retina::theory::greatest {5 1 2 3}
} -result 0

test theory-greatest-2 {the greatest value comes last} -body {
    ::retina::theory::greatest {3 2 1 5}
} -result 3

proc hill {at x} {
    expr {1 - ($x - $at) * ($x - $at)}
}

test theory-sweep-1 {a sweep whose peak lies near its start} -body {
    near [::retina::theory::sweep_peak {hill 0.2} {0 0.25 0.5 0.75 1} test] 0.2 1e-6
} -result 1

test theory-sweep-2 {a sweep whose peak lies near its end} -body {
    near [::retina::theory::sweep_peak {hill 0.8} {0 0.25 0.5 0.75 1} test] 0.8 1e-6
} -result 1

test theory-sweep-3 {a rising sweep has no peak inside and fails} -body {
    ::retina::theory::sweep_peak {hill 1.5} {0 0.25 0.5 0.75 1} test
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*at the end of the sweep*}

# PREFERRED AND NULL DIRECTION

test theory-sign-1 {phis = pi/2: O_STF and A.11 are both positive} -body {
    list [expr {[::retina::theory::tuning stf 1.2 1 10 1 [expr {$pi / 2}]] > 0}] \
        [expr {[::retina::theory::tuning ab 1.2 1 10 1 [expr {$pi / 2}]] > 0}]
} -result {1 1}

test theory-sign-2 {phis = -pi/2: O_STF and A.11 are both negative} -body {
    list [expr {[::retina::theory::tuning stf 1.2 1 10 1 [expr {-$pi / 2}]] < 0}] \
        [expr {[::retina::theory::tuning ab 1.2 1 10 1 [expr {-$pi / 2}]] < 0}]
} -result {1 1}

test theory-sign-3 {the sampled means take the same signs in both directions} -body {
    set phi2 [expr {-atan(1.2)}]
    set out {}
    foreach phis [list [expr {$pi / 2}] [expr {-$pi / 2}]] {
        lappend out [expr {[::retina::theory::numeric_mean hr 1 1 0.6 0 $phi2 $phis] > 0}] \
            [expr {[::retina::theory::numeric_mean ab 1 1 0.6 0 $phi2 $phis] > 0}]
    }
    set out
} -result {1 1 0 0}

# INPUT LIMITS

test theory-limit-tau-1 {tau = 0 fails} -body {
    ::retina::theory::filters 1 0 none
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*tau: 0 is not above 0*}

test theory-limit-tau-2 {tau = 1e-12 works} -body {
    near [::retina::theory::peak stf 1e-12 none] 1e12 1e-6
} -result 1

test theory-limit-tau-3 {a negative tau fails} -body {
    ::retina::theory::tuning ab 1 -1 none
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*tau: -1 is not above 0*}

test theory-limit-tau_a-1 {tau_a = -1e-12 fails} -body {
    ::retina::theory::filters 1 1 -1e-12
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*tau_a: -1e-12 is below 0*}

test theory-limit-tau_a-2 {tau_a = 0 works in the filters and gives h1 = 0} -body {
    dict get [::retina::theory::filters 1 1 0] h1
} -result 0.0

test theory-limit-tau_a-3 {tau_a = 0 has a flat response, so its peak fails} -body {
    ::retina::theory::peak stf 1 0
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*tau_a: 0 is not above 0*}

test theory-limit-tau_a-4 {tau_a = 1e-12 has a peak near 1 / tau_a} -body {
    near [::retina::theory::peak stf 1 1e-12] [stf_peak 1 1e-12] 1e-6
} -result 1

test theory-limit-omega-1 {omega = -1e-12 fails} -body {
    ::retina::theory::tuning stf -1e-12 1 none
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*omega: -1e-12 is below 0*}

test theory-limit-omega-2 {omega = 0 works and gives no response} -body {
    ::retina::theory::tuning stf 0 1 none
} -result 0.0

test theory-limit-omega-3 {the spatial peak at omega = 0 fails} -body {
    ::retina::theory::spatial_peak stf 1 none 0
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*omega: 0 is not above 0*}

test theory-limit-contrast-1 {C = -1e-12 fails} -body {
    ::retina::theory::ab_mean -1e-12 1 1 -0.5 1
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*C: -1e-12 is below 0*}

test theory-limit-contrast-2 {C = 0 works and gives 0} -body {
    ::retina::theory::ab_mean 0 1 1 -0.5 1
} -result 0.0

test theory-limit-h-1 {h1 = -1e-12 fails} -body {
    ::retina::theory::ostf 1 -1e-12 1 -0.5 1
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*h1: -1e-12 is below 0*}

test theory-limit-h-2 {h2 = -1e-12 fails} -body {
    ::retina::theory::signals 1 1 -1e-12 0 -0.5 1 0 1
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*h2: -1e-12 is below 0*}

test theory-limit-samples-1 {15 samples fail} -body {
    ::retina::theory::numeric_mean hr 1 1 1 0 -0.5 1 15
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*samples: '15'*}

test theory-limit-samples-2 {16 samples work} -body {
    near [::retina::theory::numeric_mean hr 1 1 1 0 -0.5 1 16] \
        [::retina::theory::ostf 1 1 1 -0.5 1] 1e-9
} -result 1

# GARBLED AND MISSING INPUT, UNKNOWN WHICH

test theory-garbled-1 {a word in place of omega fails} -body {
    ::retina::theory::tuning stf abc 1 none
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*omega: 'abc' is not a finite number}

test theory-garbled-2 {NaN in place of a phase fails} -body {
    ::retina::theory::signals 1 1 1 0 NaN 1 0 1
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*phi2: 'NaN' is not a finite number}

test theory-garbled-3 {an overflow 1e400 in place of t fails} -body {
    ::retina::theory::signals 1 1 1 0 -0.5 1 1e400 1
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*t: '1e400' is not a finite number}

test theory-garbled-4 {a tau_a that is neither a number nor none fails} -body {
    ::retina::theory::peak ab 1 None
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*tau_a: 'None' is not a finite number}

test theory-missing-1 {an empty tau fails} -body {
    ::retina::theory::peak stf "" none
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*tau: '' is not a finite number}

test theory-which-1 {an unknown which fails in numeric_mean} -body {
    ::retina::theory::numeric_mean stf 1 1 1 0 -0.5 1
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*which: 'stf' is not one of hr ab}

test theory-which-2 {an unknown which fails in tuning} -body {
    ::retina::theory::tuning hr 1 1 none
} -returnCodes error -errorCode {RETINA THEORY} -match glob -result {*which: 'hr' is not one of stf ab}

test theory-which-3 {an unknown which fails in the peak finders} -body {
    list [catch {::retina::theory::peak AB 1 none} m1] $m1 \
        [catch {::retina::theory::spatial_peak "" 1 none 1} m2] $m2
} -result {1 {theory: which: 'AB' is not one of stf ab} 1 {theory: which: '' is not one of stf ab}}

# THE CHECK PROC

test theory-check-1 {check runs and returns every figure} -body {
    set ::check [::retina::theory::check]
    lsort [dict keys $::check]
} -result [lsort {hr_rel_error ab_ratio_expected ab_ratios ab_ratio_rel_error
    ab_ratio_rel_error_4x ab_error_over_sampling_bound ab_at_phis_0
    spatial_peak_stf spatial_peak_ab peak_stf_h1_one peak_stf_equal
    peak_ab_equal peak_stf_tau_a_10 peak_ab_h1_one peak_ab_tau_a_10
    shape_gap_tau_a_10 shape_gap_equal shape_gap_h1_one
    fig9_peak_hz_stf fig9_peak_hz_ab}]

test theory-check-2 {check: A.15 and the 4/pi ratio, within the sampling error} -body {
    list [expr {[dict get $::check hr_rel_error] < 1e-9}] \
        [expr {[dict get $::check ab_ratio_rel_error] < 1e-5}] \
        [expr {[dict get $::check ab_error_over_sampling_bound] <= 1}]
} -result {1 1 1}

test theory-check-3 {check: the peaks at pi/2, 1 and sqrt 3} -body {
    list [near [dict get $::check spatial_peak_stf] [expr {$pi / 2}] 1e-6] \
        [near [dict get $::check spatial_peak_ab] [expr {$pi / 2}] 1e-6] \
        [near [dict get $::check peak_stf_h1_one] 1.0 1e-6] \
        [near [dict get $::check peak_stf_equal] [expr {sqrt(3)}] 1e-6]
} -result {1 1 1 1}

test theory-check-4 {check: the A.11 peak with tau_a = 10 tau is near 1.23 / tau} -body {
    near [dict get $::check peak_ab_tau_a_10] 1.23 0.01
} -result 1

test theory-check-5 {check: the shape gap with tau_a = 10 tau is 10 to 13% of the peak} -body {
    set gap [lindex [dict get $::check shape_gap_tau_a_10] 0]
    expr {$gap >= 0.10 && $gap <= 0.13}
} -result 1
