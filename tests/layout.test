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

# FILTER

proc run_script {script plan build} {
    file delete -force $build
    set status [catch {
        exec env RETINA_PLAN=$plan RETINA_BUILD=$build \
            magic -dnull -noconsole -rcfile $::magicrc [file join $::root layout $script] \
            < /dev/null 2>@1
    } output]
    list $status $output
}

test layout-lpf-1 {the lpf plan gives a GDS and a LEF with the five ports} -body {
    set build [file join [temporaryDirectory] layout-lpf]
    lassign [run_script lpf.tcl [file join $::root build plans lpf.tcl] $build] status
    set pins {}
    foreach {line name} [lef_pins [file join $build lef lpf.lef]] { lappend pins $name }
    list $status [file exists [file join $build gds lpf.gds]] [lsort $pins]
} -result {0 1 {IBTAU IN OUT VDD VSS}}

test layout-lpf-2 {a plate net that reaches no port of the ota stops Magic} -body {
    set folder [makeDirectory layout-lpf-plan]
    file copy -force [file join $::root build plans ota.tcl] $folder
    set channel [open [file join $::root build plans lpf.tcl]]
    set text [read $channel]
    close $channel
    set path [file join $folder lpf.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map {{nets {}} {nets {SPARE}} {bottom VSS} {bottom SPARE}} $text]
    close $channel
    lassign [run_script lpf.tcl $path [file join [temporaryDirectory] layout-lpf-spare]] status output
    list $status [string match {*the MiM plate net SPARE reaches no port of the ota*} $output]
} -result {1 1}

# MIM ARRAY, drawn alone through tests/cases/mim_array_layout.tcl

proc run_array {count out} {
    set status [catch {
        exec env RETINA_COUNT=$count RETINA_OUT=$out \
            magic -dnull -noconsole -rcfile $::magicrc [file join $::root tests cases mim_array_layout.tcl] \
            < /dev/null 2>@1
    } output]
    list $status $output
}

test layout-mim-1 {14 units are clean in Magic's full DRC and extract as 14 units between OUT and VSS} -body {
    set out [file join [temporaryDirectory] mim14]
    lassign [run_array 14 $out] status output
    regexp -line {^drc_errors = (\S+)} $output -> errors
    set channel [open [file join $out mim_array_test.spice]]
    set units [regexp -all -line {^X\S+ OUT VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4$} [read $channel]]
    close $channel
    list $status $errors $units
} -result {0 0 14}

test layout-mim-2 {a count of 0 stops Magic with an error} -body {
    lassign [run_array 0 [file join [temporaryDirectory] mim0]] status output
    list $status [string match {*count must be at least 1*} $output]
} -result {1 1}

# RECTIFIER

test layout-rectifier-1 {the rectifier plan gives a GDS and a LEF with the five ports} -body {
    set build [file join [temporaryDirectory] layout-rectifier]
    lassign [run_script rectifier.tcl [file join $::root build plans rectifier.tcl] $build] status
    set pins {}
    foreach {line name} [lef_pins [file join $build lef rectifier.lef]] { lappend pins $name }
    list $status [file exists [file join $build gds rectifier.gds]] [lsort $pins]
} -result {0 1 {IBDIFF IN OUT VDD VSS}}

test layout-rectifier-2 {switch gates on two nets stop Magic with an error and no views} -body {
    set build [file join [temporaryDirectory] layout-rectifier-split]
    lassign [run_script rectifier.tcl [file join $cases rectifier_split_enable.tcl] $build] status output
    list $status [string match {*switch gates are on ENABLE and ENABLE2, not on one net*} $output] \
        [file exists [file join $build gds rectifier.gds]] [file exists [file join $build lef rectifier.lef]]
} -result {1 1 0 0}

test layout-rectifier-3 {a missing rectifier plan stops Magic with an error} -body {
    set build [file join [temporaryDirectory] layout-rectifier-missing]
    lassign [run_script rectifier.tcl [file join $cases none.tcl] $build] status output
    list $status [string match {*cannot read the cell plan*} $output]
} -result {1 1}

# DOUBLED PAIR

test layout-pair-1 {the doubled pair plan gives a GDS and a LEF with its nine ports, VSS on the shield} -body {
    set build [file join [temporaryDirectory] layout-pair]
    lassign [run_script doubled_pair.tcl [file join $::root build plans doubled_pair.tcl] $build] status
    set pins {}
    foreach {line name} [lef_pins [file join $build lef doubled_pair.lef]] { lappend pins $name }
    list $status [file exists [file join $build gds doubled_pair.gds]] [lsort $pins]
} -result {0 1 {DA1 DA2 DB1 DB2 IBIAS INA INB VDD VSS}}

test layout-pair-2 {a doubled pair with three end dummies stops Magic naming the count} -body {
    set folder [makeDirectory layout-pair-plan]
    set channel [open [file join $::root build plans doubled_pair.tcl]]
    set text [read $channel]
    close $channel
    set path [file join $folder doubled_pair.tcl]
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^\s*ME4 .*$} $text {}]
    close $channel
    lassign [run_script doubled_pair.tcl $path [file join [temporaryDirectory] layout-pair-three]] status output
    list $status [string match {*expected 4 end dummies, found 3*} $output]
} -result {1 1}
