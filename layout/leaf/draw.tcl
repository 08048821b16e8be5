namespace eval ::retina::layout {
    variable grid 0.005
    variable rim 0.265              ;# instance edge to guard ring centre line
    variable ring 0.085             ;# half width of a guard ring tap
    variable space 0.5              ;# clear space between guard rings
    variable wire 0.3
    variable pad 0.36               ;# metal around a via1
    variable clear 0.45             ;# guard ring edge to an outside wire centre

    # diffusion contact centre beyond the gate edge, poly contact centre
    # beyond the diffusion edge, as the kit generator draws them
    variable contact_offset 0.145
    variable gate_offset {p 0.32 n 0.275}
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
    list $layer {*}[box values]
}

proc ::retina::layout::hwire {layer x1 x2 y} {
    variable wire
    set half [expr {$wire / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc ::retina::layout::vwire {layer x y1 y2} {
    variable wire
    set half [expr {$wire / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc ::retina::layout::via1 {x y} {
    variable pad
    set half [expr {$pad / 2.0}]
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Contacts on a guard ring side, from x1 to x2 along its centre line y.
proc ::retina::layout::tie {x1 x2 y} {
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

proc ::retina::layout::extreme {function values} {
    ::tcl::mathfunc::$function {*}$values
}

# DEVICES

# Draws one plan device with the kit generator, guard ring included, centred
# on 0 0. Drain and source are drawn alike, so either side may take either net.
proc ::retina::layout::device {name device} {
    variable rim
    variable contact_offset
    variable gate_offset

    set model [dict get $device model]
    set w [dict get $device w]
    set l [dict get $device l]
    box values 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf [dict get $device nf] m 1 guard 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set half_width [expr {($x2 - $x1) / 2.0}]
    set half_height [expr {($y2 - $y1) / 2.0}]
    move to [snap [expr {-$half_width}]] [snap [expr {-$half_height}]]
    select clear

    set type [expr {[string match *pfet* $model] ? "p" : "n"}]
    set sd [expr {$l / 2.0 + $contact_offset}]
    set gate [expr {$w / 2.0 + [dict get $gate_offset $type]}]
    dict create name $name x 0.0 y 0.0 w $w \
        rx [expr {$half_width - $rim}] ry [expr {$half_height - $rim}] \
        left [expr {-$sd}] right $sd top $gate bottom [expr {-$gate}]
}

# Moves a placed device so that its centre is at x y.
proc ::retina::layout::place {geometry x y} {
    set dx [expr {$x - [dict get $geometry x]}]
    set dy [expr {$y - [dict get $geometry y]}]
    select cell [dict get $geometry name]
    lassign [box values] x1 y1
    move to [snap [expr {$x1 + $dx}]] [snap [expr {$y1 + $dy}]]
    select clear
    foreach key {x left right} {
        dict set geometry $key [expr {[dict get $geometry $key] + $dx}]
    }
    foreach key {y top bottom} {
        dict set geometry $key [expr {[dict get $geometry $key] + $dy}]
    }
    return $geometry
}

# Places devices left to right from x, their rings touching y from below
# (north) or from above (south), and returns their geometry by name.
proc ::retina::layout::row {devices names x y side} {
    variable ring
    variable space

    set placed {}
    foreach name $names {
        set geometry [device $name [dict get $devices $name]]
        set rx [dict get $geometry rx]
        set ry [dict get $geometry ry]
        set cx [expr {$x + $ring + $rx}]
        set cy [expr {$side eq "north" ? $y - $ry : $y + $ry}]
        dict set placed $name [place $geometry $cx $cy]
        set x [expr {$cx + $rx + $ring + $space}]
    }
    return $placed
}

proc ::retina::layout::edge {geometry side} {
    variable ring
    set x [dict get $geometry x]
    set y [dict get $geometry y]
    set rx [expr {[dict get $geometry rx] + $ring}]
    set ry [expr {[dict get $geometry ry] + $ring}]
    switch $side {
        west  {expr {$x - $rx}}
        east  {expr {$x + $rx}}
        south {expr {$y - $ry}}
        north {expr {$y + $ry}}
    }
}

# Centre line of the top (north) or bottom (south) side of a device's ring.
proc ::retina::layout::ring_line {geometry side} {
    set ry [dict get $geometry ry]
    expr {[dict get $geometry y] + ($side eq "north" ? $ry : -$ry)}
}

proc ::retina::layout::tie_side {geometry side} {
    set x [dict get $geometry x]
    set rx [dict get $geometry rx]
    tie [expr {$x - $rx + 0.3}] [expr {$x + $rx - 0.3}] [ring_line $geometry $side]
}

# Metal1 between the facing contacts of two neighbours, at a height both
# reach. Returns that height.
proc ::retina::layout::jumper {west east} {
    variable wire
    set low [expr {max([dict get $west y] - [dict get $west w] / 2.0, \
                       [dict get $east y] - [dict get $east w] / 2.0)}]
    set high [expr {min([dict get $west y] + [dict get $west w] / 2.0, \
                        [dict get $east y] + [dict get $east w] / 2.0)}]
    set y [expr {($low + $high) / 2.0}]
    set half [expr {min($wire, $high - $low) / 2.0}]
    rect m1 [expr {[dict get $west right] - 0.115}] [expr {$y - $half}] \
        [expr {[dict get $east left] + 0.115}] [expr {$y + $half}]
    return $y
}

# Metal1 from a gate contact straight up (north) or down (south) to y.
proc ::retina::layout::gate_stub {geometry side y} {
    set from [dict get $geometry [expr {$side eq "north" ? "top" : "bottom"}]]
    vwire m1 [dict get $geometry x] $from $y
}

# Metal1 from the west or east diffusion contact out through the ring to x.
# Returns the height of the wire.
proc ::retina::layout::exit_stub {geometry side x} {
    variable wire
    set from [dict get $geometry [expr {$side eq "west" ? "left" : "right"}]]
    set y [dict get $geometry y]
    set half [expr {$wire / 2.0}]
    rect m1 [expr {min($from, $x) - $half}] [expr {$y - $half}] \
        [expr {max($from, $x) + $half}] [expr {$y + $half}]
    return $y
}

# Bounds of the wells and substrate areas the generator drew.
proc ::retina::layout::extent {placed} {
    variable rim
    set bounds {}
    dict for {name geometry} $placed {
        lappend bounds [list [expr {[edge $geometry west] - $rim}] [expr {[edge $geometry south] - $rim}] \
            [expr {[edge $geometry east] + $rim}] [expr {[edge $geometry north] + $rim}]]
    }
    list [extreme min [lmap bound $bounds {lindex $bound 0}]] \
        [extreme min [lmap bound $bounds {lindex $bound 1}]] \
        [extreme max [lmap bound $bounds {lindex $bound 2}]] \
        [extreme max [lmap bound $bounds {lindex $bound 3}]]
}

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
