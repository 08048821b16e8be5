package require tcltest 2
namespace import -force ::tcltest::*

source [file join $::root tests decks.tcl]
source [file join $::root tool lib sized.tcl]
set database [file join $::root build sizing ab_pixel.tcl]

test bench-gm-1 {the gm bench at the nominal setting agrees with a two-point dc gm within 5%} -body {
    set bench [lindex [dict get [run_deck [file join $::root benches ota_gm.sp] 27 ""] gm_ns] 1]
    set direct [dict get [run_deck [file join $::root tests cases ota_gm_direct.sp] 27 ""] gm_ns]
    list [within $bench $direct 0.05] $bench $direct
} -match glob -result {1 *}

test bench-gm-2 {gm at the nominal setting lies within 30% of kappa I / (2 UT) with kappa 0.7} -body {
    set bench [lindex [dict get [run_deck [file join $::root benches ota_gm.sp] 27 ""] gm_ns] 1]
    set nominal [lindex [dict get [::retina::sized::load $::database] bias ibtau] 1]
    set hand [expr {0.7 * $nominal / (2 * 0.025852) * 1e9}]
    list [within $bench $hand 0.3] $bench $hand
} -match glob -result {1 *}

test bench-gm-3 {the three settings come out in rising order of bias} -body {
    set values [dict get [run_deck [file join $::root benches ota_gm.sp] 27 ""] gm_ns]
    expr {[llength $values] == 3 && [lindex $values 0] < [lindex $values 1] && [lindex $values 1] < [lindex $values 2]}
} -result 1

test bench-tail-1 {the offset bench's tail ratio at hot, 1.0 V agrees with the tail device's own current within 1%} -body {
    set bench [dict get [run_deck [file join $::root benches ota_dc.sp] 85 common_mode=1.0] tail_ratio]
    set direct [dict get [run_deck [file join $::root tests cases ota_tail_direct.sp] 85 common_mode=1.0] tail_ratio]
    list [within $bench $direct 0.01] $bench $direct
} -match glob -result {1 *}

test bench-offset-1 {the offset bench prints the signed offset and its magnitude alike} -body {
    set figures [run_deck [file join $::root benches ota_dc.sp] 27 common_mode=0.4]
    expr {abs(abs([dict get $figures offset_mv]) - [dict get $figures offset_abs_mv]) < 1e-9}
} -result 1

test bench-fail-1 {a deck without its common mode fails in ngspice} -body {
    run_deck [file join $::root benches ota_dc.sp] 27 ""
} -returnCodes error -match glob -result {ngspice failed on *}

# FILTER INPUT LEVEL

source [file join $::root tool lib fit.tcl]
source [file join $::root tool lib devices.tcl]
source [file join $::root tool lib size.tcl]

test bench-level-1 {the benches' level replica agrees with the tool's photoreceptor level within 10 mV, at 27 and 85 C} -body {
    set result {}
    foreach {temp corner} {27 tt 85 hot} {
        set figures [run_deck [file join $::root tests cases level_replica.sp] $temp ""]
        set data [::retina::devices::load [file join $::root build devices $corner.tcl]]
        lassign [::retina::size::photoreceptor_level $data 1e-9] pd level
        lappend result [expr {abs([dict get $figures level_v] - $level) < 0.01}] \
            [expr {abs([dict get $figures pd_v] - $pd) < 0.01}]
    }
    set result
} -result {1 1 1 1}
