set here [file dirname [file normalize [info script]]]

# plan and output folder, relative to where magic runs
set plan_path [expr {[info exists ::env(RETINA_PLAN)] ? $::env(RETINA_PLAN) : "build/plans/photoreceptor.tcl"}]
set build [expr {[info exists ::env(RETINA_BUILD)] ? $::env(RETINA_BUILD) : "build"}]

source [file join $here .. tool lib plan.tcl]
source [file join $here .. tool lib tiler.tcl]
foreach file {leaf/draw.tcl leaf/dense.tcl leaf/photodiode.tcl leaf/photoreceptor.tcl leaf/mim.tcl block.tcl} {
    source [file join $here $file]
}

# The two MiM devices of the plan: the one whose bottom plate is on the
# shield's net (the ground array) and the one on another net (the
# coupling array). Both share the top plate's net and unit size, each on
# a leaf of its own.
proc capacitors {plan} {
    set cell [dict get $plan cell]
    set found {}
    dict for {name device} [dict get $plan devices] {
        if {[::retina::plan::kind [dict get $device model]] eq "capacitor"} {
            dict set found $name $device
        }
    }
    if {[dict size $found] != 2} {
        return -code error "$cell: expected two MiM devices, found [dict size $found]"
    }
    set ground {}
    set couple {}
    dict for {name device} $found {
        if {[dict get $device w] != [dict get $device l]} {
            return -code error "$cell: the MiM unit of $name must be square"
        }
        if {[dict get $device bottom] eq $::retina::layout::shield_net} {
            lappend ground $name
        } else {
            lappend couple $name
        }
    }
    if {[llength $ground] != 1 || [llength $couple] != 1} {
        return -code error "$cell: expected one MiM device with its bottom plate on $::retina::layout::shield_net and one on another net"
    }
    set ground [dict get $found [lindex $ground 0]]
    set couple [dict get $found [lindex $couple 0]]
    foreach key {top w model} {
        if {[dict get $ground $key] ne [dict get $couple $key]} {
            return -code error "$cell: the two MiM devices differ in their $key"
        }
    }
    if {[dict get $ground leaf] eq [dict get $couple leaf]} {
        return -code error "$cell: the two MiM devices need a leaf each, not both [dict get $ground leaf]"
    }
    list $ground $couple
}

proc pin_of {record net} {
    foreach pin [dict get $record pins] {
        if {[lindex $pin 0] eq $net} {
            return [lrange $pin 1 2]
        }
    }
    return -code error "leaf [dict get $record name] has no pin $net"
}

# A leaf record of the box alone, for a trial placement.
proc sketch {name box} {
    dict create name $name box $box pins {} rails {} wells {} shield own
}

# Columns of the ground array, the most that leave the coupling array's
# climb east of the ground array and the coupling array inside the width
# of the row under them. The coupling array's pins stand over the core's
# pins on their nets. Returns the columns and the coupling array's pin x
# in its own box.
proc array_columns {plan leaves ground couple pitch} {
    set cell [dict get $plan cell]
    set margin [expr {$::retina::layout::mim_keepout - $::retina::layout::mim_space / 2.0}]
    set count [dict get $ground count]
    set ground_leaf [dict get $ground leaf]
    set couple_leaf [dict get $couple leaf]
    set top [dict get $couple top]
    set bottom [dict get $couple bottom]
    for {set columns $count} {$columns >= 1} {incr columns -1} {
        set rows [expr {($count + $columns - 1) / $columns}]
        set width [::retina::layout::grid_up [expr {2 * $margin + $columns * $pitch}]]
        set height [::retina::layout::grid_up [expr {2 * $margin + $rows * $pitch}]]
        set grid $::retina::layout::pitch
        set trial [dict merge $leaves [dict create $ground_leaf [sketch $ground_leaf [list 0 0 $width $height]] \
            $couple_leaf [sketch $couple_leaf [list 0 0 $grid $grid]]]]
        set placed [::retina::tiler::arrange [dict get $plan tiles] $trial]
        set x [lindex [dict get $placed $couple_leaf box] 0]
        set width_under 0
        dict for {name record} $placed {
            if {$name ni [list $ground_leaf $couple_leaf]} {
                set width_under [expr {max($width_under, [lindex [dict get $record box] 2])}]
            }
        }
        set found {}
        dict for {name record} $placed {
            foreach pin [dict get $record pins] {
                lassign $pin net px
                if {$net in [list $top $bottom] && ![dict exists $found $net]} {
                    dict set found $net [expr {$px - $x}]
                }
            }
        }
        foreach net [list $top $bottom] {
            if {![dict exists $found $net]} {
                return -code error "$cell: no leaf under the coupling array has a pin $net"
            }
        }
        set top_x [dict get $found $top]
        set reach [expr {$top_x + $::retina::layout::climb_half + $::retina::tiler::capm_reach}]
        set span [expr {int(ceil(sqrt([dict get $couple count]))) * $pitch - $::retina::layout::mim_space}]
        set couple_width [::retina::layout::grid_up [expr {max($reach, $::retina::tiler::capm_reach) + $span + $::retina::tiler::capm_reach}]]
        if {$top_x - $::retina::layout::climb_half >= $::retina::layout::climb_margin
                && $x + $couple_width <= $width_under + $::retina::tiler::tolerance} {
            return [list $columns [::retina::tiler::tidy $top_x] [::retina::tiler::tidy [dict get $found $bottom]]]
        }
    }
    return -code error "$cell: no column count of the ground array leaves room for the coupling array's climb over the $top pin"
}

# Metal2 from a pin straight up or across to another on the same line.
proc join_pins {from to} {
    lassign $from x1 y1
    lassign $to x2 y2
    if {abs($x1 - $x2) > $::retina::tiler::tolerance && abs($y1 - $y2) > $::retina::tiler::tolerance} {
        return -code error "pins at [::retina::tiler::show $x1] [::retina::tiler::show $y1] and [::retina::tiler::show $x2] [::retina::tiler::show $y2] are on no common line"
    }
    ::retina::layout::m2_wire $x1 $y1 $x2 $y2
}

proc build_photoreceptor {plan_path build} {
    set plan [::retina::plan::read $plan_path]
    set cell [dict get $plan cell]
    file delete [file join $build gds $cell.gds] [file join $build lef $cell.lef] [file join $build gds $cell.tiles.tcl]
    units microns
    snap internal
    drc off
    lassign [capacitors $plan] ground couple
    set side [dict get $ground w]
    set unit_pitch [::retina::layout::snap [expr {$side + $::retina::layout::mim_space}]]

    # CORE AND PHOTODIODE, the photodiode's pin on the core's input line
    set core [::retina::layout::leaf_cell ${cell}_core core {::retina::layout::photoreceptor $plan}]
    set input [dict get [lindex [dict values [::retina::plan::leaf_devices $plan photodiode]] 0] c]
    lassign [pin_of $core $input] - y_input
    set photodiode [::retina::layout::leaf_cell photodiode photodiode {::retina::layout::photodiode $plan photodiode $y_input}]

    # MIM ARRAYS
    set leaves [dict create core $core photodiode $photodiode]
    lassign [array_columns $plan $leaves $ground $couple $unit_pitch] columns top_x bottom_x
    ::retina::layout::mim_unit ${cell}_mim_unit $side
    set ground_leaf [dict get $ground leaf]
    load ${cell}_$ground_leaf
    set array [::retina::layout::mim_array ${cell}_mim_unit [dict get $ground count] $columns]
    lassign [dict get $array ring] rx1 ry1 rx2 ry2
    set keepout $::retina::layout::mim_keepout
    set box [::retina::layout::leaf_box $rx1 $ry1 $rx2 $ry2]
    ::retina::layout::mark_box $box
    dict set leaves $ground_leaf [dict create box $box pins {} rails {} wells {} cell ${cell}_$ground_leaf \
        name $ground_leaf shield [list plate [dict get $ground bottom] [list $rx1 $ry1 $rx2 $ry2] \
        [list [expr {$rx1 + $keepout}] [expr {$ry1 + $keepout}] [expr {$rx2 - $keepout}] [expr {$ry2 - $keepout}]]]]

    set couple_leaf [dict get $couple leaf]
    load ${cell}_$couple_leaf
    set island [::retina::layout::mim_island ${cell}_mim_unit [dict get $couple count] 0 $top_x $bottom_x]
    ::retina::layout::mark_box [dict get $island box]
    lassign [dict get $island pins] tx ty bx by
    dict set leaves $couple_leaf [dict create box [dict get $island box] \
        pins [list [list [dict get $couple top] $tx $ty] [list [dict get $couple bottom] $bx $by]] \
        rails {} wells {} cell ${cell}_$couple_leaf name $couple_leaf \
        shield [list plate [dict get $couple bottom] [dict get $island ring] [dict get $island capm]] \
        plate [dict get $island plate]]

    # TILES
    load $cell
    set placed [::retina::layout::tile $plan $leaves]

    # ROUTES: the input from the photodiode, the top plate and the coupling
    # array's bottom plate from the core's pins
    set core [dict get $placed core]
    join_pins [pin_of [dict get $placed photodiode] $input] [pin_of $core $input]
    foreach net [list [dict get $couple top] [dict get $couple bottom]] {
        join_pins [pin_of $core $net] [pin_of [dict get $placed $couple_leaf] $net]
    }

    # The top plates join on metal4 from the ground array's plate over its
    # ring and into the coupling array's, as wide as the coupling array's
    # plate, because a narrow strap between two wide plates fails met4.5a.
    set ground_placed [dict get $placed $ground_leaf]
    lassign [lindex [dict get $ground_placed shield] 2] gx1 gy1 gx2 gy2
    set margin [expr {$keepout - $::retina::layout::mim_space / 2.0}]
    lassign [dict get $placed $couple_leaf box] cx1 cy1
    lassign [dict get $island plate] px1 py1 px2 py2
    set low [expr {max($gy1 + $margin, $cy1 + $py1)}]
    set high [expr {min($gy2 - $margin, $cy1 + $py2)}]
    if {$high - $low < 3.0} {
        return -code error "$cell: the two arrays' top plates overlap by [::retina::tiler::show [expr {$high - $low}]] um in y, under the 3 um of a wide strap"
    }
    ::retina::layout::rect m4 [expr {$gx2 - $margin - 0.5}] $low [expr {$cx1 + $px1 + 0.5}] $high

    # PORTS
    set ports [::retina::layout::leaf_ports $plan $placed [list core photodiode $ground_leaf $couple_leaf]]
    set ports [::retina::layout::shield $plan $placed $ports]
    ::retina::layout::ports $plan $ports
    ::retina::layout::write_views $cell $build
    ::retina::layout::write_tiles $cell $build $::retina::layout::pitch $placed
}

# Sourced outside Magic, the script only defines its procedures.
if {![namespace exists ::magic]} return

if {[catch {build_photoreceptor $plan_path $build} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
