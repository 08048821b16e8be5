package require tcltest 2
namespace import -force ::tcltest::*
foreach library {plan spec corners fit devices theory size photoreceptor predict sized junctions} {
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

# DRAWN JUNCTIONS

proc leak_by_hand {device model area perimeter} {
    set entry [dict get $device devices $model]
    expr {[dict get $entry leak_per_um2] * $area + [dict get $entry leak_per_um] * $perimeter}
}

test predict-drawn-1 {a node's leakage is its p+ junctions' current less its n+ junctions', computed in the test} -body {
    set junctions [dict create OUT [list [list $lvt 0.56 4.56] [list sky130_fd_pr__nfet_01v8 0.265 2.53]]]
    set tool [::retina::size::node_leakage $corner_data(hot) $junctions OUT]
    set hand [expr {[leak_by_hand $corner_data(hot) $lvt 0.56 4.56] - [leak_by_hand $corner_data(hot) sky130_fd_pr__nfet_01v8 0.265 2.53]}]
    list [within $tool $hand 1e-12] [expr {$tool < 0}]
} -result {1 1}

test predict-drawn-2 {a junction of a capacitor model fails} -body {
    ::retina::size::node_leakage $corner_data(hot) [dict create TAIL {{sky130_fd_pr__cap_mim_m3_1 1 4}}] TAIL
} -returnCodes error -result {corner hot: junction of sky130_fd_pr__cap_mim_m3_1 on TAIL is neither p nor n type}

test predict-drawn-3 {a junction entry of two fields fails} -body {
    ::retina::size::node_leakage $corner_data(hot) [dict create TAIL [list [list $lvt 1]]] TAIL
} -returnCodes error -result "corner hot: junction '$lvt 1' on TAIL is not a model, an area and a perimeter"

test predict-drawn-4 {drawn junctions without the tail node fail} -body {
    ::retina::size::ota_operating $corner_data(hot) $ota 5e-12 0.7 [dict create IBIAS {} OUT {}]
} -returnCodes error -result {corner hot: the drawn junctions hold no node TAIL}

# Second method: drawn junctions that are exactly the estimate's pieces of
# 0.29 um give the estimate's operating point.
test predict-drawn-5 {junctions drawn as the estimate's pieces give the estimate's tail current and gm} -body {
    set pfet sky130_fd_pr__pfet_01v8
    set piece {0.58 4.58}
    set junctions [dict create \
        IBIAS [list [list $pfet {*}$piece] [list $lvt {*}$piece] [list $lvt {*}$piece]] \
        TAIL [list [list $pfet {*}$piece] [list $lvt {*}$piece] [list $lvt {*}$piece]] \
        OUT [list [list $lvt 1.16 8.58] [list sky130_fd_pr__nfet_01v8 0.29 2.58]]]
    set low [lindex [dict get $database bias ibtau] 0]
    set drawn [::retina::size::ota_operating $corner_data(hot) $ota $low 0.7 $junctions]
    set estimate [::retina::size::ota_operating $corner_data(hot) $ota $low 0.7]
    list [within [dict get $drawn tail_current] [dict get $estimate tail_current] 1e-9] \
        [within [dict get $drawn gm] [dict get $estimate gm] 1e-9] \
        [within [dict get $drawn leak_out] [dict get $estimate leak_out] 1e-9]
} -result {1 1 1}

# The built ota at hot and 5 pA: the pin current less what the bias node's
# junctions feed it, plus what the tail node's junctions feed the pair.
test predict-drawn-6 {the built ota's tail current at hot and 5 pA from its drawn junctions, summed in the test} -body {
    set plan [::retina::plan::read [file join $::root build plans ota.tcl]]
    set junctions [::retina::junctions::on_nets $plan \
        [::retina::junctions::read_ext [file join $::root build junctions ota.ext]] {IBIAS TAIL OUT}]
    set hand [lindex [dict get $database bias ibtau] 0]
    foreach {net sign} {IBIAS -1 TAIL 1} {
        foreach entry [dict get $junctions $net] {
            set hand [expr {$hand + $sign * [leak_by_hand $corner_data(hot) {*}$entry]}]
        }
    }
    set tool [dict get [::retina::size::ota_operating $corner_data(hot) $ota [lindex [dict get $database bias ibtau] 0] 0.7 $junctions] tail_current]
    list [within $tool $hand 1e-9] [format %.3g $tool]
} -match glob -result {1 *}

test predict-drawn-7 {the bias and tail nodes' junctions swapped move the tail current the other way} -body {
    set plan [::retina::plan::read [file join $::root build plans ota.tcl]]
    set junctions [::retina::junctions::on_nets $plan \
        [::retina::junctions::read_ext [file join $::root build junctions ota.ext]] {IBIAS TAIL OUT}]
    set swapped [dict create IBIAS [dict get $junctions TAIL] TAIL [dict get $junctions IBIAS] OUT [dict get $junctions OUT]]
    set low [lindex [dict get $database bias ibtau] 0]
    set drawn [dict get [::retina::size::ota_operating $corner_data(hot) $ota $low 0.7 $junctions] tail_current]
    set other [dict get [::retina::size::ota_operating $corner_data(hot) $ota $low 0.7 $swapped] tail_current]
    list [expr {$drawn > $low}] [within [expr {$drawn - $low}] [expr {$low - $other}] 1e-9]
} -result {1 1}

# ADAPTATION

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
