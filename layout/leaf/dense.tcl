if {[info commands ::retina::layout::rect] eq ""} {
    source [file join [file dirname [info script]] draw.tcl]
}

namespace eval ::retina::layout {
    variable pitch 0.46             ;# abutment grid of leaf boxes and pins
    variable margin 0.2             ;# leaf contents to the box edge
    variable cut 0.17               ;# licon and mcon
    variable cut_end 0.06           ;# diffusion past a contact along the width
    variable cut_side 0.04          ;# diffusion past a contact at a strip end
    variable cut_gate 0.055         ;# contact to gate
    variable overhang 0.25          ;# diffusion past a gate at a strip end
    variable endcap 0.13            ;# poly past diffusion
    variable poly_space 0.21
    variable diff_space 0.27
    variable bar_clear 0.34         ;# diffusion to a poly bar
    variable bar_height 0.27
    variable well_clear 0.34        ;# n diffusion to a neighbour's nwell
    variable tap_height 0.29
    variable rail_half 0.24
    variable rail_inset 0.33        ;# box edge to the rail's centre line
    variable track 0.23             ;# metal1 wire over an mcon

    variable gate_types {
        sky130_fd_pr__nfet_01v8     nfet
        sky130_fd_pr__nfet_01v8_lvt nfetlvt
        sky130_fd_pr__pfet_01v8     pfet
        sky130_fd_pr__pfet_01v8_lvt pfetlvt
    }
}

proc ::retina::layout::gate_type {model} {
    variable gate_types
    if {![dict exists $gate_types $model]} {
        return -code error "no drawn gate type for $model"
    }
    dict get $gate_types $model
}

proc ::retina::layout::on_grid {value} {
    variable pitch
    expr {round($value / $pitch) * $pitch}
}

proc ::retina::layout::grid_up {value} {
    variable pitch
    expr {ceil($value / $pitch - 1e-6) * $pitch}
}

proc ::retina::layout::grid_down {value} {
    variable pitch
    expr {floor($value / $pitch + 1e-6) * $pitch}
}

# STRIPS

# Gate item of a named device for a strip.
proc ::retina::layout::item {devices name} {
    list g $name [dict get $devices $name model] [dict get $devices $name l]
}

# One diffusion strip of type n or p from x, its lower edge at y, w wide.
# Items run west to east: {c NET ?span?} is a contact column, {g NAME MODEL
# L} a gate. Gates that follow each other share the diffusion between them
# with no contact. span is the distance between the gate edges on either
# side of a contact, at least 0.28 um. Returns the gates by name as {x1 x2},
# the contact columns as {NET x} and the strip's extent.
proc ::retina::layout::strip {type x y w items} {
    variable cut
    variable cut_end
    variable cut_side
    variable cut_gate
    variable overhang
    variable poly_space
    variable endcap

    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set at $x
    set previous ""
    set gates {}
    set tops {}
    set contacts {}
    set shapes {}
    foreach item $items {
        switch -- [lindex $item 0] {
            c {
                set net [lindex $item 1]
                set span [expr {[llength $item] > 2 ? [lindex $item 2] : $cut + 2 * $cut_gate}]
                set span [expr {max($span, $cut + 2 * $cut_gate)}]
                if {$previous eq "g"} {
                    set x1 [expr {$at + ($span - $cut) / 2.0}]
                    set after [expr {$x1 + $cut + ($span - $cut) / 2.0}]
                } else {
                    set x1 [expr {$at + $cut_side}]
                    set after [expr {$x1 + $cut + $cut_gate}]
                }
                lappend shapes [list $contact $x1 [expr {$y + $cut_end}] [expr {$x1 + $cut}] [expr {$y + $w - $cut_end}]]
                lappend shapes [list li $x1 [expr {$y - 0.02}] [expr {$x1 + $cut}] [expr {$y + $w + 0.02}]]
                lappend contacts [list $net [expr {$x1 + $cut / 2.0}]]
                set at $after
                set previous c
            }
            g {
                lassign $item - name model length
                if {$previous eq "g"} {
                    set at [expr {$at + $poly_space}]
                } elseif {$previous eq ""} {
                    set at [expr {$at + $overhang}]
                }
                set x2 [expr {$at + $length}]
                lappend shapes [list [gate_type $model] $at $y $x2 [expr {$y + $w}]]
                lappend shapes [list poly $at [expr {$y - $endcap}] $x2 $y]
                lappend shapes [list poly $at [expr {$y + $w}] $x2 [expr {$y + $w + $endcap}]]
                dict set gates $name [list $at $x2]
                dict set tops $name [list $y [expr {$y + $w}]]
                set at $x2
                set previous g
            }
            default {
                return -code error "strip: unknown item '$item'"
            }
        }
    }
    set end [expr {$previous eq "c" ? $at - $cut_gate + $cut_side : $at + $overhang}]
    rect $diffusion $x $y $end [expr {$y + $w}]
    foreach shape $shapes {
        rect {*}$shape
    }
    dict create gates $gates tops $tops contacts $contacts x1 $x x2 $end y1 $y y2 [expr {$y + $w}] type $type
}

# One record of strips drawn side by side, for contact and gate lookups.
proc ::retina::layout::merged {strips} {
    set gates {}
    set tops {}
    set contacts {}
    foreach strip $strips {
        set gates [dict merge $gates [dict get $strip gates]]
        set tops [dict merge $tops [dict get $strip tops]]
        lappend contacts {*}[dict get $strip contacts]
    }
    dict create gates $gates tops $tops contacts $contacts x1 [dict get [lindex $strips 0] x1] \
        x2 [dict get [lindex $strips end] x2] y1 [dict get [lindex $strips 0] y1] \
        y2 [extreme max [lmap strip $strips {dict get $strip y2}]] type [dict get [lindex $strips 0] type]
}

proc ::retina::layout::contact_x {strip net} {
    set found {}
    foreach item [dict get $strip contacts] {
        if {[lindex $item 0] eq $net} {
            lappend found [lindex $item 1]
        }
    }
    if {[llength $found] == 0} {
        return -code error "strip has no contact on $net"
    }
    return $found
}

proc ::retina::layout::gate_x {strip name} {
    lassign [dict get $strip gates $name] x1 x2
    expr {($x1 + $x2) / 2.0}
}

# POLY

# A poly bar north or south of a strip joining the named gates, reaching
# from x1 to x2 at least. Returns the bar's lower edge.
proc ::retina::layout::poly_bar {strip side names {x1 ""} {x2 ""}} {
    variable bar_clear
    variable bar_height
    set xs {}
    if {$x1 ne ""} {lappend xs $x1}
    if {$x2 ne ""} {lappend xs $x2}
    if {$side eq "north"} {
        set edge [dict get $strip y2]
        set low [expr {$edge + $bar_clear}]
    } else {
        set edge [dict get $strip y1]
        set low [expr {$edge - $bar_clear - $bar_height}]
    }
    set high [expr {$low + $bar_height}]
    foreach name $names {
        lassign [dict get $strip gates $name] g1 g2
        lassign [dict get $strip tops $name] own_low own_high
        set own [expr {$side eq "north" ? $own_high : $own_low}]
        lappend xs $g1 $g2
        rect poly $g1 [expr {min($own, $low)}] $g2 [expr {max($own, $high)}]
    }
    rect poly [extreme min $xs] $low [extreme max $xs] $high
    return $low
}

# Poly contact at x in a bar whose lower edge is at low, with its li pad.
# Returns the pad.
proc ::retina::layout::poly_contact {x low} {
    set y1 [expr {$low + 0.05}]
    set y2 [expr {$y1 + 0.17}]
    rect pc [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.175}] $y1 [expr {$x + 0.175}] $y2
}

# METAL

# mcon at x y on li, with its metal1 pad.
proc ::retina::layout::mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# Metal1 along y joining contact columns at the given xs through mcons,
# reaching on to the xs of reach (via landings) without mcons.
proc ::retina::layout::track {xs y {reach {}}} {
    variable track
    foreach x $xs {
        mcon $x $y
    }
    set all [concat $xs $reach]
    set half [expr {$track / 2.0}]
    rect m1 [expr {[extreme min $all] - 0.145}] [expr {$y - $half}] [expr {[extreme max $all] + 0.145}] [expr {$y + $half}]
}

proc ::retina::layout::m1_wire {x1 y1 x2 y2} {
    variable track
    set half [expr {$track / 2.0}]
    rect m1 [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc ::retina::layout::m2_wire {x1 y1 x2 y2} {
    set half 0.15
    rect m2 [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# A leaf pin: metal1 from x y across and up to the grid point gx gy, a via
# there and a metal2 pad. Returns {net gx gy}.
proc ::retina::layout::pin_stub {net x y gx gy} {
    rect m1 [expr {min($x, $gx) - 0.18}] [expr {$y - 0.18}] [expr {max($x, $gx) + 0.18}] [expr {$y + 0.18}]
    rect m1 [expr {$gx - 0.18}] [expr {min($y, $gy) - 0.18}] [expr {$gx + 0.18}] [expr {max($y, $gy) + 0.18}]
    via1 $gx $gy
    rect m2 [expr {$gx - 0.18}] [expr {$gy - 0.18}] [expr {$gx + 0.18}] [expr {$gy + 0.18}]
    list $net [format %.3f $gx] [format %.3f $gy]
}

# RAILS

# Tap strip and metal1 rail centred on y across the full width: a well tap
# (kind n) or a substrate tap (kind p). Returns {y1 y2} of the rail.
proc ::retina::layout::rail {kind x1 x2 y} {
    variable rail_half
    variable tap_height
    set tap [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set half_tap [expr {$tap_height / 2.0}]
    rect $tap [expr {$x1 + 0.2}] [expr {$y - $half_tap}] [expr {$x2 - 0.2}] [expr {$y + $half_tap}]
    rect $contact [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.24}] [expr {$y - 0.085}] [expr {$x2 - 0.24}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]
    set rail [rect m1 $x1 [expr {$y - $rail_half}] $x2 [expr {$y + $rail_half}]]
    list [lindex $rail 2] [lindex $rail 4]
}

proc ::retina::layout::m2_pad {x y} {
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

# The leaf's box: the bounds given, out to the pitch grid.
proc ::retina::layout::leaf_box {x1 y1 x2 y2} {
    list [format %.3f [grid_down $x1]] [format %.3f [grid_down $y1]] \
        [format %.3f [grid_up $x2]] [format %.3f [grid_up $y2]]
}

# Gate area centres of the named gates of a strip, as centroid units.
proc ::retina::layout::units {strip side names} {
    set units {}
    set w [expr {[dict get $strip y2] - [dict get $strip y1]}]
    set y [expr {([dict get $strip y1] + [dict get $strip y2]) / 2.0}]
    foreach name $names {
        lassign [dict get $strip gates $name] x1 x2
        lappend units [list $side [expr {($x1 + $x2) / 2.0}] $y [expr {($x2 - $x1) * $w}]]
    }
    return $units
}

# Pin of a south poly contact at x in a bar whose lower edge is at low:
# li up 0.2 um, so the metal1 keeps clear of a rail under the bar, then
# down to the grid line under it.
proc ::retina::layout::south_pin {net x low} {
    set y [expr {$low + 0.335}]
    rect li [expr {$x - 0.085}] [expr {$low + 0.05}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
    pin_stub $net $x $y [on_grid $x] [grid_down $y]
}
