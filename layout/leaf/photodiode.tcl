if {[info commands ::retina::layout::pin_stub] eq ""} {
    source [file join [file dirname [info script]] dense.tcl]
}

namespace eval ::retina::layout {
    variable cathode_cuts 3         ;# licon cuts along the cathode contact
}

# PHOTODIODE

# The photodiode in the current cell: an n+ diffusion square on the
# substrate with its cathode contacted along the middle of the east edge,
# and the pin beside it, off the diffusion. The light shield check finds
# the photodiode by its cell name, and exempts only li1 and metal1 within
# 0.1 um of its own contact cuts. The contact is exactly as long as its cut
# array, because Magic centres the cuts and the li1 that encloses the
# contact's ends would otherwise lie over the opening away from any cut.
# The pin stands on the grid line pin_y, or by the middle of the edge.
# Returns the leaf record.
proc ::retina::layout::photodiode {plan {leaf photodiode} {pin_y ""}} {
    variable cathode_cuts
    variable cut
    variable cut_end
    variable diff_space

    set devices [::retina::plan::leaf_devices $plan $leaf]
    if {[dict size $devices] != 1} {
        return -code error "$leaf: expected one photodiode, found [dict size $devices]"
    }
    set name [lindex [dict keys $devices] 0]
    set device [dict get $devices $name]
    set side [dict get $device w]
    if {[dict get $device l] != $side} {
        return -code error "$leaf: $name must be square, not [dict get $device w] x [dict get $device l] um"
    }
    set cathode [dict get $device c]

    # The diffusion is centred in y. The pin's metal2 pad stands off it on
    # the east, the core's side, whose well is then over 0.34 um away.
    set height [grid_up [expr {$side + 2 * $diff_space}]]
    set x1 [expr {($height - $side) / 2.0}]
    set y1 $x1
    set x2 [expr {$x1 + $side}]
    set y2 [expr {$y1 + $side}]
    set gx [grid_up [expr {$x2 + 0.18}]]
    set box [leaf_box 0 0 [expr {$gx + 0.18 + 0.1}] $height]
    lassign $box bx1 by1 bx2 by2
    set gy [expr {$pin_y eq "" ? [on_grid [expr {($by1 + $by2) / 2.0}]] : $pin_y}]
    set length [expr {$cathode_cuts * 2 * $cut - $cut}]
    if {[::retina::tiler::off_pitch $gy $::retina::layout::pitch]
            || $gy - $length / 2.0 < $y1 + $cut_end || $gy + $length / 2.0 > $y2 - $cut_end} {
        return -code error "$leaf: a pin at y [::retina::tiler::show $gy] is off the grid or leaves the cathode contact off the diffusion"
    }
    rect ndiode $x1 $y1 $x2 $y2

    # CATHODE
    set cx1 [expr {$x2 - $cut_end - $cut}]
    set cy1 [expr {$gy - $length / 2.0}]
    set cy2 [expr {$gy + $length / 2.0}]
    rect ndiodec $cx1 $cy1 [expr {$cx1 + $cut}] $cy2
    rect li $cx1 [expr {$cy1 - 0.08}] [expr {$gx + 0.085}] [expr {$cy2 + 0.08}]
    mcon $gx $gy
    set pins [list [pin_stub $cathode $gx $gy $gx $gy]]

    dict create box $box pins $pins rails {} wells {} shield open units {} devices [list $name]
}
