package require tcltest 2
namespace import -force ::tcltest::*

set netcaps_tool [file join $::root tool net_caps.py]
set netcaps_cases [file join $::root tests cases]

# Runs tool/net_caps.py and gives back the exit code and its output.
proc netcaps_run {args} {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "test setup: PYTHON_EXE is not set"
    }
    set status [catch {exec $::env(PYTHON_EXE) $::netcaps_tool {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $code $output
}

proc netcaps_case {name} {
    file join $::netcaps_cases $name
}

# By hand from the case: A sees 1 + 2.5 + 4 fF (C3 joins two nodes of A and
# counts for neither), B sees 1 + 2.5 + 0.5 fF and VSS 4 + 0.5 fF.
test netcaps-1 {each net sums its capacitors to other nets} -body {
    netcaps_run A,B,VSS [netcaps_case net_caps_a.spice]
} -result [list 0 "A 7.50\nB 4.00\nVSS 4.50"]

test netcaps-2 {two netlists give the difference, in either order} -body {
    list [netcaps_run A [netcaps_case net_caps_a.spice] [netcaps_case net_caps_b.spice]] \
        [netcaps_run A [netcaps_case net_caps_b.spice] [netcaps_case net_caps_a.spice]]
} -result [list {0 {A 7.50 9.50 +2.00}} {0 {A 9.50 7.50 -2.00}}]

test netcaps-3 {a capacitor with a scale suffix is refused} -body {
    netcaps_run A [netcaps_case net_caps_suffix.spice]
} -match glob -result {1 {*net_caps_suffix.spice:8: capacitor line not read: C4 B VSS 0.5f}}

test netcaps-4 {a missing netlist fails} -body {
    netcaps_run A [netcaps_case net_caps_none.spice]
} -match glob -result {1 {net_caps: *No such file*}}

test netcaps-5 {a net without a capacitor fails} -body {
    netcaps_run A,OUT [netcaps_case net_caps_a.spice]
} -result {1 {net_caps: net OUT has no capacitor in every netlist}}

test netcaps-6 {a netlist without capacitors fails} -body {
    netcaps_run A [netcaps_case plan_empty.tcl]
} -match glob -result {1 {net_caps: *no capacitor between two nets}}
