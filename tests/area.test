package require tcltest 2
namespace import -force ::tcltest::*
foreach library {plan mc area} {
    source [file join $::root tool lib $library.tcl]
}

set area_retina [file join $::root tool retina]
set area_cases [file join $::root tests cases]
set area_plans [file join $area_cases area_plans]
set area_table [file join $area_cases area_table.tcl]
set area_errors [makeFile {} area_stderr.txt]

# Writes a GDS file of rectangles with tests/cases/area_gds.py.
proc area_gds {path args} {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "test setup: PYTHON_EXE is not set"
    }
    exec $::env(PYTHON_EXE) [file join $::area_cases area_gds.py] $path {*}$args
}

proc area_copy {from to} {
    file copy -force [file join $::area_cases area_tiles $from.tiles.tcl] [file join $to $from.tiles.tcl]
}

# LAYOUTS

# amp is 20 x 15 um, its pair 100 um2 and its load 200 um2. filter is
# 40 x 20 um, 100 um2 over its budget, with the amp and a 400 um2 MiM leaf.
set area_layouts [makeDirectory area_gds]
area_gds [file join $area_layouts amp.gds] top:amp:0,0,20,15 sub:amp_pair:0,0,20,5 sub:amp_load:0,5,20,15
area_gds [file join $area_layouts filter.gds] top:filter:0,0,40,20 sub:amp:0,0,20,15 sub:filter_mim:20,0,40,20
area_copy amp $area_layouts
area_copy filter $area_layouts

# Runs tool/retina area and gives back the exit code, stdout and stderr.
proc area_run {args} {
    set status [catch {exec tclsh $::area_retina area {*}$args 2> $::area_errors} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $::area_errors]
    set message [string trim [read $channel]]
    close $channel
    list $code $output $message
}

# A layout folder holding copies of the good cases, one of them edited.
proc area_folder {name {file ""} {from ""} {to ""}} {
    set folder [makeDirectory $name]
    foreach item [glob -directory $::area_layouts *] {
        file copy -force $item $folder
    }
    if {$file ne ""} {
        area_edit [file join $folder $file] $from $to
    }
    return $folder
}

# A plan folder holding copies of the case plans, one of them edited.
proc area_plan_folder {name file from to} {
    set folder [makeDirectory $name]
    foreach item [glob -directory $::area_plans *.tcl] {
        file copy -force $item $folder
    }
    area_edit [file join $folder $file] $from $to
    return $folder
}

proc area_edit {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "test setup: '$from' is not in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# A signoff folder whose report holds one area figure.
proc area_report {name figure} {
    set folder [makeDirectory $name]
    makeFile "{\"name\": \"amp\", \"figures\": {\"amp.area_um2\": $figure}}" report.json $folder
    return $folder
}

proc area_lines {output from to} {
    lrange [split $output \n] $from $to
}

# THE PIXEL'S TABLE

test area-table-1 {budgets adding up to exactly 5000 pass} -body {
    dict get [::retina::area::table $area_table] total
} -result 5000.0

test area-table-2 {budgets adding up to 5000.005 fail} -body {
    ::retina::area::table [file join $area_cases area_table_over.tcl]
} -returnCodes error -match glob -result {*area_table_over.tcl: cell ab_pixel: the lines' budgets add up to 5000.005 um2, over the limit of 5000.000 um2}

test area-table-3 {budgets adding up to 5001 fail from the command} -body {
    area_run [file join $area_cases area_table_5001.tcl] $area_plans $area_layouts amp
} -match glob -result {1 {} {retina area: *area_table_5001.tcl: cell ab_pixel: the lines' budgets add up to 5001.000 um2, over the limit of 5000.000 um2}}

test area-table-4 {a missing line fails, naming it} -body {
    ::retina::area::table [file join $area_cases area_table_no_line.tcl]
} -returnCodes error -match glob -result {*area_table_no_line.tcl: cell ab_pixel: no line motion_unit}

test area-table-5 {a line that does not close fails, naming its key} -body {
    ::retina::area::table [file join $area_cases area_table_garbled.tcl]
} -returnCodes error -match glob -result {*area_table_garbled.tcl: cell ab_pixel: key lines: its value is not one closed list}

test area-table-6 {parts adding up to 2500.5 fail against their 2500 um2 line} -body {
    ::retina::area::table [file join $area_cases area_table_parts_over.tcl]
} -returnCodes error -match glob -result {*: cell ab_pixel: line motion_unit: the parts' budgets add up to 2500.500 um2, over the line's 2500.000 um2}

test area-table-7 {a budget of nan fails} -setup {
    set area_path [makeFile [string map {1350 nan} [viewFile area_table.tcl $area_cases]] area_nan.tcl]
} -body {
    ::retina::area::table $area_path
} -returnCodes error -match glob -result {*area_nan.tcl: cell ab_pixel: line mim_array: key budget: 'nan' is not a positive area}

test area-table-8 {a missing table and an empty one fail} -body {
    set area_empty [makeFile "# nothing\n" area_empty.tcl]
    list [catch {::retina::area::table [file join $area_cases area_none.tcl]} area_first] $area_first \
        [catch {::retina::area::table $area_empty} area_second] $area_second
} -match glob -result {1 {*area_none.tcl: no area table} 1 {*area_empty.tcl: the area table is empty}}

test area-table-9 {an unknown key of a line fails} -setup {
    set area_path [makeFile [string map {{budget 200} {budget 200 box 3}} [viewFile area_table.tcl $area_cases]] area_key.tcl]
} -body {
    ::retina::area::table $area_path
} -returnCodes error -match glob -result {*: line photoreceptor: unknown key 'box' (allowed: budget about block parts)}

# Each table below passes as a dict, because the dict keeps only the last
# of a repeated name and the sum leaves the other out.

test area-table-10 {a line named twice, the larger budget first, fails naming it} -body {
    ::retina::area::table [file join $area_cases area_table_line_twice.tcl]
} -returnCodes error -match glob -result {*area_table_line_twice.tcl: cell ab_pixel: key lines: line 'photoreceptor' is named twice}

test area-table-11 {a line named twice, the smaller budget first, fails naming it} -body {
    ::retina::area::table [file join $area_cases area_table_line_twice_reversed.tcl]
} -returnCodes error -match glob -result {*area_table_line_twice_reversed.tcl: cell ab_pixel: key lines: line 'photoreceptor' is named twice}

test area-table-12 {a part named twice in a line fails} -body {
    ::retina::area::table [file join $area_cases area_table_part_twice.tcl]
} -returnCodes error -match glob -result {*area_table_part_twice.tcl: cell ab_pixel: line motion_unit: key parts: part 'spare' is named twice}

test area-table-13 {a line giving its budget twice fails} -body {
    ::retina::area::table [file join $area_cases area_table_budget_twice.tcl]
} -returnCodes error -match glob -result {*area_table_budget_twice.tcl: cell ab_pixel: line routing: key 'budget' is given twice}

test area-table-14 {a part giving its budget twice fails} -body {
    ::retina::area::table [file join $area_cases area_table_part_budget_twice.tcl]
} -returnCodes error -match glob -result {*area_table_part_budget_twice.tcl: cell ab_pixel: line motion_unit: part spare: key 'budget' is given twice}

test area-table-15 {the pixel's own table passes} -body {
    dict keys [dict get [::retina::area::table [file join $::root plan area.tcl]] lines]
} -result {mim_array photoreceptor ota motion_unit routing}

# BLOCKS

test area-block-1 {the amp's counts, gate areas, boxes and budgets, its load marked over} -body {
    lassign [area_run $area_table $area_plans $area_layouts amp filter] area_code area_output
    list $area_code {*}[area_lines $area_output 1 4]
} -result [list 0 \
    {name               devices    gate um2   plate um2     box um2  budget um2} \
    {amp                      4      32.000           -     300.000     300.000} \
    {  pair                   2      16.000           -     100.000     100.000} \
    {  load                   2      16.000           -     200.000     120.000  over by 80.000 um2}]

test area-block-2 {the filter counts its MiM units and its instance, and is marked over} -body {
    lassign [area_run $area_table $area_plans $area_layouts amp filter] area_code area_output
    list $area_code {*}[area_lines $area_output 8 10]
} -result [list 0 \
    {filter                   8      32.000      64.000     800.000     700.000  over by 100.000 um2} \
    {  mim                    4           -      64.000     400.000     150.000  over by 250.000 um2} \
    {  AMP                    4      32.000           -     300.000     300.000}]

test area-block-3 {a part without a budget fails} -setup {
    set area_copy_plans [area_plan_folder area_short amp.tcl {budget {amp 300 pair 100 load 120}} {budget {amp 300 pair 100}}]
} -body {
    area_run $area_table $area_copy_plans $area_layouts amp
} -match glob -result {1 {} {retina area: *area_short/amp.tcl: cell amp: key budget: no area for load}}

test area-block-4 {a block without a budget of its own fails} -setup {
    set area_copy_plans [area_plan_folder area_own filter.tcl {filter 700 } {}]
} -body {
    area_run $area_table $area_copy_plans $area_layouts filter
} -match glob -result {1 {} {retina area: *area_own/filter.tcl: cell filter: key budget: no area for filter}}

test area-block-5 {a plan with no budget at all fails} -setup {
    set area_copy_plans [area_plan_folder area_none amp.tcl {budget {amp 300 pair 100 load 120}} {}]
} -body {
    area_run $area_table $area_copy_plans $area_layouts amp
} -match glob -result {1 {} {retina area: *area_none/amp.tcl: cell amp: no key budget}}

test area-block-6 {a missing plan fails} -body {
    area_run $area_table $area_plans $area_layouts mixer
} -match glob -result {1 {} {retina area: *area_plans/mixer.tcl: cell mixer: cannot read the cell plan}}

test area-block-7 {a missing GDS fails} -setup {
    set area_layout [area_folder area_no_gds]
    file delete [file join $area_layout amp.gds]
} -body {
    area_run $area_table $area_plans $area_layout amp
} -match glob -result {1 {} {retina area: *area_no_gds/amp.gds: no layout of amp}}

test area-block-8 {a missing tiles record fails} -setup {
    set area_layout [area_folder area_no_record]
    file delete [file join $area_layout amp.tiles.tcl]
} -body {
    area_run $area_table $area_plans $area_layout amp
} -match glob -result {1 {} {retina area: *area_no_record/amp.tiles.tcl: no tiles record}}

test area-block-9 {a record without one of the plan's parts fails} -setup {
    set area_layout [area_folder area_no_part amp.tiles.tcl {    load {cell amp_load box {0 5 20 15}}} {}]
} -body {
    area_run $area_table $area_plans $area_layout amp
} -match glob -result {1 {} {retina area: *amp.tiles.tcl: cell amp: no leaf load}}

test area-block-10 {a record naming a cell that the GDS does not hold fails} -setup {
    set area_layout [area_folder area_stale amp.tiles.tcl amp_load amp_tail]
} -body {
    area_run $area_table $area_plans $area_layout amp
} -match glob -result {1 {} {retina area: *amp.tiles.tcl: cell amp: leaf load: *area_stale/amp.gds holds no cell amp_tail}}

test area-block-11 {a garbled record fails} -setup {
    set area_layout [area_folder area_garbled_record amp.tiles.tcl "box \{0 5 20 15\}\}" "box \{0 5 20 15\}"]
} -body {
    area_run $area_table $area_plans $area_layout amp
} -match glob -result {1 {} {retina area: *amp.tiles.tcl: cell amp: key leaves: its value is not one closed list}}

test area-block-12 {a leaf box of three numbers fails} -setup {
    set area_layout [area_folder area_three amp.tiles.tcl {box {0 5 20 15}} {box {0 5 20}}]
} -body {
    area_run $area_table $area_plans $area_layout amp
} -match glob -result {1 {} {retina area: *: cell amp: leaf load: key box: expected left, bottom, right and top}}

test area-block-13 {a record of another cell fails} -setup {
    set area_layout [area_folder area_other amp.tiles.tcl {cell amp
pitch} {cell filter
pitch}]
} -body {
    area_run $area_table $area_plans $area_layout amp
} -match glob -result {1 {} {retina area: *amp.tiles.tcl: key cell: 'filter', not amp}}

test area-block-14 {a second top cell fails} -setup {
    set area_layout [area_folder area_two_tops]
    area_gds [file join $area_layout amp.gds] top:amp:0,0,20,15 sub:amp_pair:0,0,20,5 sub:amp_load:0,5,20,15 \
        top:stray:0,0,1,1
} -body {
    area_run $area_table $area_plans $area_layout amp
} -match glob -result {1 {} {retina area: *amp.gds: the top cells are 'amp, stray', not amp alone}}

test area-block-15 {a top cell of another name fails} -setup {
    set area_layout [area_folder area_renamed]
    area_gds [file join $area_layout amp.gds] top:amp_top:0,0,20,15 sub:amp_pair:0,0,20,5 sub:amp_load:0,5,20,15
} -body {
    area_run $area_table $area_plans $area_layout amp
} -match glob -result {1 {} {retina area: *amp.gds: the top cells are 'amp_top', not amp alone}}

test area-block-16 {a part named like its cell fails, since the budget cannot tell them apart} -setup {
    set area_copy_plans [area_plan_folder area_same_name amp.tcl {leaf pair} {leaf amp}]
    area_edit [file join $area_copy_plans amp.tcl] {pair 100 } {}
} -body {
    area_run $area_table $area_copy_plans $area_layouts amp
} -match glob -result {1 {} {retina area: *amp.tcl: cell amp: a part is named amp too, so key budget cannot hold the areas of both}}

test area-block-17 {a block named twice fails} -body {
    area_run $area_table $area_plans $area_layouts amp amp
} -result {1 {} {retina area: block amp is named twice}}

# LEAF BOXES AGAINST THE GDS

proc area_box {box} {
    join [lmap value $box {format %.3f $value}]
}

# A record box one grid step larger or smaller than amp_load at each edge.
set area_index 0
foreach {area_edge area_way area_box} {
    west  larger  {-0.005 5 20 15}
    west  smaller {0.005 5 20 15}
    south larger  {0 4.995 20 15}
    south smaller {0 5.005 20 15}
    east  larger  {0 5 20.005 15}
    east  smaller {0 5 19.995 15}
    north larger  {0 5 20 15.005}
    north smaller {0 5 20 14.995}
} {
    incr area_index
    test area-leaf-$area_index "a record box 5 nm $area_way than the GDS at its $area_edge edge fails" -setup {
        set area_layout [area_folder area_leaf_$area_index amp.tiles.tcl {box {0 5 20 15}} [list box $area_box]]
    } -body {
        area_run $area_table $area_plans $area_layout amp
    } -match glob -result [list 1 {} "retina area: *area_leaf_$area_index/amp.tiles.tcl: cell amp: leaf load: the record's box {[area_box $area_box]} differs from the box {0.000 5.000 20.000 15.000} of cell amp_load as placed in *area_leaf_$area_index/amp.gds"]
}

test area-leaf-9 {a record box exactly equal to its cell's box, placed at an offset, passes} -setup {
    set area_layout [area_folder area_leaf_offset]
    area_gds [file join $area_layout amp.gds] top:amp:0,0,20,15 sub:amp_pair:0,0,20,5 sub:amp_load:0,0,20,10:0,5
} -body {
    lassign [area_run $area_table $area_plans $area_layout amp] area_code area_output area_message
    list $area_code $area_message [lindex [split $area_output \n] 4]
} -result [list 0 {} {  load                   2      16.000           -     200.000     120.000  over by 80.000 um2}]

test area-leaf-10 {a cell drawn at the record box but placed 5 nm north fails} -setup {
    set area_layout [area_folder area_leaf_shifted]
    area_gds [file join $area_layout amp.gds] top:amp:0,0,20,15.005 sub:amp_pair:0,0,20,5 sub:amp_load:0,5,20,15:0,0.005
} -body {
    area_run $area_table $area_plans $area_layout amp
} -match glob -result {1 {} {retina area: *amp.tiles.tcl: cell amp: leaf load: the record's box {0.000 5.000 20.000 15.000} differs from the box {0.000 5.005 20.000 15.005} of cell amp_load as placed in *area_leaf_shifted/amp.gds}}

test area-leaf-11 {a block part whose own GDS is 5 nm taller than the record fails, naming that GDS} -setup {
    set area_layout [area_folder area_leaf_block]
    area_gds [file join $area_layout amp.gds] top:amp:0,0,20,15.005 sub:amp_pair:0,0,20,5 sub:amp_load:0,5,20,15.005
} -body {
    area_run $area_table $area_plans $area_layout filter
} -match glob -result {1 {} {retina area: *filter.tiles.tcl: cell filter: leaf AMP: the record's box {0.000 0.000 20.000 15.000} differs from the box {0.000 0.000 20.000 15.005} of the top cell of *area_leaf_block/amp.gds, placed as cell amp is in *area_leaf_block/filter.gds}}

test area-leaf-12 {a block part whose record box is 5 nm short of both GDS files fails} -setup {
    set area_layout [area_folder area_leaf_block_short filter.tiles.tcl {box {0 0 20 15}} {box {0 0 20 14.995}}]
} -body {
    area_run $area_table $area_plans $area_layout filter
} -match glob -result {1 {} {retina area: *filter.tiles.tcl: cell filter: leaf AMP: the record's box {0.000 0.000 20.000 14.995} differs from the box {0.000 0.000 20.000 15.000} of cell amp as placed in *area_leaf_block_short/filter.gds}}

test area-leaf-13 {a block part without a GDS of its own fails} -setup {
    set area_layout [area_folder area_leaf_no_block]
    file delete [file join $area_layout amp.gds]
} -body {
    area_run $area_table $area_plans $area_layout filter
} -match glob -result {1 {} {retina area: *filter.tiles.tcl: cell filter: leaf AMP: *area_leaf_no_block/amp.gds: no layout of amp}}

test area-leaf-14 {a record naming another cell than the plan's instance fails} -setup {
    set area_layout [area_folder area_leaf_instance filter.tiles.tcl {cell amp box} {cell filter_mim box}]
} -body {
    area_run $area_table $area_plans $area_layout filter
} -match glob -result {1 {} {retina area: *filter.tiles.tcl: cell filter: leaf AMP: the record names cell filter_mim, but the plan places block amp}}

test area-leaf-15 {a leaf cell placed twice in the block fails} -setup {
    set area_layout [area_folder area_leaf_twice]
    area_gds [file join $area_layout amp.gds] top:amp:0,0,20,15 sub:amp_pair:0,0,20,5 sub:amp_load:0,5,20,15 \
        sub:amp_load:0,5,20,15:0,0
} -body {
    area_run $area_table $area_plans $area_layout amp
} -match glob -result {1 {} {retina area: *amp.tiles.tcl: cell amp: leaf load: cell amp_load is placed 2 times in cell amp of *area_leaf_twice/amp.gds, not once}}

test area-leaf-16 {a leaf cell that sits only inside another leaf fails} -setup {
    set area_layout [area_folder area_leaf_nested]
    area_gds [file join $area_layout amp.gds] top:amp:0,0,20,15 sub:amp_pair:0,0,20,5 sub:amp_spare:0,0,1,1 \
        sub:amp_load:0,5,20,15:0,0:amp_spare
} -body {
    area_run $area_table $area_plans $area_layout amp
} -match glob -result {1 {} {retina area: *amp.tiles.tcl: cell amp: leaf load: cell amp_load is placed 0 times in cell amp of *area_leaf_nested/amp.gds, not once}}

test area-leaf-17 {a leaf cell placed rotated, mirrored or arrayed fails} -setup {
    set area_saved $::env(PYTHON_EXE)
    set area_fake [makeFile [join {
        {#!/bin/sh}
        {echo 'cell amp top 0 0 20 15'}
        {echo 'cell amp_pair sub 0 0 20 5'}
        {echo 'cell amp_load sub 0 0 20 10'}
        {echo 'place amp amp_pair 0 0'}
        {echo 'place amp amp_load other'}
    } \n] area_rotated_python.sh]
    file attributes $area_fake -permissions 0755
    set ::env(PYTHON_EXE) $area_fake
} -body {
    area_run $area_table $area_plans $area_layouts amp
} -cleanup {
    set ::env(PYTHON_EXE) $area_saved
} -match glob -result {1 {} {retina area: *amp.tiles.tcl: cell amp: leaf load: cell amp_load is placed in cell amp of *amp.gds rotated, mirrored, magnified or as an array, which the record cannot hold}}

test area-leaf-18 {a leaf cell that is empty in the GDS fails} -setup {
    set area_saved $::env(PYTHON_EXE)
    set area_fake [makeFile [join {
        {#!/bin/sh}
        {echo 'cell amp top 0 0 20 15'}
        {echo 'cell amp_pair sub 0 0 20 5'}
        {echo 'cell amp_load sub empty'}
        {echo 'place amp amp_pair 0 0'}
        {echo 'place amp amp_load 0 5'}
    } \n] area_empty_python.sh]
    file attributes $area_fake -permissions 0755
    set ::env(PYTHON_EXE) $area_fake
} -body {
    area_run $area_table $area_plans $area_layouts amp
} -cleanup {
    set ::env(PYTHON_EXE) $area_saved
} -match glob -result {1 {} {retina area: *amp.tiles.tcl: cell amp: leaf load: cell amp_load is empty in *amp.gds}}

# GDS READER

test area-gds-1 {the helper exits non-zero on a missing GDS} -body {
    catch {exec $::env(PYTHON_EXE) $::retina::area::helper [file join $area_layouts none.gds]} area_message area_options
    set area_errorcode [dict get $area_options -errorcode]
    list [lindex $area_errorcode 0] [lindex $area_errorcode 2] [string match "*none.gds: no readable GDS file*" $area_message]
} -result {CHILDSTATUS 1 1}

test area-gds-2 {a file that is not GDS fails} -setup {
    set area_path [makeFile "not a layout" area_text.gds]
} -body {
    ::retina::area::boxes $area_path
} -returnCodes error -match glob -result {gds_boxes.py: *area_text.gds: cannot read the GDS file: *}

test area-gds-3 {a cut GDS fails} -setup {
    set area_channel [open [file join $area_layouts amp.gds] rb]
    set area_bytes [read $area_channel 120]
    close $area_channel
    set area_path [file join [temporaryDirectory] area_cut.gds]
    set area_channel [open $area_path wb]
    puts -nonewline $area_channel $area_bytes
    close $area_channel
} -body {
    ::retina::area::boxes $area_path
} -cleanup {
    file delete $area_path
} -returnCodes error -match glob -result {gds_boxes.py: *area_cut.gds: cannot read the GDS file: *}

test area-gds-4 {PYTHON_EXE unset fails} -setup {
    set area_saved $::env(PYTHON_EXE)
    unset ::env(PYTHON_EXE)
} -body {
    ::retina::area::boxes [file join $area_layouts amp.gds]
} -cleanup {
    set ::env(PYTHON_EXE) $area_saved
} -returnCodes error -result {PYTHON_EXE is not set, so the GDS boxes cannot be read}

test area-gds-5 {a helper line that does not parse fails} -setup {
    set area_saved $::env(PYTHON_EXE)
    set area_fake [makeFile "#!/bin/sh\necho 'cell amp top 0 0 20'\n" area_fake_python.sh]
    file attributes $area_fake -permissions 0755
    set ::env(PYTHON_EXE) $area_fake
} -body {
    ::retina::area::boxes [file join $area_layouts amp.gds]
} -cleanup {
    set ::env(PYTHON_EXE) $area_saved
} -returnCodes error -match glob -result {*amp.gds: gds_boxes.py prints an unparsed line 'cell amp top 0 0 20'}

test area-gds-6 {the boxes of the amp's cells in um, with where each is placed} -body {
    lsort -stride 2 [::retina::area::boxes [file join $area_layouts amp.gds]]
} -result {amp {top 1 box {0.0 0.0 20.0 15.0} places {}} amp_load {top 0 box {0.0 5.0 20.0 15.0} places {{amp 0.0 0.0}}} amp_pair {top 0 box {0.0 0.0 20.0 5.0} places {{amp 0.0 0.0}}}}

test area-gds-7 {a placement line that does not parse fails} -setup {
    set area_saved $::env(PYTHON_EXE)
    set area_fake [makeFile "#!/bin/sh\necho 'cell amp top 0 0 20 15'\necho 'place amp amp 0'\n" area_place_python.sh]
    file attributes $area_fake -permissions 0755
    set ::env(PYTHON_EXE) $area_fake
} -body {
    ::retina::area::boxes [file join $area_layouts amp.gds]
} -cleanup {
    set ::env(PYTHON_EXE) $area_saved
} -returnCodes error -match glob -result {*amp.gds: gds_boxes.py prints an unparsed line 'place amp amp 0'}

test area-gds-8 {a placement of a cell that the helper does not list fails} -setup {
    set area_saved $::env(PYTHON_EXE)
    set area_fake [makeFile "#!/bin/sh\necho 'cell amp top 0 0 20 15'\necho 'place amp amp_load 0 5'\n" area_ghost_python.sh]
    file attributes $area_fake -permissions 0755
    set ::env(PYTHON_EXE) $area_fake
} -body {
    ::retina::area::boxes [file join $area_layouts amp.gds]
} -cleanup {
    set ::env(PYTHON_EXE) $area_saved
} -returnCodes error -match glob -result {*amp.gds: gds_boxes.py places cell amp_load in amp but lists no such cell}

# THE PIXEL'S LINES

test area-line-1 {the table prints each line, the amp's box and the parts} -body {
    lassign [area_run $area_table $area_plans $area_layouts amp filter] area_code area_output
    list $area_code {*}[area_lines $area_output 12 end]
} -match glob -result [list 0 \
    {pixel ab_pixel: table *area_table.tcl} \
    {line                budget um2  block            box um2} \
    {mim_array             1350.000  -                      -} \
    {photoreceptor          200.000  -                      -} \
    {ota                    300.000  amp              300.000} \
    {motion_unit           2500.000  -                      -} \
    {  filter x2           1400.000  filter          1600.000  over by 200.000 um2} \
    {  spare x1            1100.000  -                      -} \
    {routing                650.000  -                      -} \
    {total                 5000.000  limit 5000.000 um2, 0.000 um2 to spare}]

test area-line-2 {a line's block that was not named is measured from its GDS} -body {
    lassign [area_run $area_table $area_plans $area_layouts amp] area_code area_output area_message
    list $area_code $area_message {*}[lsearch -all -inline -regexp [split $area_output \n] {^(ota|  filter) }]
} -result [list 0 {} \
    {ota                    300.000  amp              300.000} \
    {  filter x2           1400.000  filter          1600.000  over by 200.000 um2}]

test area-line-3 {a line's block without a GDS is printed as not built} -setup {
    set area_layout [area_folder area_unbuilt]
    file delete [file join $area_layout filter.gds]
} -body {
    lassign [area_run $area_table $area_plans $area_layout amp] area_code area_output area_message
    list $area_code $area_message [lsearch -inline -regexp [split $area_output \n] {^  filter }]
} -result [list 0 {} {  filter x2           1400.000  filter         not built}]

test area-line-4 {a line's block whose own budget differs from the line fails} -setup {
    set area_copy_plans [area_plan_folder area_differs amp.tcl {amp 300} {amp 300.5}]
} -body {
    area_run $area_table $area_copy_plans $area_layouts filter
} -match glob -result {1 {} {retina area: *area_table.tcl: cell ab_pixel: line ota: block amp has a budget of 300.500 um2 in *area_differs/amp.tcl, not the table's 300.000 um2}}

test area-line-5 {a part's block whose own budget differs from the part fails} -setup {
    set area_copy_plans [area_plan_folder area_part_differs filter.tcl {filter 700} {filter 699}]
} -body {
    area_run $area_table $area_copy_plans $area_layouts amp
} -match glob -result {1 {} {retina area: *: cell ab_pixel: line motion_unit: part filter: block filter has a budget of 699.000 um2 in *, not the table's 700.000 um2}}

test area-line-6 {a line's block without a plan fails} -setup {
    set area_path [makeFile [string map {{block amp} {block mixer}} [viewFile area_table.tcl $area_cases]] area_mixer.tcl]
} -body {
    area_run $area_path $area_plans $area_layouts amp
} -match glob -result {1 {} {retina area: *area_plans/mixer.tcl: cell mixer: cannot read the cell plan}}

# REPORT

test area-report-1 {a figure 0.5008% over the box fails} -body {
    ::retina::area::against_report amp 300 [area_report area_high_past 301.51]
} -returnCodes error -result {amp: the GDS box of 300.000 um2 and the report's amp.area_um2 of 301.510 um2 are 0.501% apart (at most 0.5%)}

test area-report-2 {a figure 0.4975% over the box passes} -body {
    ::retina::area::against_report amp 300 [area_report area_high_inside 301.5]
} -match glob -result {report amp: box 300.000 um2, amp.area_um2 301.500 um2 in *, 0.498% apart (at most 0.5%)}

test area-report-3 {a figure 0.5025% under the box fails} -body {
    ::retina::area::against_report amp 300 [area_report area_low_past 298.5]
} -returnCodes error -result {amp: the GDS box of 300.000 um2 and the report's amp.area_um2 of 298.500 um2 are 0.503% apart (at most 0.5%)}

test area-report-4 {a figure 0.4992% under the box passes} -body {
    ::retina::area::against_report amp 300 [area_report area_low_inside 298.51]
} -match glob -result {report amp: box 300.000 um2, *0.499% apart (at most 0.5%)}

test area-report-5 {a box exactly 0.5% over the figure passes} -body {
    ::retina::area::against_report amp 1005 [area_report area_exact 1000]
} -match glob -result {report amp: box 1005.000 um2, *0.500% apart (at most 0.5%)}

test area-report-6 {a report without the area figure fails} -body {
    area_run --report amp=[file join $area_cases area_report_no_figure] $area_table $area_plans $area_layouts amp
} -match glob -result {1 {} {retina area: *area_report_no_figure/report.json: the report holds no figure amp.area_um2}}

test area-report-7 {a missing report fails} -body {
    area_run --report amp=[file join $area_cases area_report_none] $area_table $area_plans $area_layouts amp
} -match glob -result {1 {} {retina area: *area_report_none/report.json: no signoff report *}}

test area-report-8 {the command compares the drawn amp with its report} -body {
    lassign [area_run --report amp=[area_report area_drawn 300.9] $area_table $area_plans $area_layouts amp] area_code area_output
    list $area_code [lindex [split $area_output \n] end]
} -match glob -result {0 {report amp: box 300.000 um2, amp.area_um2 300.900 um2 in *, 0.299% apart (at most 0.5%)}}

test area-report-9 {a report for a block that is not measured fails} -body {
    area_run --report filter=[area_report area_filter 800] $area_table $area_plans $area_layouts amp
} -result {1 {} {retina area: --report filter: filter is not among the blocks measured}}

test area-report-10 {a report option without BLOCK=FOLDER prints the usage} -body {
    lassign [area_run --report amp $area_table $area_plans $area_layouts amp] area_code area_output area_message
    list $area_code [string match "usage: retina*" $area_message]
} -result {2 1}

test area-report-11 {a report figure that is not a number fails} -body {
    ::retina::area::against_report amp 300 [area_report area_text_figure {"n/a"}]
} -returnCodes error -match glob -result {*report.json: the figure amp.area_um2 is 'n/a', not a positive area}
