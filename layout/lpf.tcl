set here [file dirname [file normalize [info script]]]

# plan and output folder, relative to where magic runs
set plan_path [expr {[info exists ::env(RETINA_PLAN)] ? $::env(RETINA_PLAN) : "build/plans/lpf.tcl"}]
set build [expr {[info exists ::env(RETINA_BUILD)] ? $::env(RETINA_BUILD) : "build"}]

source [file join $here .. tool lib plan.tcl]
source [file join $here .. tool lib tiler.tcl]
foreach file {leaf/draw.tcl leaf/dense.tcl leaf/diffpair.tcl leaf/mirror.tcl leaf/mim.tcl block.tcl} {
    source [file join $here $file]
}

# Metal stack from metal1 up to metal4 at x y, for the follower's output.
proc stack {x y} {
    ::retina::layout::via1 $x $y
    foreach {cut lower upper half size} {via2 m2 m3 0.2 0.14 via3 m3 m4 0.25 0.16} {
        ::retina::layout::rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        ::retina::layout::rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        ::retina::layout::rect $cut [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
    }
}

namespace eval ::retina::lpf {
    variable half 0.25              ;# half side of the climb's metal3 and metal4 pads
    variable metal3_space 0.3       ;# met3.2
}

# Centre x of the output's climb east of an array whose ring and leaf box
# end at ring_east and box_east. Its metal3 keeps capm.11 reach from the
# capm and met3.2 spacing from the shield, whose frame fills the box east
# of the ring.
proc climb_at {ring_east box_east} {
    set half $::retina::lpf::half
    set capm_east [expr {$ring_east - $::retina::layout::mim_keepout}]
    ::retina::layout::grid_up [expr {max($capm_east + $::retina::tiler::capm_reach + $half,
                                         $box_east + $::retina::lpf::metal3_space + $half)}]
}

# Columns of the MiM array that give the least box with the ota on top,
# among those whose climb, placed as the build places it, fits under the
# ota east of the array. The array and the ota both start at x 0.
proc array_columns {count pitch ring ota_width ota_height} {
    if {![string is integer -strict $count] || $count < 1} {
        return -code error "lpf: the MiM array needs at least one unit, not $count"
    }
    set margin [::retina::layout::snap $ring]
    set best ""
    for {set columns 1} {$columns <= $count} {incr columns} {
        set rows [expr {($count + $columns - 1) / $columns}]
        set ring_east [::retina::layout::snap [expr {2 * $margin + $columns * $pitch}]]
        set climb [climb_at $ring_east [::retina::layout::grid_up $ring_east]]
        if {$climb + $::retina::lpf::half > $ota_width + $::retina::tiler::tolerance} {
            if {$columns == 1} {
                return -code error "lpf: no room east of the array for the output's climb at [::retina::tiler::show $climb] um, even with one column of MiM units, under an ota [::retina::tiler::show $ota_width] um wide"
            }
            break
        }
        set height [::retina::layout::grid_up [expr {2 * $margin + $rows * $pitch}]]
        set area [expr {$ota_width * ($height + $ota_height)}]
        if {$best eq "" || $area < $best_area - 1e-9} {
            set best $columns
            set best_area $area
        }
    }
    return $best
}

proc build_lpf {plan_path build} {
    set plan [::retina::plan::read $plan_path]
    set cell [dict get $plan cell]
    file delete [file join $build gds $cell.gds] [file join $build lef $cell.lef] [file join $build gds $cell.tiles.tcl]
    units microns
    snap internal
    drc off

    set instances [dict get $plan instances]
    if {[dict size $instances] != 1 || [dict get [lindex [dict values $instances] 0] cell] ne "ota"} {
        return -code error "$cell: expected one instance, of the ota"
    }
    set instance_name [lindex [dict keys $instances] 0]
    set instance [lindex [dict values $instances] 0]
    set joined [dict get $instance pins]
    set capacitors [::retina::plan::leaf_devices $plan mim]
    if {[dict size $capacitors] != 1} {
        return -code error "$cell: expected one MiM array device, found [dict size $capacitors]"
    }
    set capacitor [lindex [dict values $capacitors] 0]
    if {[dict get $capacitor w] != [dict get $capacitor l]} {
        return -code error "$cell: the MiM unit must be square"
    }
    set leaf [dict get $capacitor leaf]

    # net of the ota's port in this cell
    set on {}
    dict for {port net} $joined {
        dict set on $net [expr {[dict exists $on $net] ? [concat [dict get $on $net] $port] : $port}]
    }
    foreach net [list [dict get $capacitor top] [dict get $capacitor bottom]] {
        if {![dict exists $on $net]} {
            return -code error "$cell: the MiM plate net $net reaches no port of the ota"
        }
    }

    # OTA, with its own ports
    set ota_plan [dict get $plan subcells ota]
    lassign [::retina::layout::ota $ota_plan] ota_ports ota_leaves
    ::retina::layout::ports $ota_plan $ota_ports
    set boxes [lmap record [dict values $ota_leaves] {dict get $record box}]
    set ota_box [list [::retina::layout::extreme min [lmap box $boxes {lindex $box 0}]] \
        [::retina::layout::extreme min [lmap box $boxes {lindex $box 1}]] \
        [::retina::layout::extreme max [lmap box $boxes {lindex $box 2}]] \
        [::retina::layout::extreme max [lmap box $boxes {lindex $box 3}]]]
    lassign $ota_box ox1 oy1 ox2 oy2
    set ota [dict create box $ota_box pins {} rails {} wells {} cell ota name $instance_name shield own]

    # MIM ARRAY, its keep-out ring inside the leaf's box
    set side [dict get $capacitor w]
    set unit_pitch [::retina::layout::snap [expr {$side + $::retina::layout::mim_space}]]
    set ring [expr {$::retina::layout::mim_keepout - $::retina::layout::mim_space / 2.0}]
    set columns [array_columns [dict get $capacitor count] $unit_pitch $ring [expr {$ox2 - $ox1}] [expr {$oy2 - $oy1}]]
    ::retina::layout::mim_unit ${cell}_mim_unit $side
    load ${cell}_mim
    set array [::retina::layout::mim_array ${cell}_mim_unit [dict get $capacitor count] $columns]
    lassign [dict get $array ring] rx1 ry1 rx2 ry2
    set keepout $::retina::layout::mim_keepout
    set capm [list [expr {$rx1 + $keepout}] [expr {$ry1 + $keepout}] [expr {$rx2 - $keepout}] [expr {$ry2 - $keepout}]]
    ::retina::layout::mark_box [::retina::layout::leaf_box $rx1 $ry1 $rx2 $ry2]
    set mim [dict create box [::retina::layout::leaf_box $rx1 $ry1 $rx2 $ry2] pins {} rails {} wells {} \
        cell ${cell}_mim name $leaf shield [list plate [dict get $capacitor bottom] [list $rx1 $ry1 $rx2 $ry2] $capm]]

    # TILES: the array under the ota
    load $cell
    set placed [::retina::layout::tile $plan [dict create $instance_name $ota $leaf $mim]]
    lassign [dict get $placed $instance_name box] px1 py1
    set dx [expr {$px1 - $ox1}]
    set dy [expr {$py1 - $oy1}]
    lassign [dict get $placed $leaf box] mx1 my1

    set shifted {}
    dict for {net rectangles} $ota_ports {
        dict set shifted $net [lmap rectangle $rectangles {::retina::layout::shifted $rectangle $dx $dy}]
    }

    # OUTPUT AND FEEDBACK: the ota's output and inverting input drop on
    # metal2 under the array's first row and run east past it, where the
    # climb to metal4 lies over no junction and out of capm.11 reach, and a
    # metal4 strap joins the top plate. A climb inside the ota would need a
    # hole in the shield over its well.
    set output [dict get $capacitor top]
    set ports [dict get $on $output]
    if {[llength $ports] != 2} {
        return -code error "$cell: expected the ota's output and inverting input on $output, found '$ports'"
    }
    lassign [lindex [dict get $placed $leaf shield] 2] - - ring_east
    lassign [lindex [dict get $placed $leaf shield] 3] cx1 cy1 cx2 cy2
    lassign [dict get $placed $leaf box] - - box_east
    set trunk [::retina::layout::snap [expr {$my1 + $ry1 + $::retina::layout::mim_keepout + ($unit_pitch - $::retina::layout::mim_space) / 2.0}]]
    set half $::retina::lpf::half
    set climb [climb_at $ring_east $box_east]
    lassign [dict get $placed $instance_name box] - oy1 ox2
    if {$climb + $half > $ox2 + $::retina::tiler::tolerance || $trunk + $half > $oy1 - $::retina::lpf::metal3_space} {
        return -code error "$cell: no room east of the array for the output's climb at [::retina::tiler::show $climb] um"
    }
    foreach port $ports {
        set pad [lindex [dict get $shifted $port] 0]
        set x [::retina::layout::centre $pad x]
        set y [::retina::layout::centre $pad y]
        ::retina::layout::m2_wire $x $y $x $trunk
        ::retina::layout::m2_wire $x $trunk $climb $trunk
    }
    stack $climb $trunk
    ::retina::layout::rect m4 [expr {$cx2 - 1.0}] [expr {$trunk - $half}] [expr {$climb + $half}] [expr {$trunk + $half}]

    set pins [::retina::layout::shield $plan $placed {}]

    # PORTS
    dict for {port net} $joined {
        if {![dict exists $pins $net]} {
            dict set pins $net [dict get $shifted $port]
        }
    }
    ::retina::layout::ports $plan $pins
    ::retina::layout::write_views $cell $build
    ::retina::layout::write_tiles $cell $build $::retina::layout::pitch $placed
}

# Sourced outside Magic, the script only defines its procedures.
if {![namespace exists ::magic]} return

if {[catch {build_lpf $plan_path $build} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
