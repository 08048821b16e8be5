namespace eval ::retina::area {
    variable helper [file join [file dirname [file dirname [file normalize [info script]]]] gds_boxes.py]
    variable required {mim_array photoreceptor ota motion_unit routing}
    variable table_keys {cell limit lines}
    variable line_keys {budget about block parts}
    variable part_keys {count budget block}
    variable record_keys {cell pitch leaves}
    variable report_share 0.005  ;# GDS box against signoff's area figure
    variable edge_tolerance 1e-4 ;# record box edge against the GDS, um
    # A sum of budgets may pass its limit by this share of it, which absorbs
    # the rounding of the sum and is 5e-9 um2 at 5000 um2.
    variable slack 1e-12
}

proc ::retina::area::fail {message} {
    return -code error -errorcode {RETINA AREA} $message
}

# Tcl reads nan, inf and 0x10 as doubles, so the text is matched first.
proc ::retina::area::finite {value} {
    if {![regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    expr {abs(double($value)) <= 1.7976931348623157e308}
}

proc ::retina::area::positive {value} {
    expr {[finite $value] && $value > 0}
}

proc ::retina::area::is_name {value} {
    regexp {^[A-Za-z][A-Za-z0-9_]*$} $value
}

proc ::retina::area::number {value} {
    format %.3f $value
}

# A data file with comment lines, read like a cell plan and never evaluated.
proc ::retina::area::data {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: no $what"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim [regsub -all -line {^\s*#.*$} $text {}]] eq ""} {
        fail "$path: the $what is empty"
    }
    ::retina::plan::parse $text $path
}

proc ::retina::area::only_keys {entry allowed where} {
    if {[catch {dict size $entry}]} {
        fail "$where: not a dict of keys and values"
    }
    foreach key [dict keys $entry] {
        if {$key ni $allowed} {
            fail "$where: unknown key '$key' (allowed: $allowed)"
        }
    }
}

# A dict keeps only the last of a repeated name, and the sum would leave
# the others out, so the raw pairs are counted first.
proc ::retina::area::once {pairs what verb} {
    dict for {name count} [::retina::plan::repeated $pairs] {
        fail "$what '$name' is $verb [::retina::plan::times $count]"
    }
}

proc ::retina::area::over_limit {total limit} {
    variable slack
    expr {$total > $limit * (1 + $slack)}
}

# THE PIXEL'S TABLE

proc ::retina::area::table {path} {
    variable required
    variable table_keys
    variable line_keys
    variable part_keys

    set table [data $path "area table"]
    only_keys $table $table_keys $path
    foreach key $table_keys {
        if {![dict exists $table $key]} {
            fail "$path: missing key '$key'"
        }
    }
    set cell [dict get $table cell]
    if {![is_name $cell]} {
        fail "$path: key cell: '$cell' is not a cell name"
    }
    set where "$path: cell $cell"
    set limit [dict get $table limit]
    if {![positive $limit]} {
        fail "$where: key limit: '$limit' is not a positive area"
    }

    set lines [dict get $table lines]
    if {[catch {dict size $lines} count] || $count == 0} {
        fail "$where: key lines: expected line names and their entries"
    }
    once $lines "$where: key lines: line" named
    set total 0.0
    dict for {name line} $lines {
        set at "$where: line $name"
        only_keys $line $line_keys $at
        once $line "$at: key" given
        if {![dict exists $line budget]} {
            fail "$at: missing key 'budget'"
        }
        set budget [dict get $line budget]
        if {![positive $budget]} {
            fail "$at: key budget: '$budget' is not a positive area"
        }
        if {[dict exists $line block] && ![is_name [dict get $line block]]} {
            fail "$at: key block: '[dict get $line block]' is not a cell name"
        }
        set total [expr {$total + $budget}]

        if {![dict exists $line parts]} continue
        set parts [dict get $line parts]
        if {[catch {dict size $parts} count] || $count == 0} {
            fail "$at: key parts: expected part names and their entries"
        }
        once $parts "$at: key parts: part" named
        set sum 0.0
        dict for {part entry} $parts {
            set within "$at: part $part"
            only_keys $entry $part_keys $within
            once $entry "$within: key" given
            if {![dict exists $entry budget] || ![positive [dict get $entry budget]]} {
                fail "$within: key budget: expected a positive area"
            }
            if {![dict exists $entry count]} {
                dict set lines $name parts $part count 1
            } elseif {![string is integer -strict [dict get $entry count]] || [dict get $entry count] < 1} {
                fail "$within: key count: '[dict get $entry count]' is not a whole number of at least 1"
            }
            if {[dict exists $entry block] && ![is_name [dict get $entry block]]} {
                fail "$within: key block: '[dict get $entry block]' is not a cell name"
            }
            set sum [expr {$sum + [dict get $lines $name parts $part count] * [dict get $entry budget]}]
        }
        if {[over_limit $sum $budget]} {
            fail "$at: the parts' budgets add up to [number $sum] um2, over the line's [number $budget] um2"
        }
    }

    set missing {}
    foreach name $required {
        if {![dict exists $lines $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        fail "$where: no line [join $missing {, no line }]"
    }
    if {[over_limit $total $limit]} {
        fail "$where: the lines' budgets add up to [number $total] um2, over the limit of [number $limit] um2"
    }
    dict set table lines $lines
    dict set table total $total
    return $table
}

# GDS BOXES

# Every cell of a GDS file by name, with whether it is a top cell, its box
# in um as {left bottom right top} ({} for an empty cell) and its places,
# each {PARENT X Y} for a shifted instance or {PARENT other}.
proc ::retina::area::boxes {path} {
    variable helper
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        fail "PYTHON_EXE is not set, so the GDS boxes cannot be read"
    }
    if {[catch {exec $::env(PYTHON_EXE) $helper $path 2>@1} output options]} {
        regsub {\n?child process exited abnormally$} $output {} output
        set reason [lindex [split [string trim $output] \n] end]
        if {$reason eq ""} {
            set reason [lindex [dict get $options -errorcode] 0]
        }
        fail "[file tail $helper]: $reason"
    }

    set cells {}
    set instances {}
    set number {([-+0-9.eE]+)}
    foreach line [split $output \n] {
        if {[regexp "^place (\\S+) (\\S+) $number $number\$" $line -> parent name x y]
            && [finite $x] && [finite $y]} {
            lappend instances [list $name $parent $x $y]
            continue
        }
        if {[regexp {^place (\S+) (\S+) other$} $line -> parent name]} {
            lappend instances [list $name $parent other]
            continue
        }
        if {[regexp "^cell (\\S+) (top|sub) $number $number $number $number\$" $line -> name kind left bottom right top]
            && [finite $left] && [finite $bottom] && [finite $right] && [finite $top]
            && $right > $left && $top > $bottom} {
            set box [list $left $bottom $right $top]
        } elseif {[regexp {^cell (\S+) (top|sub) empty$} $line -> name kind]} {
            set box {}
        } else {
            fail "$path: [file tail $helper] prints an unparsed line '$line'"
        }
        if {[dict exists $cells $name]} {
            fail "$path: [file tail $helper] prints cell $name twice"
        }
        dict set cells $name [dict create top [expr {$kind eq "top"}] box $box places {}]
    }
    if {[dict size $cells] == 0} {
        fail "$path: [file tail $helper] prints no cell"
    }
    foreach instance $instances {
        set shift [lassign $instance name parent]
        if {![dict exists $cells $name] || ![dict exists $cells $parent]} {
            fail "$path: [file tail $helper] places cell $name in $parent but lists no such cell"
        }
        set places [dict get $cells $name places]
        lappend places [list $parent {*}$shift]
        dict set cells $name places $places
    }
    return $cells
}

proc ::retina::area::box_area {box} {
    lassign $box left bottom right top
    expr {($right - $left) * ($top - $bottom)}
}

# The block must be the one top cell of its GDS file.
proc ::retina::area::top_area {cells block path} {
    set tops [lsort [dict keys [dict filter $cells script {name cell} {dict get $cell top}]]]
    if {$tops ne [list $block]} {
        fail "$path: the top cells are '[join $tops {, }]', not $block alone"
    }
    set box [dict get $cells $block box]
    if {[llength $box] == 0} {
        fail "$path: cell $block is empty"
    }
    box_area $box
}

# THE TILER'S RECORD

proc ::retina::area::show_box {box} {
    join [lmap value $box {format %.3f $value}]
}

proc ::retina::area::same_box {first second} {
    variable edge_tolerance
    foreach a $first b $second {
        if {abs($a - $b) > $edge_tolerance} {
            return 0
        }
    }
    return 1
}

# Shift of the one instance of cell in the block's top cell.
proc ::retina::area::shift_in {cells cell block gds at} {
    set places [lsearch -all -inline -exact -index 0 [dict get $cells $cell places] $block]
    if {[llength $places] != 1} {
        fail "$at: cell $cell is placed [llength $places] times in cell $block of $gds, not once"
    }
    set shift [lrange [lindex $places 0] 1 end]
    if {$shift eq "other"} {
        fail "$at: cell $cell is placed in cell $block of $gds rotated, mirrored, magnified or as an array, which the record cannot hold"
    }
    return $shift
}

proc ::retina::area::shifted {box shift} {
    lassign $box left bottom right top
    lassign $shift x y
    list [expr {$left + $x}] [expr {$bottom + $y}] [expr {$right + $x}] [expr {$top + $y}]
}

# The record holds each box as placed in the block, so the GDS box of the
# cell is shifted by its instance in the block's top cell. A part that is a
# whole block is also held against the top cell of its own GDS, placed at
# the same spot.
proc ::retina::area::check_box {part box cell block plan cells gds at} {
    if {[dict exists $plan instances $part]} {
        set sub [dict get $plan instances $part cell]
        if {$cell ne $sub} {
            fail "$at: the record names cell $cell, but the plan places block $sub"
        }
    }
    set shift [shift_in $cells $cell $block $gds $at]
    set own [dict get $cells $cell box]
    if {[llength $own] == 0} {
        fail "$at: cell $cell is empty in $gds"
    }
    set drawn [shifted $own $shift]
    if {![same_box $box $drawn]} {
        fail "$at: the record's box {[show_box $box]} differs from the box {[show_box $drawn]} of cell $cell as placed in $gds"
    }
    if {![info exists sub]} return

    set path [file join [file dirname $gds] $sub.gds]
    if {![file exists $path]} {
        fail "$at: $path: no layout of $sub"
    }
    set blocks [boxes $path]
    top_area $blocks $sub $path
    set drawn [shifted [dict get $blocks $sub box] $shift]
    if {![same_box $box $drawn]} {
        fail "$at: the record's box {[show_box $box]} differs from the box {[show_box $drawn]} of the top cell of $path, placed as cell $cell is in $gds"
    }
}

# Gives each part's record entry with its box area added.
proc ::retina::area::record {path block plan cells gds} {
    variable record_keys
    set record [data $path "tiles record"]
    only_keys $record $record_keys $path
    foreach key $record_keys {
        if {![dict exists $record $key]} {
            fail "$path: missing key '$key'"
        }
    }
    if {[dict get $record cell] ne $block} {
        fail "$path: key cell: '[dict get $record cell]', not $block"
    }
    set where "$path: cell $block"
    if {![positive [dict get $record pitch]]} {
        fail "$where: key pitch: '[dict get $record pitch]' is not a positive length"
    }

    set leaves [dict get $record leaves]
    if {[catch {dict size $leaves}]} {
        fail "$where: key leaves: expected part names and their entries"
    }
    set parts [::retina::plan::parts $plan]
    set found {}
    dict for {part leaf} $leaves {
        set at "$where: leaf $part"
        if {$part ni $parts} {
            fail "$at: neither a leaf nor an instance of the plan"
        }
        only_keys $leaf {cell box} $at
        if {![dict exists $leaf cell] || ![dict exists $leaf box]} {
            fail "$at: expected exactly the keys cell and box"
        }
        set cell [dict get $leaf cell]
        if {![dict exists $cells $cell]} {
            fail "$at: $gds holds no cell $cell"
        }
        set box [dict get $leaf box]
        if {[catch {llength $box} count] || $count != 4} {
            fail "$at: key box: expected left, bottom, right and top"
        }
        foreach value $box {
            if {![finite $value]} {
                fail "$at: key box: '$value' is not a number"
            }
        }
        lassign $box left bottom right top
        if {$right <= $left || $top <= $bottom} {
            fail "$at: key box: {$box} encloses no area"
        }
        check_box $part $box $cell $block $plan $cells $gds $at
        dict set found $part [dict create cell $cell box $box area [box_area $box]]
    }
    foreach part $parts {
        if {![dict exists $found $part]} {
            fail "$where: no leaf $part"
        }
    }
    return $found
}

# PLAN FIGURES

# Device count, gate area and MiM plate area of some devices. A
# capacitor counts its units, and a diode adds to neither area.
proc ::retina::area::tally {devices} {
    set count 0
    set gate 0.0
    set plate 0.0
    dict for {name device} $devices {
        set area [expr {[dict get $device w] * [dict get $device l]}]
        if {[::retina::plan::kind [dict get $device model]] eq "capacitor"} {
            set units [dict get $device count]
            incr count $units
            set plate [expr {$plate + $units * $area}]
        } elseif {[::retina::plan::kind [dict get $device model]] eq "diode"} {
            incr count
        } else {
            incr count
            set gate [expr {$gate + $area}]
        }
    }
    list $count $gate $plate
}

proc ::retina::area::whole {plan} {
    lassign [tally [dict get $plan devices]] count gate plate
    if {[dict exists $plan instances]} {
        dict for {name instance} [dict get $plan instances] {
            lassign [whole [dict get $plan subcells [dict get $instance cell]]] more more_gate more_plate
            incr count $more
            set gate [expr {$gate + $more_gate}]
            set plate [expr {$plate + $more_plate}]
        }
    }
    list $count $gate $plate
}

proc ::retina::area::part_figures {plan part} {
    if {[dict exists $plan instances $part]} {
        return [whole [dict get $plan subcells [dict get $plan instances $part cell]]]
    }
    tally [::retina::plan::leaf_devices $plan $part]
}

proc ::retina::area::plan_of {block folder} {
    set path [file join $folder $block.tcl]
    set plan [::retina::plan::read $path]
    if {[dict get $plan cell] ne $block} {
        fail "$path: holds cell [dict get $plan cell], not $block"
    }
    list $path $plan
}

# Budgets of the names, each of which the plan must give.
proc ::retina::area::budgets {plan path names} {
    set cell [dict get $plan cell]
    set where "$path: cell $cell"
    if {$cell in [::retina::plan::parts $plan]} {
        fail "$where: a part is named $cell too, so key budget cannot hold the areas of both"
    }
    if {![dict exists $plan budget]} {
        fail "$where: no key budget"
    }
    set budget [dict get $plan budget]
    set missing {}
    foreach name $names {
        if {![dict exists $budget $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        fail "$where: key budget: no area for [join $missing {, }]"
    }
    dict filter $budget key {*}$names
}

# BLOCKS

proc ::retina::area::measure {block plan_folder gds_folder} {
    lassign [plan_of $block $plan_folder] plan_path plan
    set parts [::retina::plan::parts $plan]
    set budget [budgets $plan $plan_path [concat [list $block] $parts]]

    set gds [file join $gds_folder $block.gds]
    if {![file exists $gds]} {
        fail "$gds: no layout of $block"
    }
    set cells [boxes $gds]
    set box [top_area $cells $block $gds]
    set leaves [record [file join $gds_folder $block.tiles.tcl] $block $plan $cells $gds]

    set rows [list [concat [list $block] [whole $plan] [list $box [dict get $budget $block]]]]
    foreach part $parts {
        lappend rows [concat [list $part] [part_figures $plan $part] \
            [list [dict get $leaves $part area] [dict get $budget $part]]]
    }
    dict create plan $plan_path gds $gds box $box rows $rows
}

proc ::retina::area::over {box budget} {
    if {$box > $budget} {
        return "  over by [number [expr {$box - $budget}]] um2"
    }
    return ""
}

proc ::retina::area::row {name count gate plate box budget} {
    set columns [list $name $count]
    foreach value [list $gate $plate] {
        if {$value > 0} {
            lappend columns [number $value]
        } else {
            lappend columns -
        }
    }
    string cat [format "%-18s %7d %11s %11s %11s %11s" {*}$columns [number $box] [number $budget]] \
        [over $box $budget]
}

proc ::retina::area::block_lines {block measured} {
    set lines [list "block $block: plan [dict get $measured plan], layout [dict get $measured gds]" \
        [format "%-18s %7s %11s %11s %11s %11s" name devices "gate um2" "plate um2" "box um2" "budget um2"]]
    set indent ""
    foreach item [dict get $measured rows] {
        lassign $item name count gate plate box budget
        lappend lines [row $indent$name $count $gate $plate $box $budget]
        set indent "  "
    }
    return $lines
}

# THE PIXEL'S LINES

# Budget of a block named by the table, checked against its own plan, and
# its box when it has been built.
proc ::retina::area::drawn {block budget where plan_folder gds_folder measured} {
    lassign [plan_of $block $plan_folder] plan_path plan
    set own [dict get [budgets $plan $plan_path [list $block]] $block]
    if {abs($own - $budget) > $budget * $::retina::area::slack} {
        fail "$where: block $block has a budget of [number $own] um2 in $plan_path, not the table's [number $budget] um2"
    }
    if {[dict exists $measured $block]} {
        return [dict get $measured $block box]
    }
    set gds [file join $gds_folder $block.gds]
    if {![file exists $gds]} {
        return ""
    }
    top_area [boxes $gds] $block $gds
}

proc ::retina::area::line_row {name budget block box} {
    if {$block eq ""} {
        return [format "%-18s %11s  %-12s %11s" $name [number $budget] - -]
    }
    if {$box eq ""} {
        return [format "%-18s %11s  %-12s %11s" $name [number $budget] $block "not built"]
    }
    string cat [format "%-18s %11s  %-12s %11s" $name [number $budget] $block [number $box]] [over $box $budget]
}

proc ::retina::area::table_lines {table path plan_folder gds_folder measured} {
    set cell [dict get $table cell]
    set limit [dict get $table limit]
    set total [dict get $table total]
    set lines [list "pixel $cell: table $path" \
        [format "%-18s %11s  %-12s %11s" line "budget um2" block "box um2"]]
    dict for {name line} [dict get $table lines] {
        set where "$path: cell $cell: line $name"
        set budget [dict get $line budget]
        set block ""
        set box ""
        if {[dict exists $line block]} {
            set block [dict get $line block]
            set box [drawn $block $budget $where $plan_folder $gds_folder $measured]
        }
        lappend lines [line_row $name $budget $block $box]

        if {![dict exists $line parts]} continue
        dict for {part entry} [dict get $line parts] {
            set count [dict get $entry count]
            set each [dict get $entry budget]
            set block ""
            set box ""
            if {[dict exists $entry block]} {
                set block [dict get $entry block]
                set box [drawn $block $each "$where: part $part" $plan_folder $gds_folder $measured]
                if {$box ne ""} {
                    set box [expr {$count * $box}]
                }
            }
            lappend lines [line_row "  $part x$count" [expr {$count * $each}] $block $box]
        }
    }
    lappend lines [format "%-18s %11s  limit %s um2, %s um2 to spare" total [number $total] \
        [number $limit] [number [expr {$limit - $total}]]]
    return $lines
}

# SECOND MEASURE OF THE BOX

proc ::retina::area::against_report {block box folder} {
    variable report_share
    set path [file join $folder report.json]
    set figures [::retina::mc::report_figures $folder]
    set key $block.area_um2
    if {[catch {dict exists $figures $key} present] || !$present} {
        fail "$path: the report holds no figure $key"
    }
    set figure [dict get $figures $key]
    if {![positive $figure]} {
        fail "$path: the figure $key is '$figure', not a positive area"
    }
    set apart [expr {abs($box - $figure) / double($figure)}]
    set words [format "%.3f%% apart (at most %g%%)" [expr {100 * $apart}] [expr {100 * $report_share}]]
    if {$apart > $report_share} {
        fail "$block: the GDS box of [number $box] um2 and the report's $key of [number $figure] um2 are $words"
    }
    return "report $block: box [number $box] um2, $key [number $figure] um2 in $path, $words"
}

# COMMAND

# Splits repeated --report BLOCK=FOLDER options from the other words.
proc ::retina::area::arguments {words} {
    set reports {}
    set others {}
    while {[llength $words] > 0} {
        set words [lassign $words word]
        if {$word eq "--report"} {
            if {[llength $words] == 0} {
                fail "--report has no BLOCK=FOLDER"
            }
            set words [lassign $words value]
            if {![regexp {^([A-Za-z][A-Za-z0-9_]*)=(.+)$} $value -> block folder]} {
                fail "--report $value is not BLOCK=FOLDER"
            }
            if {[dict exists $reports $block]} {
                fail "--report names $block twice"
            }
            dict set reports $block $folder
        } elseif {[string match --* $word]} {
            fail "unknown option $word"
        } else {
            lappend others $word
        }
    }
    list $reports $others
}

# Every check runs before the first line is printed.
proc ::retina::area::run {table_path plan_folder gds_folder blocks reports} {
    set table [table $table_path]
    set seen {}
    foreach block $blocks {
        if {![is_name $block]} {
            fail "'$block' is not a block name"
        }
        if {$block in $seen} {
            fail "block $block is named twice"
        }
        lappend seen $block
    }
    foreach block [dict keys $reports] {
        if {$block ni $blocks} {
            fail "--report $block: $block is not among the blocks measured"
        }
    }

    set measured {}
    foreach block $blocks {
        dict set measured $block [measure $block $plan_folder $gds_folder]
    }
    set lines {}
    foreach block $blocks {
        lappend lines {*}[block_lines $block [dict get $measured $block]] ""
    }
    lappend lines {*}[table_lines $table $table_path $plan_folder $gds_folder $measured]
    dict for {block folder} $reports {
        lappend lines [against_report $block [dict get $measured $block box] $folder]
    }
    return $lines
}
