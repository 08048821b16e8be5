package require tcltest 2
namespace import -force ::tcltest::*
foreach library {plan sized junctions} {
    source [file join $::root tool lib $library.tcl]
}

set junction_cases [file join $::root tests cases]
set junction_plan [::retina::plan::read [file join $junction_cases junctions_plan.tcl]]

proc junction_text {} {
    set channel [open [file join $::junction_cases junctions_good.ext]]
    set text [read $channel]
    close $channel
    return $text
}

# Writes the good extraction with one edit and reads it back.
proc junction_edited {name from to} {
    set text [junction_text]
    if {[string first $from $text] < 0} {
        error "test setup: '$from' is not in the good extraction"
    }
    ::retina::junctions::read_ext [makeFile [string map [list $from $to] $text] $name.ext]
}

# Entries rounded to 1e-6, so that the expected sums compare as text.
proc rounded {junctions} {
    set result {}
    dict for {net entries} $junctions {
        dict set result $net [lmap entry $entries {
            lassign $entry model area perimeter
            list $model [format %.6f $area] [format %.6f $perimeter]
        }]
    }
    return $result
}

# READER

test junctions-read-1 {the good case gives five devices in um, the first with its terminals} -body {
    set devices [dict get [::retina::junctions::read_ext [file join $junction_cases junctions_good.ext]] devices]
    set first [lindex $devices 0]
    list [llength $devices] [dict get $first model] [dict get $first w] [dict get $first l] \
        [dict get $first g] [lmap terminal [dict get $first terminals] {
            lassign $terminal net area perimeter
            list $net [format %.4f $area] [format %.4f $perimeter]
        }]
} -result {5 sky130_fd_pr__pfet_01v8 2.0 16.0 IBIAS {{VDD 0.2800 2.2800} {IBIAS 0.8000 2.8000}}}

test junctions-read-2 {a missing extraction fails} -body {
    ::retina::junctions::read_ext [file join [temporaryDirectory] nothing.ext]
} -returnCodes error -match glob -result {*nothing.ext: cannot read the extraction}

test junctions-read-3 {an extraction with no scale line fails} -body {
    set text [regsub -all -line {^(device|scale).*\n} [junction_text] {}]
    ::retina::junctions::read_ext [makeFile $text noscale.ext]
} -returnCodes error -match glob -result {*: no scale line}

test junctions-read-4 {a device before the scale line fails} -body {
    set text [junction_text]
    set line [lindex [regexp -all -inline -line {^device.*$} $text] 0]
    set text [string map [list "scale 1000 1 500000\n" "$line\nscale 1000 1 500000\n"] $text]
    ::retina::junctions::read_ext [makeFile $text early.ext]
} -returnCodes error -match glob -result {*: a device comes before the scale line}

test junctions-read-5 {a scale line of zero length fails} -body {
    junction_edited zero "scale 1000 1 500000" "scale 1000 1 0"
} -returnCodes error -match glob -result {*: scale line 'scale 1000 1 0' has no length scale}

test junctions-read-6 {a device line cut short fails naming it} -body {
    junction_edited cut {"OUTB" 400 21200,906} {"OUTB" 400}
} -returnCodes error -match glob -result {*: unparsed device line 'device msubckt sky130_fd_pr__pfet_01v8_lvt 40 0 41 1 *}

test junctions-read-7 {a terminal that is no area and perimeter fails} -body {
    junction_edited semicolon {"a_10_10#" 400 4000,100} {"a_10_10#" 400 4000;100}
} -returnCodes error -match glob -result {*: terminal '4000;100' of sky130_fd_pr__pfet_01v8_lvt is not an area and a perimeter}

test junctions-read-8 {an extraction without devices fails} -body {
    set text [regsub -all -line {^device.*\n} [junction_text] {}]
    ::retina::junctions::read_ext [makeFile $text empty.ext]
} -returnCodes error -match glob -result {*: no device}

test junctions-read-9 {a file with only a scale line and devices reads} -body {
    set text "scale 1000 1 500000\n[join [regexp -all -inline -line {^device.*$} [junction_text]] \n]\n"
    llength [dict get [::retina::junctions::read_ext [makeFile $text bare.ext]] devices]
} -result 5

# MATCHING

# Expected from the good case's numbers, at 5 nm a unit: 32000 and 560 are 0.8 um2 and
# 2.8 um, 21200 and 906 are 0.53 um2 and 4.53 um, 8400 and 442 are 0.21 um2
# and 2.21 um, 4000 and 100 are 0.1 um2 and 0.5 um. MA's two halves add up
# on the tail node.
set junction_expected {IBIAS {{sky130_fd_pr__pfet_01v8 0.800000 2.800000}} TAIL {{sky130_fd_pr__pfet_01v8 0.530000 4.530000} {sky130_fd_pr__pfet_01v8_lvt 1.010000 5.010000} {sky130_fd_pr__pfet_01v8_lvt 0.100000 0.500000}}}

test junctions-match-1 {the tail node is found through the tail device, with its junctions summed from the case's numbers} -body {
    rounded [::retina::junctions::on_nets $junction_plan \
        [::retina::junctions::read_ext [file join $junction_cases junctions_good.ext]] {IBIAS TAIL}]
} -result $junction_expected

test junctions-match-2 {the device lines in reverse order give the same junctions} -body {
    set text [junction_text]
    set devices [regexp -all -inline -line {^device.*$} $text]
    set head [regsub -all -line {^device.*\n} $text {}]
    set path [makeFile "$head[join [lreverse $devices] \n]\n" reversed.ext]
    rounded [::retina::junctions::on_nets $junction_plan [::retina::junctions::read_ext $path] {IBIAS TAIL}]
} -result $junction_expected

test junctions-match-3 {the tail device drawn with source and drain the other way round binds the same node} -body {
    set extracted [junction_edited swapped {"a_10_10#" 400 21200,906 "VDD" 400 11200,456} {"VDD" 400 11200,456 "a_10_10#" 400 21200,906}]
    rounded [::retina::junctions::on_nets $junction_plan $extracted {IBIAS TAIL}]
} -result $junction_expected

test junctions-match-4 {a half one grid step narrower leaves the pair device without a twin} -body {
    set extracted [junction_edited narrow {40 0 41 1 l=2400 w=400} {40 0 41 1 l=2400 w=399}]
    ::retina::junctions::on_nets $junction_plan $extracted {TAIL}
} -returnCodes error -result {MC (sky130_fd_pr__pfet_01v8_lvt 2/12) has no twin in the extraction}

test junctions-match-5 {a port that the extraction lacks fails} -body {
    set extracted [junction_edited noport {node "OUTB"} {node "OUTC"}]
    ::retina::junctions::on_nets $junction_plan $extracted {TAIL}
} -returnCodes error -result {port OUTB is not a node of the extraction}

test junctions-match-6 {an extracted device that the plan lacks fails} -body {
    set extra {device msubckt sky130_fd_pr__pfet_01v8_lvt 50 0 51 1 l=200 w=400 "VDD" "INB" 400 0 "OUTB" 400 4000,100 "VDD" 400 4000,100}
    set path [makeFile "[junction_text]$extra\n" extra.ext]
    ::retina::junctions::on_nets $junction_plan [::retina::junctions::read_ext $path] {TAIL}
} -returnCodes error -result {the extraction holds 5 devices after parallel ones are merged, the plan 4}

test junctions-match-7 {two devices that only their own internal nets tell apart fail} -body {
    ::retina::junctions::on_nets [::retina::plan::read [file join $junction_cases junctions_twins_plan.tcl]] \
        [::retina::junctions::read_ext [file join $junction_cases junctions_twins.ext]] {N1}
} -returnCodes error -result {the extraction cannot tell the twins of MX, MY apart}

test junctions-match-8 {a net that no matched device reaches fails} -body {
    ::retina::junctions::on_nets $junction_plan \
        [::retina::junctions::read_ext [file join $junction_cases junctions_good.ext]] {TAIL MID}
} -returnCodes error -result {net MID is on no matched device}

test junctions-match-9 {the tail device's terminal moved onto the pair's output node leaves it without a twin} -body {
    set extracted [junction_edited moved {"a_10_10#" 400 21200,906 "VDD" 400 11200,456} {"OUTA" 400 21200,906 "VDD" 400 11200,456}]
    ::retina::junctions::on_nets $junction_plan $extracted {TAIL}
} -returnCodes error -match glob -result {* has no twin in the extraction}

# BUILT OTA
# The dense layout's tail node carries the tail's drain end and the two
# pair sources, and the bias node the master's drain and the dummy's
# diffusion; the extraction gives each terminal its own strip piece.

test junctions-ota-1 {the built ota's drawn junctions: models and piece count on each node} -body {
    set plan [::retina::plan::read [file join $::root build plans ota.tcl]]
    set extracted [::retina::junctions::read_ext [file join $::root build junctions ota.ext]]
    set result {}
    dict for {net entries} [::retina::junctions::on_nets $plan $extracted {IBIAS TAIL OUT}] {
        lappend result $net [lsort [lmap entry $entries {lindex $entry 0}]]
    }
    set result
} -result {IBIAS {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt} TAIL {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt} OUT {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_lvt}}

# PREDICT COMMAND

proc run_predict {database extraction output} {
    set status [catch {exec tclsh [file join $::root tool retina] predict $database \
        [file join $::root build devices] [file join $::root build plans ota.tcl] $extraction $output 2>@1} message]
    list $status $message
}

test junctions-predict-1 {the built ota gives its three nodes and every corner of the database} -body {
    set output [file join [temporaryDirectory] drawn.tcl]
    file delete $output
    lassign [run_predict [file join $::root build sizing ab_pixel.tcl] [file join $::root build junctions ota.ext] $output] status
    set drawn [::retina::sized::load $output]
    set database [::retina::sized::load [file join $::root build sizing ab_pixel.tcl]]
    list $status [dict keys [dict get $drawn junctions]] \
        [expr {[dict keys [dict get $drawn predictions]] eq [dict keys [dict get $database predictions]]}]
} -cleanup {file delete $output} -result {0 {IBIAS TAIL OUT} 1}

test junctions-predict-2 {a missing extraction fails and writes nothing} -body {
    set output [file join [temporaryDirectory] drawn_missing.tcl]
    file delete $output
    lassign [run_predict [file join $::root build sizing ab_pixel.tcl] [file join [temporaryDirectory] none.ext] $output] status message
    list $status [string match "*none.ext: cannot read the extraction*" $message] [file exists $output]
} -result {1 1 0}

test junctions-predict-3 {a database without predictions fails and writes nothing} -body {
    set database [::retina::sized::load [file join $::root build sizing ab_pixel.tcl]]
    set path [makeFile "[list ota [dict get $database ota]]\n[list filter [dict get $database filter]]\n[list bias [dict get $database bias]]\n" nopredictions.tcl]
    set output [file join [temporaryDirectory] drawn_none.tcl]
    file delete $output
    lassign [run_predict $path [file join $::root build junctions ota.ext] $output] status message
    list $status [string match "*no predictions (run retina size first)*" $message] [file exists $output]
} -result {1 1 0}
