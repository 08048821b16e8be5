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

# Writes the built filter plan with its MiM units resized and recounted,
# and the ota's plan beside it, into a folder of its own.
proc lpf_plan {name count side} {
    set folder [makeDirectory $name]
    file copy -force [file join $::root build plans ota.tcl] $folder
    set channel [open [file join $::root build plans lpf.tcl]]
    set text [read $channel]
    close $channel
    if {![regsub {w \S+ l \S+ count \S+} $text "w $side l $side count $count" text]} {
        error "test setup: the filter plan has no MiM unit size and count"
    }
    set path [file join $folder lpf.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc tiles_box {build leaf} {
    set channel [open [file join $build gds lpf.tiles.tcl]]
    set text [read $channel]
    close $channel
    dict get [dict get [regsub -all -line {^#.*$} $text {}] leaves] $leaf box
}

test layout-lpf-3 {MiM units too wide for any column to leave room stop Magic, and the old views go} -setup {
    set path [lpf_plan layout-lpf-wide 1 53]
    set build [file join [temporaryDirectory] layout-lpf-wide-build]
    file delete -force $build
    file mkdir [file join $build gds] [file join $build lef]
    foreach file {gds/lpf.gds lef/lpf.lef gds/lpf.tiles.tcl} {
        close [open [file join $build $file] w]
    }
} -body {
    set status [catch {
        exec env RETINA_PLAN=$path RETINA_BUILD=$build \
            magic -dnull -noconsole -rcfile $::magicrc [file join $::root layout lpf.tcl] < /dev/null 2>@1
    } output]
    list $status [string match "*layout: lpf: no room east of the array for the output's climb*" $output] \
        [file exists [file join $build gds lpf.gds]] [file exists [file join $build lef lpf.lef]] \
        [file exists [file join $build gds lpf.tiles.tcl]]
} -result {1 1 0 0 0}

# MIM COLUMNS

# The filter script's procedures, in an interpreter of their own so that
# its globals stay out of the test run.
set lpf_procedures [interp create]
$lpf_procedures eval [list source [file join $::root layout lpf.tcl]]

# Columns for count 4 um units (4.84 um pitch, 0.3 um ring) under an ota
# of the width given and 11.5 um high.
proc lpf_columns {count width} {
    $::lpf_procedures eval [list array_columns $count 4.84 0.3 $width 11.5]
}

test layout-columns-1 {unit counts under a 54.74 um ota: one row up to 10 units, two rows of 6 at 11} -body {
    lmap count {1 9 10 11 20 21 29} {lpf_columns $count 54.74}
} -result {1 9 10 6 10 7 10}

test layout-columns-2 {10 units take 10 columns where the climb just fits, and 5 under an ota 5 nm narrower} -body {
    list [lpf_columns 10 50.39] [lpf_columns 10 50.385]
} -result {10 5}

test layout-columns-3 {one unit under an ota too narrow for its climb fails} -body {
    lpf_columns 1 6.5
} -returnCodes error -match glob -result {lpf: no room east of the array for the output's climb*}

test layout-columns-4 {a count of 0 fails} -body {
    lpf_columns 0 54.74
} -returnCodes error -result {lpf: the MiM array needs at least one unit, not 0}

# The largest unit side on the 5 nm grid at which 11 columns fit under
# the built ota, found with the script's own procedure. Magic must then
# draw 11 columns at that side and 6 one step larger.
test layout-columns-5 {Magic draws 11 columns where they just fit under the built ota, and 6 one step past} -setup {
    set build [file join [temporaryDirectory] layout-lpf-columns]
    lassign [run_script lpf.tcl [file join $::root build plans lpf.tcl] $build] status
    lassign [tiles_box $build OTA] x1 - x2 -
    set width [expr {$x2 - $x1}]
    set side ""
    for {set step 400} {$step < 2000} {incr step} {
        set trial [format %.3f [expr {$step * 0.005}]]
        set pitch [format %.3f [expr {$trial + 0.84}]]
        if {[$lpf_procedures eval [list array_columns 11 $pitch 0.3 $width 11.5]] < 11} break
        set side $trial
    }
    if {$status != 0 || $side eq ""} {
        error "test setup: no unit side fits 11 columns under the ota"
    }
    set past [format %.3f [expr {$side + 0.005}]]
} -body {
    set result {}
    foreach trial [list $side $past] {
        set out [file join [temporaryDirectory] layout-lpf-columns-$trial]
        lassign [run_script lpf.tcl [lpf_plan layout-lpf-side-$trial 11 $trial] $out] status output
        lassign [tiles_box $out mim] - - east
        set pitch [expr {$trial + 0.84}]
        lappend result $status [expr {int(($east - 0.6) / $pitch + 1e-6)}]
    }
    set result
} -result {0 11 0 6}

test layout-columns-6 {a unit whose ring ends just past a grid line builds, its climb clear of the shield frame} -body {
    set build [file join [temporaryDirectory] layout-lpf-frame]
    lassign [run_script lpf.tcl [lpf_plan layout-lpf-frame-plan 1 3.18] $build] status
    list $status [tiles_box $build mim]
} -result {0 {0 0 5.06 5.06}}

interp delete $lpf_procedures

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
