package require tcltest 2
namespace import -force ::tcltest::*

set kit_lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set netlist [file join $::root build cells ota.spice]

# Runs a deck in plain ngspice on the schematic, with the models, supply and
# parameters that signoff would give it, and returns its "name = value" lines.
proc run_deck {deck temp params} {
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    set wrapper [list [lindex $lines 0] \
        ".lib $::kit_lib tt" ".temp $temp" ".option gmin=1e-15" \
        ".param vdd=1.8 $params" ".include $::netlist" {*}[lrange $lines 1 end]]
    set path [makeFile [join $wrapper \n] [file rootname [file tail $deck]]-$temp.sp]
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on $deck: [string range $output end-300 end]"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc within {value reference fraction} {
    expr {abs($value - $reference) <= $fraction * abs($reference)}
}

test bench-gm-1 {the gain bench's gm at 74 pA agrees with a two-point dc gm within 5%} -body {
    set bench [lindex [dict get [run_deck [file join $::root benches ota_ac.sp] 27 ""] gm_ns] 1]
    set direct [dict get [run_deck [file join $::root tests cases ota_gm_direct.sp] 27 ""] gm_ns]
    list [within $bench $direct 0.05] $bench $direct
} -match glob -result {1 *}

test bench-gm-2 {gm at 74 pA lies within 30% of kappa I / (2 UT) with kappa 0.7} -body {
    set bench [lindex [dict get [run_deck [file join $::root benches ota_ac.sp] 27 ""] gm_ns] 1]
    set hand [expr {0.7 * 74e-12 / (2 * 0.025852) * 1e9}]
    list [within $bench $hand 0.3] $bench $hand
} -match glob -result {1 *}

test bench-gm-3 {the three settings come out in rising order of bias} -body {
    set values [dict get [run_deck [file join $::root benches ota_ac.sp] 27 ""] gm_ns]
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
