# The theory step: the signals and mean outputs of the AB and HR motion
# units for a drifting sinusoidal grating, after the appendix of "Analog VLSI
# Implementation of Spatio-Temporal Frequency Tuned Visual Motion Algorithms"
# (A.4 to A.15), their numeric averages over one period, first-order filters,
# tuning curves and their peaks. The check proc re-derives the closed forms
# from the sampled signals before the sizing uses them.
#
# Magnitudes (C, h1, h2) are at least 0 and the temporal frequency omega is at
# least 0; the direction of motion is carried by the sign of phis.
namespace eval ::retina::theory {
    variable pi [expr {acos(-1.0)}]
    # uniform samples of one period for the numeric averages
    variable least_samples 16
    # peak finders: points a decade of the log sweep, points of the spatial
    # sweep, and golden-section steps of the refinement
    variable decade_points 24
    variable spatial_points 180
    variable golden_steps 100
}

proc ::retina::theory::fail {message} {
    return -code error -errorcode {RETINA THEORY} "theory: $message"
}

# True for a finite number; false for Inf, NaN, an overflow such as 1e400,
# a list or any other text.
proc ::retina::theory::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {$value == $value && $value > -Inf && $value < Inf}} ok]} {
        return 0
    }
    return $ok
}

proc ::retina::theory::need_number {name value} {
    if {![finite $value]} {
        fail "$name: '$value' is not a finite number"
    }
}

proc ::retina::theory::need_at_least_0 {name value} {
    need_number $name $value
    if {$value < 0} {
        fail "$name: $value is below 0"
    }
}

proc ::retina::theory::need_above_0 {name value} {
    need_number $name $value
    if {$value <= 0} {
        fail "$name: $value is not above 0"
    }
}

# tau_a is a time constant at least 0, or "none" for no high-pass filter.
proc ::retina::theory::need_tau_a {value} {
    if {$value eq "none"} return
    need_at_least_0 tau_a $value
}

proc ::retina::theory::need_which {which allowed} {
    if {$which ni $allowed} {
        fail "which: '$which' is not one of $allowed"
    }
}

# SIGNALS AND CLOSED FORMS

# S11, S12, S21 and S22 of A.4 to A.7 at time t, without argument checks.
proc ::retina::theory::signals_at {C h1 h2 phi1 phi2 phis t omega} {
    set a [expr {$C / 2.0 * $h1}]
    set b [expr {$a * $h2}]
    set wt [expr {$omega * $t}]
    dict create \
        S11 [expr {$b * sin($wt + $phi1 + $phi2)}] \
        S12 [expr {$a * sin($wt + $phi1)}] \
        S21 [expr {$b * sin($wt + $phis + $phi1 + $phi2)}] \
        S22 [expr {$a * sin($wt + $phis + $phi1)}]
}

proc ::retina::theory::signals {C h1 h2 phi1 phi2 phis t omega} {
    foreach name {C h1 h2} {
        need_at_least_0 $name [set $name]
    }
    foreach name {phi1 phi2 phis t omega} {
        need_number $name [set $name]
    }
    signals_at $C $h1 $h2 $phi1 $phi2 $phis $t $omega
}

# O_HR = S21 S12 - S11 S22 (A.14), or O_AB with absolute values (A.9), from
# one set of signals.
proc ::retina::theory::output {which s} {
    dict with s {
        if {$which eq "hr"} {
            return [expr {$S21 * $S12 - $S11 * $S22}]
        }
        return [expr {abs($S11 - $S22) + abs($S12 + $S21)
                      - abs($S11 + $S22) - abs($S12 - $S21)}]
    }
}

# Average over one whole period: omega = 2 pi, period 1, uniform samples
# at t = k / samples.
proc ::retina::theory::numeric_mean {which C h1 h2 phi1 phi2 phis {samples 4096}} {
    variable pi
    variable least_samples
    need_which $which {hr ab}
    foreach name {C h1 h2} {
        need_at_least_0 $name [set $name]
    }
    foreach name {phi1 phi2 phis} {
        need_number $name [set $name]
    }
    if {![string is integer -strict $samples] || $samples < $least_samples} {
        fail "samples: '$samples' is not a whole number of at least $least_samples"
    }
    set omega [expr {2.0 * $pi}]
    set sum 0.0
    for {set k 0} {$k < $samples} {incr k} {
        set t [expr {double($k) / $samples}]
        set sum [expr {$sum + [output $which [signals_at $C $h1 $h2 $phi1 $phi2 $phis $t $omega]]}]
    }
    expr {$sum / $samples}
}

proc ::retina::theory::need_mean_args {C h1 h2 phi2 phis} {
    foreach name {C h1 h2} {
        need_at_least_0 $name [set $name]
    }
    foreach name {phi2 phis} {
        need_number $name [set $name]
    }
}

# O_STF of A.15 (and eq. (3)).
proc ::retina::theory::ostf {C h1 h2 phi2 phis} {
    need_mean_args $C $h1 $h2 $phi2 $phis
    expr {-$C * $C / 4.0 * sin($phis) * $h1 * $h1 * $h2 * sin($phi2)}
}

# The mean of O_AB under the approximation A.10 (A.11).
proc ::retina::theory::ab_mean {C h1 h2 phi2 phis} {
    need_mean_args $C $h1 $h2 $phi2 $phis
    set s [expr {1.0 + $h2 * $h2}]
    set minus [expr {cos($phi2 - $phis)}]
    set plus [expr {cos($phi2 + $phis)}]
    expr {$C / 4.0 * $h1 * (sqrt(max(0.0, $s - 2.0 * $h2 * $minus))
                            - sqrt(max(0.0, $s + 2.0 * $h2 * $minus))
                            + sqrt(max(0.0, $s + 2.0 * $h2 * $plus))
                            - sqrt(max(0.0, $s - 2.0 * $h2 * $plus)))}
}

# FILTERS AND TUNING

# First-order high-pass of time constant tau_a ("none": h1 = 1, phi1 = 0)
# and first-order low-pass of time constant tau, at omega.
proc ::retina::theory::filters {omega tau tau_a} {
    variable pi
    need_at_least_0 omega $omega
    need_above_0 tau $tau
    need_tau_a $tau_a
    set x [expr {double($omega) * $tau}]
    if {$tau_a eq "none"} {
        set h1 1.0
        set phi1 0.0
    } else {
        set y [expr {double($omega) * $tau_a}]
        set h1 [expr {$y / sqrt(1.0 + $y * $y)}]
        set phi1 [expr {$pi / 2.0 - atan($y)}]
    }
    dict create h1 $h1 phi1 $phi1 \
        h2 [expr {1.0 / sqrt(1.0 + $x * $x)}] phi2 [expr {-atan($x)}]
}

# O_STF ("stf") or the A.11 mean ("ab") at one temporal frequency.
proc ::retina::theory::tuning {which omega tau tau_a {C 1} {phis 1.5707963267948966}} {
    need_which $which {stf ab}
    set f [filters $omega $tau $tau_a]
    set h1 [dict get $f h1]
    set h2 [dict get $f h2]
    set phi2 [dict get $f phi2]
    if {$which eq "stf"} {
        return [ostf $C $h1 $h2 $phi2 $phis]
    }
    ab_mean $C $h1 $h2 $phi2 $phis
}

# PEAK FINDERS

# Index of the greatest value of a list; the first of equal greatest values.
proc ::retina::theory::greatest {values} {
    if {[llength $values] == 0} {
        fail "values: the list is empty"
    }
    set best 0
    set top [lindex $values 0]
    set i 0
    foreach value $values {
        if {$value > $top} {
            set best $i
            set top $value
        }
        incr i
    }
    return $best
}

# Golden-section search for the greatest value of the command prefix f
# between lo and hi, with a fixed number of steps. Returns the abscissa.
proc ::retina::theory::golden {f lo hi} {
    variable golden_steps
    set r [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $lo
    set b $hi
    set c [expr {$b - $r * ($b - $a)}]
    set d [expr {$a + $r * ($b - $a)}]
    set fc [{*}$f $c]
    set fd [{*}$f $d]
    for {set i 0} {$i < $golden_steps} {incr i} {
        if {$fc >= $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $r * ($b - $a)}]
            set fc [{*}$f $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $r * ($b - $a)}]
            set fd [{*}$f $d]
        }
    }
    expr {($a + $b) / 2.0}
}

# Sweeps f over the points xs, then refines between the neighbours of the
# greatest point. A greatest value at either end of the sweep, or one that is
# not above 0, has no peak inside the sweep and fails.
proc ::retina::theory::sweep_peak {f xs what} {
    set values {}
    foreach x $xs {
        lappend values [{*}$f $x]
    }
    set i [greatest $values]
    if {[lindex $values $i] <= 0} {
        fail "$what: the response is not above 0 anywhere in the sweep"
    }
    if {$i == 0 || $i == [llength $xs] - 1} {
        fail "$what: the greatest response is at the end of the sweep, so it has no peak inside"
    }
    golden $f [lindex $xs [expr {$i - 1}]] [lindex $xs [expr {$i + 1}]]
}

proc ::retina::theory::tuning_log {which tau tau_a lnw} {
    tuning $which [expr {exp($lnw)}] $tau $tau_a
}

proc ::retina::theory::tuning_phis {which tau tau_a omega phis} {
    tuning $which $omega $tau $tau_a 1 $phis
}

# Temporal frequency of the greatest response at phis = pi/2, by a log sweep
# from 1e-3 / (the longer time constant) to 1e3 / (the shorter one) and a
# golden-section refinement in ln(omega).
proc ::retina::theory::peak {which tau tau_a} {
    variable decade_points
    need_which $which {stf ab}
    need_above_0 tau $tau
    if {$tau_a ne "none"} {
        need_above_0 tau_a $tau_a
        set long [expr {max($tau, $tau_a)}]
        set short [expr {min($tau, $tau_a)}]
    } else {
        set long $tau
        set short $tau
    }
    set lo [expr {log(1e-3 / $long)}]
    set hi [expr {log(1e3 / $short)}]
    set count [expr {int(ceil(($hi - $lo) / log(10.0) * $decade_points))}]
    set xs {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend xs [expr {$lo + ($hi - $lo) * $k / $count}]
    }
    expr {exp([sweep_peak [list tuning_log $which $tau $tau_a] $xs "peak $which"])}
}

# Spatial phase in (0, pi) of the greatest response at omega.
proc ::retina::theory::spatial_peak {which tau tau_a omega} {
    variable pi
    variable spatial_points
    need_which $which {stf ab}
    need_above_0 tau $tau
    need_tau_a $tau_a
    need_above_0 omega $omega
    set xs {}
    for {set k 1} {$k < $spatial_points} {incr k} {
        lappend xs [expr {$pi * $k / $spatial_points}]
    }
    sweep_peak [list tuning_phis $which $tau $tau_a $omega] $xs "spatial_peak $which"
}

# THE RE-DERIVATION

# Greatest gap between O_STF and A.11, each divided by its own peak, over a
# log sweep of omega tau from 1e-3 to 1e3 at phis = pi/2 (tau = 1). Returns
# {gap omega_tau_at_gap}.
proc ::retina::theory::shape_gap {tau_a} {
    set stf_top [tuning stf [peak stf 1.0 $tau_a] 1.0 $tau_a]
    set ab_top [tuning ab [peak ab 1.0 $tau_a] 1.0 $tau_a]
    set gap 0.0
    set at 0.0
    set count 1200
    for {set k 0} {$k <= $count} {incr k} {
        set w [expr {10.0 ** (-3.0 + 6.0 * $k / $count)}]
        set d [expr {abs([tuning stf $w 1.0 $tau_a] / $stf_top - [tuning ab $w 1.0 $tau_a] / $ab_top)}]
        if {$d > $gap} {
            set gap $d
            set at $w
        }
    }
    list $gap $at
}

# Re-derives the closed forms and the peak conditions. Returns a dict:
#   hr_rel_error            largest relative gap of the sampled O_HR to A.15
#   ab_ratios               sampled mean of A.9 over A.11, one a parameter set
#   ab_ratio_expected       4/pi
#   ab_ratio_rel_error      largest relative gap of those ratios to 4/pi
#                           (4096 samples), and _4x with 16384 samples
#   ab_error_over_sampling_bound
#                           that gap over the sampling error bound (at most 1
#                           when the gap is the sampling error alone)
#   ab_at_phis_0            A.11 and the sampled mean at phis = 0
#   spatial_peak_*          phis of the peak (tau = 1, tau_a = 10, omega = 1)
#   peak_*                  omega tau of the temporal peak at phis = pi/2
#   shape_gap_*             {gap omega_tau}: greatest gap between O_STF and
#                           A.11, each over its own peak
#   fig9_peak_hz_*          peaks in Hz with both time constants at 180 ms
proc ::retina::theory::check {} {
    variable pi
    set samples 4096
    # parameter sets {C h1 h2 phi1 phi2 phis}
    set sets [list \
        [list 1.0 1.0 1.0 0.0 [expr {-$pi / 4.0}] [expr {$pi / 2.0}]] \
        {0.1 0.7 0.3 0.4 -1.2 1.0} \
        {0.5 0.2 0.9 1.1 -0.3 2.5} \
        {0.3 0.9 0.6 -0.7 -0.9 -1.3}]
    set hr_error 0.0
    set ratios {}
    set ratio_error 0.0
    set ratio_error_fine 0.0
    set explained 0.0
    # The sampled mean of |sin| over one period lies between
    # (2/N) cot(pi/N) and (2/N) / sin(pi/N), that is about pi^2 / (3 N^2)
    # below 2/pi and pi^2 / (6 N^2) above it.
    set n $samples
    set spread [expr {max(1.0 - 2.0 / $n / tan($pi / $n) / (2.0 / $pi),
                          2.0 / $n / sin($pi / $n) / (2.0 / $pi) - 1.0)}]
    foreach set $sets {
        lassign $set C h1 h2 phi1 phi2 phis
        set closed [ostf $C $h1 $h2 $phi2 $phis]
        set sampled [numeric_mean hr $C $h1 $h2 $phi1 $phi2 $phis $samples]
        set hr_error [expr {max($hr_error, abs($sampled - $closed) / abs($closed))}]
        set approx [ab_mean $C $h1 $h2 $phi2 $phis]
        set ratio [expr {[numeric_mean ab $C $h1 $h2 $phi1 $phi2 $phis $samples] / $approx}]
        lappend ratios $ratio
        set deviation [expr {abs($ratio * $pi / 4.0 - 1.0)}]
        set ratio_error [expr {max($ratio_error, $deviation)}]
        set fine [expr {[numeric_mean ab $C $h1 $h2 $phi1 $phi2 $phis [expr {4 * $samples}]] / $approx}]
        set ratio_error_fine [expr {max($ratio_error_fine, abs($fine * $pi / 4.0 - 1.0))}]
        # Each of the four terms errs by at most spread times its own mean,
        # so the deviation of the ratio is bounded by spread times the sum of
        # the four term means over their signed sum (A.11 without C/4 h1).
        set s [expr {1.0 + $h2 * $h2}]
        set terms [list \
            [expr {sqrt(max(0.0, $s - 2.0 * $h2 * cos($phi2 - $phis)))}] \
            [expr {sqrt(max(0.0, $s + 2.0 * $h2 * cos($phi2 - $phis)))}] \
            [expr {sqrt(max(0.0, $s + 2.0 * $h2 * cos($phi2 + $phis)))}] \
            [expr {sqrt(max(0.0, $s - 2.0 * $h2 * cos($phi2 + $phis)))}]]
        lassign $terms t1 t2 t3 t4
        set bound [expr {$spread * ($t1 + $t2 + $t3 + $t4) / abs($t1 - $t2 + $t3 - $t4)}]
        set explained [expr {max($explained, $deviation / $bound)}]
    }
    # At phis = 0 both A.11 and the sampled mean are 0, so the ratio is
    # undefined there.
    set at_zero [list [ab_mean 1.0 1.0 0.5 -0.8 0.0] \
                      [numeric_mean ab 1.0 1.0 0.5 0.3 -0.8 0.0 $samples]]

    # The reference paper's Fig. 9 uses 180 ms for both filters, matched to
    # sensors tuned to peak at 1.4 Hz; fig9_* are the peaks of both forms
    # there, in Hz.
    dict create \
        hr_rel_error $hr_error \
        ab_ratio_expected [expr {4.0 / $pi}] \
        ab_ratios $ratios \
        ab_ratio_rel_error $ratio_error \
        ab_ratio_rel_error_4x $ratio_error_fine \
        ab_error_over_sampling_bound $explained \
        ab_at_phis_0 $at_zero \
        spatial_peak_stf [spatial_peak stf 1.0 10.0 1.0] \
        spatial_peak_ab [spatial_peak ab 1.0 10.0 1.0] \
        peak_stf_h1_one [peak stf 1.0 none] \
        peak_stf_equal [peak stf 1.0 1.0] \
        peak_ab_equal [peak ab 1.0 1.0] \
        peak_stf_tau_a_10 [peak stf 1.0 10.0] \
        peak_ab_h1_one [peak ab 1.0 none] \
        peak_ab_tau_a_10 [peak ab 1.0 10.0] \
        shape_gap_tau_a_10 [shape_gap 10.0] \
        shape_gap_equal [shape_gap 1.0] \
        shape_gap_h1_one [shape_gap none] \
        fig9_peak_hz_stf [expr {[peak stf 0.18 0.18] / (2.0 * $pi)}] \
        fig9_peak_hz_ab [expr {[peak ab 0.18 0.18] / (2.0 * $pi)}]
}
