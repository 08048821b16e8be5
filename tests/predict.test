package require tcltest 2
namespace import -force ::tcltest::*
foreach library {plan spec corners fit devices theory size predict sized} {
    source [file join $::root tool lib $library.tcl]
}
source [file join $::root tests decks.tcl]

set database [::retina::sized::load [file join $::root build sizing ab_pixel.tcl]]
foreach name {tt hot cold} {
    set corner_data($name) [::retina::devices::load [file join $::root build devices $name.tcl]]
}
set lvt sky130_fd_pr__pfet_01v8_lvt
set ota [dict get $database ota]
set units [dict get $database filter units]

# GM

test predict-gm-1 {gm at the nominal setting lies within 15% of kappa I / (2 UT) with the characterised kappa} -body {
    set nominal [lindex [dict get $database bias ibtau] 1]
    set hand [expr {[dict get $corner_data(tt) devices $lvt kappa] * $nominal / (2 * [dict get $corner_data(tt) ut])}]
    set tool [::retina::predict::gm $corner_data(tt) $ota $nominal]
    list [within $tool $hand 0.15] $tool $hand
} -match glob -result {1 *}

test predict-gm-2 {gm rises with the bias, at every corner of the database} -body {
    set fails {}
    dict for {name entry} [dict get $database predictions] {
        lassign [dict get $entry gm] low nominal high
        if {!($low < $nominal && $nominal < $high)} {
            lappend fails $name
        }
    }
    set fails
} -result {}

# TAU

test predict-tau-1 {tau without leakage against C 2 UT / (kappa I) at tt, 79 pA, within 10%} -body {
    set nominal [lindex [dict get $database bias ibtau] 1]
    set level [lindex [::retina::size::photoreceptor_level $corner_data(tt) 1e-9] 1]
    set c [expr {$units * [::retina::devices::unit_cap $corner_data(tt)]}]
    set hand [expr {$c * 2 * [dict get $corner_data(tt) ut] / ([dict get $corner_data(tt) devices $lvt kappa] * $nominal)}]
    set tool [::retina::predict::tau_without_leakage $corner_data(tt) $ota $units $nominal $level]
    list [within $tool $hand 0.1] $tool $hand
} -match glob -result {1 *}

# The tail current that remains after the junctions of the master's drain and
# the tail node, at the characterised leakage per um2 and per um.
# Tail current after node leakage, by hand: every junction here is W = 2 um
# with 0.29 um of source or drain, 0.58 um2 and 4.58 um. The master's drain
# and the dummy's two terminals starve the master, the tail's drain and the
# two pair sources feed the tail node.
proc hand_tail_current {device pin {dummy 1}} {
    set pfet [dict get $device devices sky130_fd_pr__pfet_01v8]
    set lvt [dict get $device devices sky130_fd_pr__pfet_01v8_lvt]
    set drain [expr {[dict get $pfet leak_per_um2] * 0.58 + [dict get $pfet leak_per_um] * 4.58}]
    set source [expr {[dict get $lvt leak_per_um2] * 0.58 + [dict get $lvt leak_per_um] * 4.58}]
    set master [expr {$drain + ($dummy ? 2 * $source : 0)}]
    set tail [expr {$drain + 2 * $source}]
    expr {$pin - $master + $tail}
}

test predict-tau-2 {tau with leakage at hot, 5 pA, against C 2 UT / (kappa I) with the remaining tail current and kappa at the tail's body bias, within 10%} -body {
    set low [lindex [dict get $database bias ibtau] 0]
    set level [lindex [::retina::size::photoreceptor_level $corner_data(hot) 1e-9] 1]
    set c [expr {$units * [::retina::devices::unit_cap $corner_data(hot)]}]
    set current [hand_tail_current $corner_data(hot) $low]
    # kappa at the pair's body bias, linear between the characterised offsets
    set tail [dict get [::retina::size::ota_operating $corner_data(hot) $ota $low $level] tail_node]
    set vsb [expr {[dict get $corner_data(hot) vdd] - $tail}]
    set body [dict get $corner_data(hot) devices $lvt body]
    foreach below [lrange [dict keys $body] 0 end-1] above [lrange [dict keys $body] 1 end] {
        if {$vsb >= $below && $vsb <= $above} {
            set a [dict get $body $below kappa]
            set kappa [expr {$a + ($vsb - $below) / ($above - $below) * ([dict get $body $above kappa] - $a)}]
        }
    }
    set hand [expr {$c * 2 * [dict get $corner_data(hot) ut] / ($kappa * $current)}]
    set tool [::retina::predict::tau $corner_data(hot) $ota $units $low $level]
    list [within $tool $hand 0.1] $tool $hand
} -match glob -result {1 *}

test predict-tau-3 {with the dummy on the master, leakage at hot leaves tau at 5 pA within 2% of the leakage-free one} -body {
    set low [lindex [dict get $database bias ibtau] 0]
    set level [lindex [::retina::size::photoreceptor_level $corner_data(hot) 1e-9] 1]
    set with [::retina::predict::tau $corner_data(hot) $ota $units $low $level]
    set without [::retina::predict::tau_without_leakage $corner_data(hot) $ota $units $low $level]
    set ratio [expr {[hand_tail_current $corner_data(hot) $low] / $low}]
    list [within [expr {$without / $with}] $ratio 0.02] [within $ratio 1.0 1e-9] [expr {$without / $with}]
} -match glob -result {1 1 *}

test predict-tau-3b {without the dummy, leakage at hot shortens tau by the ratio of the tail currents, within 2%} -body {
    set low [lindex [dict get $database bias ibtau] 0]
    set level [lindex [::retina::size::photoreceptor_level $corner_data(hot) 1e-9] 1]
    set bare [dict remove $ota dummy]
    set with [::retina::predict::tau $corner_data(hot) $bare $units $low $level]
    set without [::retina::predict::tau_without_leakage $corner_data(hot) $bare $units $low $level]
    set ratio [expr {[hand_tail_current $corner_data(hot) $low 0] / $low}]
    list [within [expr {$without / $with}] $ratio 0.02] [expr {$ratio > 1.05}] [expr {$without / $with}] $ratio
} -match glob -result {1 1 *}

test predict-tau-4 {at cold the leakage is nil and both predictions agree} -body {
    set low [lindex [dict get $database bias ibtau] 0]
    set level [lindex [::retina::size::photoreceptor_level $corner_data(cold) 1e-9] 1]
    expr {[::retina::predict::tau $corner_data(cold) $ota $units $low $level]
          == [::retina::predict::tau_without_leakage $corner_data(cold) $ota $units $low $level]}
} -result 1

# A tail of a model without junction leakage gives the tail node nothing
# back of what the master's drain loses.
test predict-tau-5 {a master that leaks more than its pin current fails} -body {
    set data $corner_data(hot)
    dict set data devices $lvt leak_per_um2 0
    dict set data devices $lvt leak_per_um 0
    set wide $ota
    dict set wide tail model $lvt
    ::retina::size::ota_operating $data $wide 1e-15 0.5
} -returnCodes error -match glob -result {corner hot: the ota's master leaks more than*}

# ADAPTATION

test predict-tau-a-1 {tau_a is C_couple UT / (I - I_leak), computed in the test} -body {
    lassign [::retina::predict::tau_a $corner_data(hot) 1e-12] tau leak
    set hand [expr {[::retina::devices::unit_cap $corner_data(hot)] * [dict get $corner_data(hot) ut] / (1e-12 - $leak)}]
    list [expr {abs($tau - $hand) <= 1e-12 * $hand}] [expr {$leak > 0}]
} -result {1 1}

test predict-tau-a-2 {a current just above the leakage on Vfb passes and one at the leakage fails} -body {
    lassign [::retina::predict::tau_a $corner_data(hot) 1e-12] - leak
    list [catch {::retina::predict::tau_a $corner_data(hot) [expr {$leak * 1.001}]}] \
        [catch {::retina::predict::tau_a $corner_data(hot) $leak} message] [string match "*does not exceed the leakage on Vfb*" $message]
} -result {0 1 1}

test predict-tau-a-3 {tau_a stays at least 3 ms at every corner with the chosen IBADAPT} -body {
    set short {}
    dict for {name entry} [dict get $database predictions] {
        if {[dict get $entry tau_a_ms] < 3} {
            lappend short $name
        }
    }
    set short
} -result {}

# TUNING

test predict-tuning-1 {the A.11 curve is normalised, and its peak with tau_a = 10 tau is near 1.23 / tau} -body {
    lassign [::retina::predict::tuning 1e-3 1e-2] peak_hz curve
    set largest 0
    foreach {hz value} $curve { set largest [expr {max($largest, $value)}] }
    list [expr {$largest <= 1.0 && $largest > 0.9}] [format %.3f [expr {2 * acos(-1) * $peak_hz * 1e-3}]]
} -result {1 1.232}

test predict-tuning-2 {six points at every corner of the database} -body {
    set counts {}
    dict for {name entry} [dict get $database predictions] {
        lappend counts [expr {[llength [dict get $entry tuning]] / 2}]
    }
    lsort -unique $counts
} -result 6
