package require tcltest 2
namespace import -force ::tcltest::*

set cases [file join $::root tests cases]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Runs the ota layout script on a plan into a fresh build folder.
proc run_layout {plan build} {
    file delete -force $build
    set status [catch {
        exec env RETINA_PLAN=$plan RETINA_BUILD=$build \
            magic -dnull -noconsole -rcfile $::magicrc [file join $::root layout ota.tcl] \
            < /dev/null 2>@1
    } output]
    list $status $output
}

proc lef_pins {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -all -inline -line {^\s*PIN\s+(\S+)} $text
}

test layout-1 {the ota plan gives a GDS and a LEF with the six ports} -body {
    set build [file join [temporaryDirectory] layout-ota]
    lassign [run_layout [file join $::root build plans ota.tcl] $build] status
    set pins {}
    foreach {line name} [lef_pins [file join $build lef ota.lef]] { lappend pins $name }
    list $status [file exists [file join $build gds ota.gds]] [lsort $pins]
} -result {0 1 {IBIAS INN INP OUT VDD VSS}}

test layout-fail-1 {the kit nokit stops Magic with an error and no views} -body {
    set build [file join [temporaryDirectory] layout-nokit]
    lassign [run_layout [file join $cases plan_nokit.tcl] $build] status output
    list $status [string match {*key kit: 'nokit'*} $output] \
        [file exists [file join $build gds ota.gds]] [file exists [file join $build lef ota.lef]]
} -result {1 1 0 0}

test layout-fail-2 {a missing plan stops Magic with an error} -body {
    set build [file join [temporaryDirectory] layout-missing]
    lassign [run_layout [file join $cases none.tcl] $build] status output
    list $status [string match {*cannot read the cell plan*} $output]
} -result {1 1}

test layout-fail-3 {a garbled plan stops Magic with an error} -body {
    set build [file join [temporaryDirectory] layout-garbled]
    lassign [run_layout [file join $cases plan_garbled.tcl] $build] status output
    list $status [string match {*key devices*} $output]
} -result {1 1}
