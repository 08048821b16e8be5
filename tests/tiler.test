package require tcltest 2
namespace import -force ::tcltest::*
source [file join $::root tool lib tiler.tcl]

set tiler_cases [file join $::root tests cases]

# Reads a tests/cases/tiler_*.tcl file, which is data and is never evaluated.
proc tiler_data {name} {
    set channel [open [file join $::tiler_cases $name]]
    set text [read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {dict size $body} count] || $count == 0} {
        error "test setup: $name is not a dict"
    }
    return $body
}

set tiler_row [tiler_data tiler_row.tcl]
set tiler_cell [tiler_data tiler_cell.tcl]
set tiler_abba [tiler_data tiler_abba.tcl]

# The ota mirror leaf, 80 pitches wide and 12 high.
proc tiler_mirror {args} {
    set leaf [dict create name ota_mirror box {0 0 36.8 5.52} \
        pins {{OUT 12.88 3.22} {IBIAS 0.46 2.76}} \
        rails {VSS {0 0.48} VDD {5.04 5.52}} wells {nwell {2.76 5.52}}]
    foreach {key value} $args {
        dict set leaf $key $value
    }
    return $leaf
}

# Places records west to east from x = 0 on each one's own south edge.
proc tiler_line {leaves} {
    set x 0
    set line {}
    foreach leaf $leaves {
        lassign [dict get $leaf box] x1
        set leaf [::retina::tiler::shift $leaf [expr {$x - $x1}] 0]
        set x [lindex [dict get $leaf box] 2]
        lappend line $leaf
    }
    return $line
}

proc tiler_box {placed name} {
    dict get $placed $name box
}

# PITCH

test tiler-pitch-1 {a leaf with every edge and pin on the pitch passes} -body {
    ::retina::tiler::on_pitch [tiler_mirror]
    dict get [::retina::tiler::on_pitch [tiler_mirror box {-0.46 -0.92 36.8 5.52}]] name
} -result ota_mirror

test tiler-pitch-2 {a west edge one step off the pitch fails, naming the edge} -body {
    ::retina::tiler::on_pitch [tiler_mirror box {0.005 0 36.8 5.52}]
} -returnCodes error -result {leaf ota_mirror: west edge at 0.005 um is off the 0.46 um pitch}

test tiler-pitch-3 {a south edge one step off the pitch fails, naming the edge} -body {
    ::retina::tiler::on_pitch [tiler_mirror box {0 -0.005 36.8 5.52}]
} -returnCodes error -result {leaf ota_mirror: south edge at -0.005 um is off the 0.46 um pitch}

test tiler-pitch-4 {an east edge one step off the pitch fails, naming the edge} -body {
    ::retina::tiler::on_pitch [tiler_mirror box {0 0 36.805 5.52}]
} -returnCodes error -result {leaf ota_mirror: east edge at 36.805 um is off the 0.46 um pitch}

test tiler-pitch-5 {a north edge one step off the pitch fails, naming the edge} -body {
    ::retina::tiler::on_pitch [tiler_mirror box {0 0 36.8 5.525}]
} -returnCodes error -result {leaf ota_mirror: north edge at 5.525 um is off the 0.46 um pitch}

test tiler-pitch-6 {a pin one step off the pitch fails, naming the pin} -body {
    ::retina::tiler::on_pitch [tiler_mirror pins {{IBIAS 0.46 2.76} {OUT 12.885 3.22}}]
} -returnCodes error -result {leaf ota_mirror: pin OUT at 12.885 3.22 is off the 0.46 um pitch}

test tiler-pitch-7 {a pin off the pitch in y alone fails too} -body {
    ::retina::tiler::on_pitch [tiler_mirror pins {{OUT 12.88 3.215}}]
} -returnCodes error -result {leaf ota_mirror: pin OUT at 12.88 3.215 is off the 0.46 um pitch}

test tiler-pitch-8 {a pitch given by the caller replaces the 0.46 um pitch} -body {
    ::retina::tiler::on_pitch [tiler_mirror pins {} box {0 0 36.8 5.98}] 0.92
} -returnCodes error -result {leaf ota_mirror: north edge at 5.98 um is off the 0.92 um pitch}

test tiler-pitch-9 {a pitch that is not a positive number fails} -body {
    list [catch {::retina::tiler::on_pitch [tiler_mirror] 0} first] $first \
        [catch {::retina::tiler::on_pitch [tiler_mirror] wide} second] $second
} -result {1 {the pitch '0' is not a positive number of um} 1 {the pitch 'wide' is not a positive number of um}}

test tiler-pitch-10 {edges a hair off the pitch from float arithmetic pass} -body {
    set east [expr {0.46 * 80 + 1e-9}]
    set north [expr {0.46 * 3 * 4}]
    ::retina::tiler::on_pitch [tiler_mirror box [list 0 0 $east $north] rails {} wells {}]
    return ok
} -result ok

# RECORD

test tiler-record-1 {a record missing its box fails} -body {
    ::retina::tiler::on_pitch {name ota_mirror pins {} rails {}}
} -returnCodes error -result {leaf ota_mirror has no box}

test tiler-record-2 {a record missing its name fails} -body {
    ::retina::tiler::on_pitch {box {0 0 0.46 0.46}}
} -returnCodes error -result {a leaf record has no name}

test tiler-record-3 {a record that is not a dict fails} -body {
    ::retina::tiler::on_pitch {name ota_mirror box}
} -returnCodes error -result {a leaf record is not a dict of name, box, pins, rails and wells}

test tiler-record-4 {a box of three numbers or with a word fails} -body {
    list [catch {::retina::tiler::on_pitch [tiler_mirror box {0 0 36.8}]} first] $first \
        [catch {::retina::tiler::on_pitch [tiler_mirror box {0 0 wide 5.52}]} second] $second
} -result {1 {leaf ota_mirror: box '0 0 36.8' is not four numbers x1 y1 x2 y2} 1 {leaf ota_mirror: box '0 0 wide 5.52' is not four numbers x1 y1 x2 y2}}

test tiler-record-5 {an empty box fails} -body {
    ::retina::tiler::on_pitch [tiler_mirror box {0 0 0 5.52}]
} -returnCodes error -result {leaf ota_mirror: box 0 0 0 5.52 is empty or inverted}

test tiler-record-6 {an inverted box fails} -body {
    ::retina::tiler::on_pitch [tiler_mirror box {0 5.52 36.8 0}]
} -returnCodes error -result {leaf ota_mirror: box 0 5.52 36.8 0 is empty or inverted}

test tiler-record-7 {a rail above the box fails} -body {
    ::retina::tiler::on_pitch [tiler_mirror rails {VSS {0 0.48} VDD {5.04 5.525}}]
} -returnCodes error -result {leaf ota_mirror: rail VDD at y 5.04 to 5.525 lies outside the box in y}

test tiler-record-8 {an nwell below the box fails} -body {
    ::retina::tiler::on_pitch [tiler_mirror wells {nwell {-0.005 5.52}}]
} -returnCodes error -result {leaf ota_mirror: nwell at y -0.005 to 5.52 lies outside the box in y}

test tiler-record-9 {a rail span that is inverted or not two numbers fails} -body {
    list [catch {::retina::tiler::on_pitch [tiler_mirror rails {VSS {0.48 0}}]} first] $first \
        [catch {::retina::tiler::on_pitch [tiler_mirror rails {VSS 0.48}]} second] $second
} -result {1 {leaf ota_mirror: rail VSS spans '0.48 0', not y1 y2 with y1 below y2} 1 {leaf ota_mirror: rail VSS spans '0.48', not y1 y2 with y1 below y2}}

test tiler-record-10 {a pin outside the box or without a point fails} -body {
    list [catch {::retina::tiler::on_pitch [tiler_mirror pins {{OUT 37.26 3.22}}]} first] $first \
        [catch {::retina::tiler::on_pitch [tiler_mirror pins {{OUT 12.88}}]} second] $second
} -result {1 {leaf ota_mirror: pin OUT at 37.26 3.22 lies outside the box} 1 {leaf ota_mirror: pin 'OUT 12.88' is not a net and a point x y}}

test tiler-record-11 {hex and octal spellings are not taken as coordinates} -body {
    ::retina::tiler::on_pitch [tiler_mirror box {0 0 0x10 5.52}]
} -returnCodes error -result {leaf ota_mirror: box '0 0 0x10 5.52' is not four numbers x1 y1 x2 y2}

# SHIFT

test tiler-shift-1 {a shift moves the box, pins, rails and wells} -body {
    set leaf [::retina::tiler::shift [tiler_mirror] 0.92 4.6]
    list [dict get $leaf box] [dict get $leaf pins] [dict get $leaf rails] [dict get $leaf wells]
} -result {{0.92 4.6 37.72 10.12} {{OUT 13.8 7.82} {IBIAS 1.38 7.36}} {VSS {4.6 5.08} VDD {9.64 10.12}} {nwell {7.36 10.12}}}

test tiler-shift-2 {a record without pins, rails or wells shifts} -body {
    ::retina::tiler::shift {name filler box {0 0 0.46 5.52}} -0.46 0
} -result {name filler box {-0.46 0 0 5.52}}

test tiler-shift-3 {a shift that is not two numbers fails} -body {
    ::retina::tiler::shift [tiler_mirror] 0.46 up
} -returnCodes error -result {leaf ota_mirror: shift '0.46 up' is not two numbers}

# ROW

test tiler-row-1 {the placed pfet row abuts, with VSS drawn in only two leaves} -body {
    ::retina::tiler::abut_row [dict values $tiler_row]
} -result {}

test tiler-row-2 {a gap of one step between two leaves fails} -body {
    set east [::retina::tiler::shift [dict get $tiler_row pmirror_b] 0.005 0]
    ::retina::tiler::abut_row [list [dict get $tiler_row pmirror_a] $east]
} -returnCodes error -result {leaves pmirror_a and pmirror_b do not abut: gap of 0.005 um}

test tiler-row-3 {an overlap of one step between two leaves fails} -body {
    set east [::retina::tiler::shift [dict get $tiler_row tap] -0.005 0]
    ::retina::tiler::abut_row [list [dict get $tiler_row pmirror_a] [dict get $tiler_row pmirror_b] $east]
} -returnCodes error -result {leaves pmirror_b and tap do not abut: overlap of 0.005 um}

test tiler-row-4 {rails that miss by one step fail with the first leaf west} -body {
    set high [dict get $tiler_row tap]
    dict set high rails VSS {0.005 0.48}
    ::retina::tiler::abut_row [tiler_line [list [dict get $tiler_row pmirror_a] $high]]
} -returnCodes error -result {rails VSS of pmirror_a and tap miss by 0.005 um}

test tiler-row-5 {rails that miss by one step fail with the first leaf east} -body {
    set high [dict get $tiler_row tap]
    dict set high rails VSS {0.005 0.48}
    ::retina::tiler::abut_row [tiler_line [list $high [dict get $tiler_row pmirror_a]]]
} -returnCodes error -result {rails VSS of tap and pmirror_a miss by 0.005 um}

test tiler-row-6 {a rail miss is the larger of its two edge differences} -body {
    set wide [dict get $tiler_row tap]
    dict set wide rails VDD {5.035 5.51}
    ::retina::tiler::abut_row [list [dict get $tiler_row pmirror_b] $wide]
} -returnCodes error -result {rails VDD of pmirror_b and tap miss by 0.01 um}

test tiler-row-7 {an nwell that misses by one step fails} -body {
    set low [dict get $tiler_row pmirror_b]
    dict set low wells nwell {2.755 5.52}
    ::retina::tiler::abut_row [list [dict get $tiler_row pmirror_a] $low [dict get $tiler_row tap]]
} -returnCodes error -result {nwell of pmirror_a and pmirror_b misses by 0.005 um}

test tiler-row-8 {an nwell drawn in only one leaf of the pair is left alone} -body {
    set bare [dict get $tiler_row pmirror_b]
    dict set bare wells {}
    ::retina::tiler::abut_row [list [dict get $tiler_row pmirror_a] $bare [dict get $tiler_row tap]]
} -result {}

test tiler-row-9 {leaves that touch only at a corner do not abut} -body {
    set raised [::retina::tiler::shift [dict get $tiler_row pmirror_b] 0 5.52]
    ::retina::tiler::abut_row [list [dict get $tiler_row pmirror_a] $raised]
} -returnCodes error -result {leaves pmirror_a and pmirror_b do not abut: their boxes share no span in y}

test tiler-row-10 {an empty row fails and a row of one leaf passes} -body {
    list [catch {::retina::tiler::abut_row {}} message] $message \
        [::retina::tiler::abut_row [list [dict get $tiler_row tap]]]
} -result {1 {row: no leaf records} {}}

test tiler-row-11 {a leaf without a box in a row fails} -body {
    ::retina::tiler::abut_row [list [dict get $tiler_row pmirror_a] {name pmirror_b}]
} -returnCodes error -result {leaf pmirror_b has no box}

# STACK

test tiler-stack-1 {leaves on each other's north edge pass} -body {
    set north [::retina::tiler::shift [dict get $tiler_row pmirror_a] 0 5.52]
    ::retina::tiler::stack [list [dict get $tiler_row pmirror_a] $north]
} -result {}

test tiler-stack-2 {a gap of one step between stacked leaves fails} -body {
    set north [::retina::tiler::shift [dict get $tiler_row tap] -6.44 5.525]
    ::retina::tiler::stack [list [dict get $tiler_row pmirror_a] $north]
} -returnCodes error -result {leaves pmirror_a and tap do not abut: gap of 0.005 um}

test tiler-stack-3 {an overlap of one step between stacked leaves fails} -body {
    set north [::retina::tiler::shift [dict get $tiler_row tap] -6.44 5.515]
    ::retina::tiler::stack [list [dict get $tiler_row pmirror_a] $north]
} -returnCodes error -result {leaves pmirror_a and tap do not abut: overlap of 0.005 um}

test tiler-stack-4 {stacked leaves that share no span in x fail} -body {
    set north [::retina::tiler::shift [dict get $tiler_row tap] 0 5.52]
    ::retina::tiler::stack [list [dict get $tiler_row pmirror_a] $north]
} -returnCodes error -result {leaves pmirror_a and tap do not abut: their boxes share no span in x}

# CENTROID

proc tiler_centres {centres} {
    set shown {}
    dict for {side point} $centres {
        lappend shown $side [format "%.3f %.3f" {*}$point]
    }
    return $shown
}

test tiler-centroid-1 {an ABBA row of equal units passes} -body {
    tiler_centres [::retina::tiler::centroid {{INP 0.92 1.84 0.875} {INN 2.76 1.84 0.875} {INN 4.6 1.84 0.875} {INP 6.44 1.84 0.875}}]
} -result {INP {3.680 1.840} INN {3.680 1.840}}

test tiler-centroid-2 {a heavier unit on side INP pulls its centroid off} -body {
    ::retina::tiler::centroid {{INP 0.46 1 2} {INN 1.38 1 1} {INN 2.3 1 1} {INP 3.22 1 1}}
} -returnCodes error -result {centroid of side INP at 1.380 1.000 and of side INN at 1.840 1.000 differ by 0.460 um}

test tiler-centroid-3 {a heavier unit on side INN pulls its centroid off} -body {
    ::retina::tiler::centroid {{INP 0.46 1 1} {INN 1.38 1 2} {INN 2.3 1 1} {INP 3.22 1 1}}
} -returnCodes error -result {centroid of side INP at 1.840 1.000 and of side INN at 1.687 1.000 differ by 0.153 um}

test tiler-centroid-4 {sides of unequal weight that share a centroid pass} -body {
    tiler_centres [::retina::tiler::centroid {{INN 1.38 1 1} {INP 0.46 1 2} {INP 2.3 1 2}}]
} -result {INN {1.380 1.000} INP {1.380 1.000}}

test tiler-centroid-5 {centroids one step past the limit fail} -body {
    ::retina::tiler::centroid {{INP 18.4 2.1 1} {INN 18.39 2.1 1}} 0.005
} -returnCodes error -result {centroid of side INP at 18.400 2.100 and of side INN at 18.390 2.100 differ by 0.010 um}

test tiler-centroid-6 {centroids exactly at the 0.005 um limit pass} -body {
    tiler_centres [::retina::tiler::centroid {{INP 18.4 2.1 1} {INN 18.395 2.1 1}}]
} -result {INP {18.400 2.100} INN {18.395 2.100}}

test tiler-centroid-7 {centroids apart in y alone fail} -body {
    ::retina::tiler::centroid {{INP 18.4 2.1 1} {INN 18.4 2.11 1}}
} -returnCodes error -result {centroid of side INP at 18.400 2.100 and of side INN at 18.400 2.110 differ by 0.010 um}

test tiler-centroid-8 {a limit given by the caller replaces the step} -body {
    tiler_centres [::retina::tiler::centroid {{INP 18.4 2.1 1} {INN 18.39 2.1 1}} 0.01]
} -result {INP {18.400 2.100} INN {18.390 2.100}}

test tiler-centroid-9 {one side alone or three sides fail} -body {
    list [catch {::retina::tiler::centroid {{INP 0 0 1} {INP 1 0 1}}} first] $first \
        [catch {::retina::tiler::centroid {{INP 0 0 1} {INN 1 0 1} {TAIL 2 0 1}}} second] $second
} -result {1 {centroid: expected units of exactly two sides, got 1 (INP)} 1 {centroid: expected units of exactly two sides, got 3 (INP, INN, TAIL)}}

test tiler-centroid-10 {a zero, negative or missing weight fails} -body {
    list [catch {::retina::tiler::centroid {{INP 0 0 0} {INN 1 0 1}}} first] $first \
        [catch {::retina::tiler::centroid {{INP 0 0 1} {INN 1 0 -1}}} second] $second \
        [catch {::retina::tiler::centroid {{INP 0 0 1} {INN 1 0}}} third] $third
} -result {1 {centroid: unit 'INP 0 0 0' has a weight that is not positive} 1 {centroid: unit 'INN 1 0 -1' has a weight that is not positive} 1 {centroid: unit 'INN 1 0' is not side x y weight}}

test tiler-centroid-11 {no units, a garbled list or a bad limit fail} -body {
    list [catch {::retina::tiler::centroid {}} first] $first \
        [catch {::retina::tiler::centroid "\{INP 0 0 1"} second] $second \
        [catch {::retina::tiler::centroid {{INP 0 0 1} {INN 0 0 1}} -0.005} third] $third
} -result {1 {centroid: no units} 1 {centroid: the units do not form a list of side x y weight} 1 {centroid limit '-0.005' is not a number of um at or above zero}}

# ARRANGE

test tiler-arrange-1 {two rows are placed from the origin, the second on the first's north edge} -body {
    set placed [::retina::tiler::arrange [dict get $tiler_cell tiles] [dict get $tiler_cell leaves]]
    set boxes {}
    foreach name {pair_a pair_b pmirror_a pmirror_b tap} {
        lappend boxes $name [tiler_box $placed $name]
    }
    lappend boxes [dict get $placed pmirror_b pins] [dict get $placed pmirror_b rails] \
        [dict get $placed pmirror_b wells] [dict get $placed pair_b rails]
} -result {pair_a {0 0 5.52 4.6} pair_b {5.52 0 7.36 4.6} pmirror_a {0 4.6 3.68 10.12} pmirror_b {3.68 4.6 6.44 10.12} tap {6.44 4.6 7.36 10.12} {{IBIAS 4.6 7.36}} {VDD {9.64 10.12}} {nwell {7.36 10.12}} {VSS {0 0.48}}}

test tiler-arrange-2 {the placed rows pass the row and stack checks} -body {
    set placed [::retina::tiler::arrange [dict get $tiler_cell tiles] [dict get $tiler_cell leaves]]
    ::retina::tiler::abut_row [list [dict get $placed pmirror_a] [dict get $placed pmirror_b] [dict get $placed tap]]
    ::retina::tiler::stack [list [dict get $placed pair_a] [dict get $placed pmirror_a]]
} -result {}

test tiler-arrange-3 {a passing ABBA row of unit leaves has one centroid per side} -body {
    set placed [::retina::tiler::arrange [dict get $tiler_abba tiles] [dict get $tiler_abba leaves]]
    set units {}
    dict for {name leaf} $placed {
        lassign [dict get $leaf box] x1 y1 x2 y2
        set side [lindex [dict get $leaf pins] 0 0]
        lappend units [list $side [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] 0.875]
    }
    tiler_centres [::retina::tiler::centroid $units]
} -result {INP {3.680 1.840} INN {3.680 1.840}}

test tiler-arrange-4 {a tiled name with no drawn leaf fails} -body {
    set tiles {{pair_a pair_b} {pmirror_a pmirror_c tap}}
    ::retina::tiler::arrange $tiles [dict get $tiler_cell leaves]
} -returnCodes error -result {tiles name leaf 'pmirror_c', which was not drawn}

test tiler-arrange-5 {a tiles value that does not parse as a list fails} -body {
    ::retina::tiler::arrange "{pair_a pair_b} \{pmirror_a" [dict get $tiler_cell leaves]
} -returnCodes error -result {tiles: expected rows of leaf names, south to north}

test tiler-arrange-6 {an empty row or an empty tiles value fails} -body {
    list [catch {::retina::tiler::arrange {{pair_a pair_b} {}} [dict get $tiler_cell leaves]} first] $first \
        [catch {::retina::tiler::arrange {} [dict get $tiler_cell leaves]} second] $second \
        [catch {::retina::tiler::arrange "{pair_a pair_b} {\"pmirror_a}" [dict get $tiler_cell leaves]} third] $third
} -result {1 {tiles: row 2 is empty or not a list} 1 {tiles: expected rows of leaf names, south to north} 1 {tiles: row 2 is empty or not a list}}

test tiler-arrange-7 {a leaf placed twice or drawn and never tiled fails} -body {
    set leaves [dict get $tiler_cell leaves]
    list [catch {::retina::tiler::arrange {{pair_a pair_b} {pmirror_a pmirror_b tap pair_a}} $leaves} first] $first \
        [catch {::retina::tiler::arrange {{pair_a pair_b} {pmirror_a tap}} $leaves} second] $second
} -result {1 {tiles name leaf 'pair_a' twice} 1 {leaf 'pmirror_b' was drawn but is not in tiles}}

test tiler-arrange-8 {a drawn leaf off the pitch stops the placement} -body {
    set leaves [dict get $tiler_cell leaves]
    dict set leaves tap box {0 0 0.925 5.52}
    ::retina::tiler::arrange [dict get $tiler_cell tiles] $leaves
} -returnCodes error -result {leaf tap: east edge at 0.925 um is off the 0.46 um pitch}

test tiler-arrange-9 {drawn rails that miss stop the placement} -body {
    set leaves [dict get $tiler_cell leaves]
    dict set leaves tap rails VDD {5.035 5.52}
    ::retina::tiler::arrange [dict get $tiler_cell tiles] $leaves
} -returnCodes error -result {rails VDD of pmirror_b and tap miss by 0.005 um}

test tiler-arrange-10 {a drawn leaf whose record has no box fails} -body {
    set leaves [dict get $tiler_cell leaves]
    dict set leaves pair_b {name pair_b pins {}}
    ::retina::tiler::arrange [dict get $tiler_cell tiles] $leaves
} -returnCodes error -result {leaf pair_b has no box}

test tiler-arrange-11 {a record filed under another name fails} -body {
    set leaves [dict get $tiler_cell leaves]
    dict set leaves tap name pmirror_c
    ::retina::tiler::arrange [dict get $tiler_cell tiles] $leaves
} -returnCodes error -result {the record drawn as leaf 'tap' is named 'pmirror_c'}

test tiler-arrange-12 {drawn leaves that are not a dict fail} -body {
    ::retina::tiler::arrange [dict get $tiler_cell tiles] {pair_a}
} -returnCodes error -result {the drawn leaves are not a dict of names and records}

# The photoreceptor's photodiode as drawn (11.04 x 10.58 um, its pin at
# 10.58 5.52) beside the mirror leaf, and the same one grid step off.
proc tiler_photodiode {box pin} {
    set leaves [dict create photodiode [dict create name photodiode box $box pins [list [list PD {*}$pin]] \
        rails {} wells {} shield open] mirror [tiler_mirror name mirror]]
    ::retina::tiler::arrange {{photodiode mirror}} $leaves
}

test tiler-arrange-13 {a photodiode on the pitch is placed west of its neighbour} -body {
    set placed [tiler_photodiode {0 0 11.04 10.58} {10.58 5.52}]
    list [tiler_box $placed photodiode] [tiler_box $placed mirror]
} -result {{0 0 11.04 10.58} {11.04 0 47.84 5.52}}

test tiler-arrange-14 {a photodiode whose box or pin is one step off the pitch stops the placement} -body {
    list [catch {tiler_photodiode {0 0 11.045 10.58} {10.58 5.52}} one] $one \
        [catch {tiler_photodiode {0 0 11.04 10.58} {10.58 5.525}} two] $two
} -result {1 {leaf photodiode: east edge at 11.045 um is off the 0.46 um pitch} 1 {leaf photodiode: pin PD at 10.58 5.525 is off the 0.46 um pitch}}

# LIGHT SHIELD

# A MiM leaf 20.24 x 11.04 um: its ring 0.3 um inside the box and its capm
# 0.72 um inside the ring, so 1.02 um from every box edge.
proc tiler_plate {net {capm {1.02 1.02 19.22 10.02}}} {
    dict create name mim box {0 0 20.24 11.04} pins {} rails {} wells {} \
        shield [list plate $net {0.3 0.3 19.94 10.74} $capm]
}

test tiler-shield-1 {a leaf with rails is covered to its box} -body {
    ::retina::tiler::shield [dict create mirror [tiler_mirror]] VSS
} -result {{0 0 36.8 5.52}}

test tiler-shield-2 {a plate on the shield's net gets a frame from its ring to its box} -body {
    set area 0
    foreach piece [::retina::tiler::shield [dict create mim [tiler_plate VSS]] VSS] {
        lassign $piece x1 y1 x2 y2
        set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
    }
    # box less ring: 20.24 * 11.04 - 19.64 * 10.44 = 223.4496 - 205.0416
    format %.4f $area
} -result 18.4080

test tiler-shield-3 {a plate on another net with capm.11 reach inside its box draws nothing} -body {
    ::retina::tiler::shield [dict create mim [tiler_plate VFB {1.34 1.34 18.9 9.7}]] VSS
} -result {}

test tiler-shield-4 {a plate on another net one step short of capm.11 reach on the west fails} -body {
    ::retina::tiler::shield [dict create mim [tiler_plate VFB {1.335 1.34 18.9 9.7}]] VSS
} -returnCodes error -result {leaf mim: its capm lies 1.335 um from the west edge of the box, under the 1.34 um that capm.11 asks of the shield on VSS}

test tiler-shield-5 {a plate on another net one step short on the north fails} -body {
    ::retina::tiler::shield [dict create mim [tiler_plate VFB {1.34 1.34 18.9 9.705}]] VSS
} -returnCodes error -result {leaf mim: its capm lies 1.335 um from the north edge of the box, under the 1.34 um that capm.11 asks of the shield on VSS}

test tiler-shield-6 {a block with its own shield and a photodiode add nothing} -body {
    ::retina::tiler::shield [dict create ota {name ota box {0 0 4.6 4.6} shield own} \
        photodiode {name photodiode box {4.6 0 14.72 10.12} shield open}] VSS
} -result {}

test tiler-shield-7 {a leaf with no rails and no role fails} -body {
    ::retina::tiler::shield [dict create filler {name filler box {0 0 4.6 4.6} rails {}}] VSS
} -returnCodes error -result {leaf filler has no rails and names no shield role}

test tiler-shield-8 {a garbled role fails} -body {
    ::retina::tiler::shield [dict create mim [dict replace [tiler_plate VSS] shield {plate VSS {0 0 1}}]] VSS
} -returnCodes error -result {leaf mim: shield role 'plate VSS {0 0 1}' is not cover, own, open or plate NET RING CAPM}

test tiler-shield-9 {a capm outside its ring fails} -body {
    ::retina::tiler::shield [dict create mim [tiler_plate VSS {0.2 1.02 19.22 10.02}]] VSS
} -returnCodes error -result {leaf mim: the capm must lie in the ring and the ring in the box}

test tiler-shield-10 {a shift moves the ring and the capm with the box} -body {
    dict get [::retina::tiler::shift [tiler_plate VSS] 0.46 0.92] shield
} -result {plate VSS {0.76 1.22 20.4 11.66} {1.48 1.94 19.68 10.94}}

# SHIELD UP TO THE ROW OVER A SHORT LEAF

# The mirror leaf (36.8 x 5.52 um) under a block with its own shield, whose
# south edge is given; the block adds no metal of its own.
proc tiler_under {south args} {
    set placed [dict create mirror [tiler_mirror] \
        ota [dict create name ota box [list 0 $south 36.8 [expr {$south + 4.6}]] shield own]]
    foreach {name box role} $args {
        dict set placed $name [dict create name $name box $box shield $role]
    }
    return $placed
}

test tiler-shield-11 {a covered leaf lower than the leaf over it is covered on up to it} -body {
    ::retina::tiler::shield [tiler_under 5.98] VSS
} -result {{0 0 36.8 5.52} {0 5.52 36.8 5.98}}

test tiler-shield-12 {a leaf over the covered one on its north edge adds nothing} -body {
    ::retina::tiler::shield [tiler_under 5.52] VSS
} -result {{0 0 36.8 5.52}}

test tiler-shield-13 {a gap of one step over the covered leaf is covered too} -body {
    ::retina::tiler::shield [tiler_under 5.525] VSS
} -result {{0 0 36.8 5.52} {0 5.52 36.8 5.525}}

# Two leaves over the mirror, side by side at 5.98 and 6.44 um, listed in
# both orders: the lower one sets the top of the piece.
test tiler-shield-14 {the lowest of two leaves over it ends the piece, in either order} -body {
    set placed [dict create mirror [tiler_mirror]]
    set first [dict merge $placed [dict create west {name west box {0 5.98 18.4 9.2} shield own} \
        east {name east box {18.4 6.44 36.8 9.2} shield own}]]
    set second [dict merge $placed [dict create east {name east box {18.4 6.44 36.8 9.2} shield own} \
        west {name west box {0 5.98 18.4 9.2} shield own}]]
    list [lindex [::retina::tiler::shield $first VSS] 1] [lindex [::retina::tiler::shield $second VSS] 1]
} -result {{0 5.52 36.8 5.98} {0 5.52 36.8 5.98}}

test tiler-shield-15 {a leaf that only touches the covered leaf's corner or lies beside it is not over it} -body {
    set placed [dict create mirror [tiler_mirror] \
        corner {name corner box {36.8 5.98 41.4 9.2} shield own} \
        beside {name beside box {36.8 0 41.4 9.2} shield own}]
    ::retina::tiler::shield $placed VSS
} -result {{0 0 36.8 5.52}}

test tiler-shield-16 {a photodiode lower than the leaf over it gets no piece} -body {
    ::retina::tiler::shield [dict create photodiode {name photodiode box {0 0 11.04 10.58} shield open} \
        mim {name mim box {0 11.04 11.04 15.18} shield own}] VSS
} -result {}

test tiler-shield-17 {a garbled box of the leaf over the covered one fails} -body {
    ::retina::tiler::shield [dict create mirror [tiler_mirror] ota {name ota box {0 5.98 36.8} shield own}] VSS
} -returnCodes error -result {leaf ota: box '0 5.98 36.8' is not four numbers x1 y1 x2 y2}

# TIES

# The rail runs 0 to 9.2 um at y 0.09 to 0.57; a tie needs its 0.2 um pad
# and 0.14 um of metal2 space, so it reaches 0.34 um each way.
test tiler-tie-1 {a clear rail gets its tie one pitch in from the west end} -body {
    ::retina::tiler::tie {0 0.09 9.2 0.57} {}
} -result {0.92 0.33}

test tiler-tie-2 {metal2 exactly at spacing from the first point leaves it free} -body {
    ::retina::tiler::tie {0 0.09 9.2 0.57} {{1.26 0 1.62 0.36}}
} -result {0.92 0.33}

# The pad at 1.84 would still reach 1.5, inside the blocked metal2's 1.62.
test tiler-tie-3 {metal2 one step inside the spacing moves the tie to the first clear point} -body {
    ::retina::tiler::tie {0 0.09 9.2 0.57} {{1.255 0 1.62 0.36}}
} -result {2.3 0.33}

test tiler-tie-4 {metal2 above the rail within reach in y blocks too} -body {
    ::retina::tiler::tie {0 0.09 9.2 0.57} {{0.8 0.665 1.0 1.0}}
} -result {1.38 0.33}

test tiler-tie-5 {metal2 over the whole rail leaves no tie} -body {
    ::retina::tiler::tie {0 0.09 9.2 0.57} {{0 0 9.2 0.66}}
} -returnCodes error -result {tie: no point of the rail at y 0.33 from 0 to 9.2 um is clear of metal2}

test tiler-tie-6 {a garbled blocked rectangle fails} -body {
    ::retina::tiler::tie {0 0.09 9.2 0.57} {{0 0 9.2}}
} -returnCodes error -result {tie: blocked metal2 '0 0 9.2' is not four numbers x1 y1 x2 y2}
