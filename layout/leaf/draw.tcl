namespace eval ::retina::layout {
    variable grid 0.005
    variable pad 0.36               ;# metal around a via1
    variable drawn {}               ;# metal2 and metal3 painted, by cell
}

# SHAPES

proc ::retina::layout::snap {value} {
    variable grid
    format %.3f [expr {round($value / $grid) * $grid}]
}

proc ::retina::layout::rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
    set rectangle [list $layer {*}[box values]]
    if {$layer in {m2 m3}} {
        variable drawn
        dict lappend drawn [cellname list self] $rectangle
    }
    return $rectangle
}

# A cell about to be drawn again keeps no record of its old metal.
proc ::retina::layout::forget {cell} {
    variable drawn
    dict unset drawn $cell
}

proc ::retina::layout::via1 {x y} {
    variable pad
    set half [expr {$pad / 2.0}]
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ::retina::layout::extreme {function values} {
    ::tcl::mathfunc::$function {*}$values
}

# DEVICES

proc ::retina::layout::by_role {devices} {
    set roles {}
    dict for {name device} $devices {
        dict lappend roles [dict get $device role] $name
    }
    return $roles
}

proc ::retina::layout::names {roles role} {
    expr {[dict exists $roles $role] ? [dict get $roles $role] : {}}
}

proc ::retina::layout::only {roles role leaf} {
    set names [names $roles $role]
    if {[llength $names] != 1} {
        return -code error "$leaf: expected one $role device, found [llength $names]"
    }
    lindex $names 0
}

# Follows the series chains that start on net: each next device has its
# source on the drain before and the gate of the first, and a chain ends at
# its first device of role last. Returns the chains, in plan order of their
# first devices. Every device given must belong to a chain.
proc ::retina::layout::chains {devices net last leaf} {
    set chains {}
    set used {}
    dict for {name device} $devices {
        if {[dict get $device s] ne $net} continue
        set chain [list $name]
        set gate [dict get $device g]
        while {[dict get $devices [lindex $chain end] role] ne $last} {
            set end [lindex $chain end]
            set node [dict get $devices $end d]
            set next {}
            dict for {other candidate} $devices {
                if {[dict get $candidate s] eq $node && [dict get $candidate g] eq $gate
                    && $other ni $chain && $other ni $used} {
                    lappend next $other
                }
            }
            if {[llength $next] == 0} {
                return -code error "$leaf: no $last device in series with $end"
            }
            if {[llength $next] > 1} {
                return -code error "$leaf: both [join $next " and "] follow $end in series"
            }
            lappend chain [lindex $next 0]
        }
        lappend chains $chain
        lappend used {*}$chain
    }
    foreach name [dict keys $devices] {
        if {$name ni $used} {
            return -code error "$leaf: $name is in no chain from $net"
        }
    }
    if {[llength $chains] != 2} {
        return -code error "$leaf: expected two chains from $net, found [llength $chains]"
    }
    return $chains
}
