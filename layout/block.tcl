namespace eval ::retina::layout {
    variable placements {}          ;# cells the tiler placed, by parent
    variable shield_net VSS
}

proc ::retina::layout::shifted {rectangle dx dy} {
    lassign $rectangle layer x1 y1 x2 y2
    list $layer [::retina::layout::snap [expr {$x1 + $dx}]] [::retina::layout::snap [expr {$y1 + $dy}]] \
        [::retina::layout::snap [expr {$x2 + $dx}]] [::retina::layout::snap [expr {$y2 + $dy}]]
}

proc ::retina::layout::centre {rectangle axis} {
    lassign $rectangle layer x1 y1 x2 y2
    expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}
}

# Direction and use of a port, from the terminals it reaches, through
# subcells too. A net on the gate and the drain of one device (a diode) is
# both ways; one that reaches any drain is an output. A body net is a
# supply, unless a device of the same type in another well drives it (the
# photoreceptor's output, which is the body of its element's well).
proc ::retina::layout::port_kind {plan net} {
    set kinds {}
    set supply ""
    set driven {}
    dict for {name device} [dict get $plan devices] {
        if {[dict exists $device b] && [dict get $device d] eq $net && [dict get $device b] ne $net} {
            lappend driven [string match *pfet* [dict get $device model]]
        }
    }
    dict for {name device} [dict get $plan devices] {
        set reached {}
        foreach terminal [::retina::plan::terminals $device] {
            if {[dict get $device $terminal] ne $net} continue
            if {$terminal eq "b"} {
                set pfet [string match *pfet* [dict get $device model]]
                if {$pfet ni $driven} {
                    set supply [expr {$pfet ? "inout power" : "inout ground"}]
                }
                continue
            }
            lappend reached [expr {$terminal eq "g" ? "g" : "d"}]
        }
        if {"g" in $reached && "d" in $reached} {
            lappend kinds inout
        } elseif {"d" in $reached} {
            lappend kinds output
        } elseif {"g" in $reached} {
            lappend kinds input
        }
    }
    if {[dict exists $plan instances]} {
        dict for {name instance} [dict get $plan instances] {
            set sub [dict get $plan subcells [dict get $instance cell]]
            dict for {port joined} [dict get $instance pins] {
                if {$joined ne $net} continue
                set kind [port_kind $sub $port]
                if {[lindex $kind 1] ne "signal"} {
                    return $kind
                }
                lappend kinds [lindex $kind 0]
            }
        }
    }
    if {$supply ne ""} {
        return $supply
    }
    foreach kind {inout output} {
        if {$kind in $kinds} {
            return "$kind signal"
        }
    }
    return "input signal"
}

# Draws one leaf of a plan into its own cell and returns its record.
proc ::retina::layout::leaf_cell {cell leaf script} {
    load $cell
    forget $cell
    select top cell
    erase *
    select clear
    set record [uplevel 1 $script]
    mark_box [dict get $record box]
    dict set record name $leaf
    dict set record cell $cell
    return $record
}

# The abutment box of the current cell as its boundary (GDS 235/4), so that
# the cell's GDS box is the one the tiler placed and the area table counts.
proc ::retina::layout::mark_box {box} {
    lassign $box x1 y1 x2 y2
    property FIXED_BBOX "$x1 $y1 $x2 $y2"
}

# Places the leaves as the plan's tiles say, each cell at its placed box,
# in the current cell. Returns the placed records by leaf name.
proc ::retina::layout::tile {plan records} {
    if {![dict exists $plan tiles]} {
        return -code error "[dict get $plan cell]: the plan has no tiles"
    }
    variable placements
    set parent [cellname list self]
    set placed [::retina::tiler::arrange [dict get $plan tiles] $records]
    dict set placements $parent {}
    dict for {name record} $placed {
        lassign [dict get $records $name box] x1 y1
        lassign [dict get $record box] x2 y2
        set dx [snap [expr {$x2 - $x1}]]
        set dy [snap [expr {$y2 - $y1}]]
        getcell [dict get $record cell] child 0 0 parent $dx $dy
        dict lappend placements $parent [list [dict get $record cell] $dx $dy]
    }
    select clear
    return $placed
}

# Rectangles of one metal that the layout procedures painted in a cell and
# in the cells the tiler placed in it, in the cell's coordinates.
proc ::retina::layout::drawn_metal {cell layer {dx 0} {dy 0} {deep 1}} {
    variable drawn
    variable placements
    set rectangles {}
    if {[dict exists $drawn $cell]} {
        foreach rectangle [dict get $drawn $cell] {
            lassign $rectangle kind x1 y1 x2 y2
            if {$kind ne $layer} continue
            lappend rectangles [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    if {$deep && [dict exists $placements $cell]} {
        foreach placement [dict get $placements $cell] {
            lassign $placement child cx cy
            lappend rectangles {*}[drawn_metal $child $layer [expr {$dx + $cx}] [expr {$dy + $cy}]]
        }
    }
    return $rectangles
}

# LIGHT SHIELD

# Metal3 over every junction of the placed leaves, on the shield's net, and
# a via stack from each covered leaf's rail of that net up to it. A block
# whose shield meets no rail of the net (the doubled pair, whose devices
# are all on VDD) carries the net as a port on the shield itself. Returns
# the ports with that piece added.
proc ::retina::layout::shield {plan placed ports} {
    variable shield_net
    set cell [dict get $plan cell]
    set net $shield_net
    if {$net ni [dict get $plan ports]} {
        return -code error "$cell: the shield's net $net is not a port of the plan"
    }
    set rectangles [::retina::tiler::shield $placed $net]

    # other nets' metal3 in this cell must keep its spacing
    foreach other [drawn_metal $cell m3 0 0 0] {
        lassign $other ox1 oy1 ox2 oy2
        foreach rectangle $rectangles {
            lassign $rectangle x1 y1 x2 y2
            if {$ox1 < $x2 + 0.3 && $ox2 > $x1 - 0.3 && $oy1 < $y2 + 0.3 && $oy2 > $y1 - 0.3} {
                return -code error "$cell: metal3 at $other lies within 0.3 um of the shield"
            }
        }
    }
    foreach rectangle $rectangles {
        rect m3 {*}$rectangle
    }

    # TIES
    set ties 0
    set own 0
    dict for {name record} $placed {
        set role [::retina::tiler::shield_role $record]
        if {$role eq "own"} {
            set own 1
        }
        if {$role ne "cover" || ![dict exists [dict get $record rails] $net]} continue
        lassign [rail_rect $record $net] - x1 y1 x2 y2
        lassign [::retina::tiler::tie [list $x1 $y1 $x2 $y2] [drawn_metal $cell m2]] x y
        via1 $x $y
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        incr ties
    }
    if {$ties == 0 && !$own} {
        if {[dict exists $ports $net]} {
            return -code error "$cell: port $net has metal in the leaves but no rail to tie the shield to"
        }
        dict set ports $net [list [list m3 {*}[lindex $rectangles 0]]]
    }
    return $ports
}

# Metal2 pad of a placed leaf's pin, as a port rectangle.
proc ::retina::layout::pin_pad {record net} {
    foreach pin [dict get $record pins] {
        lassign $pin name x y
        if {$name eq $net} {
            return [list m2 [snap [expr {$x - 0.18}]] [snap [expr {$y - 0.18}]] [snap [expr {$x + 0.18}]] [snap [expr {$y + 0.18}]]]
        }
    }
    return -code error "leaf [dict get $record name] has no pin $net"
}

proc ::retina::layout::pin_point {record net} {
    lassign [pin_pad $record $net] - x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

proc ::retina::layout::rail_rect {record net} {
    lassign [dict get $record box] x1 - x2
    lassign [dict get $record rails $net] y1 y2
    list m1 $x1 $y1 $x2 $y2
}

# The tiler's record of a block for the area report.
proc ::retina::layout::write_tiles {cell build pitch placed} {
    set lines [list "# written by the layout of $cell; do not edit" [list cell $cell] [list pitch $pitch] "leaves \{"]
    dict for {name record} $placed {
        lappend lines "    [list $name [dict create cell [dict get $record cell] box [dict get $record box]]]"
    }
    lappend lines "\}"
    set path [file join $build gds $cell.tiles.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Draws the ota of a plan into its cell: the mirror under the pair, their
# cascode and mirror pins joined on metal2. Returns the port metal by net
# and the placed leaves.
proc ::retina::layout::ota {plan} {
    set cell [dict get $plan cell]
    set pair [leaf_cell ${cell}_diffpair diffpair {::retina::layout::diffpair $plan}]

    # the mirror's diode chain goes under the pair's drain pin on its net
    set mirror_devices [::retina::plan::leaf_devices $plan mirror]
    set pair_pins {}
    foreach pin [dict get $pair pins] {
        dict set pair_pins [lindex $pin 0] [lindex $pin 1]
    }
    set shared [lmap device [dict values $mirror_devices] {
        set net [dict get $device d]
        expr {[dict exists $pair_pins $net] ? $net : [continue]}
    }]
    set shared [lsort -unique $shared]
    if {[llength $shared] != 2} {
        return -code error "$cell: expected two nets from the pair's cascodes into the mirror, found '$shared'"
    }
    set diode [dict get [lindex [dict values $mirror_devices] 0] g]
    set other [lindex [lsearch -all -inline -exact -not $shared $diode] 0]
    if {$diode ni $shared} {
        return -code error "$cell: the mirror's gate net $diode is not a pin of the pair"
    }
    set east [expr {[dict get $pair_pins $diode] > [dict get $pair_pins $other]}]
    set mirror [leaf_cell ${cell}_mirror mirror {::retina::layout::mirror $plan $east}]

    load $cell
    set placed [tile $plan [dict create diffpair $pair mirror $mirror]]
    set pair [dict get $placed diffpair]
    set mirror [dict get $placed mirror]

    # ROUTES: down from the pair's pin, then along to the mirror's
    foreach net $shared {
        lassign [pin_point $pair $net] x1 y1
        lassign [pin_point $mirror $net] x2 y2
        m2_wire $x1 $y1 $x1 $y2
        m2_wire $x1 $y2 $x2 $y2
    }

    set ports [leaf_ports $plan $placed {diffpair mirror}]
    list [shield $plan $placed $ports] $placed
}

# Port metal by net: the rails and pin pads of the placed leaves that
# carry each port of the plan, the leaves taken in the order given, so the
# first piece (the one labelled) is the first leaf's.
proc ::retina::layout::leaf_ports {plan placed {order ""}} {
    if {$order eq ""} {
        set order [dict keys $placed]
    }
    set ports {}
    foreach net [dict get $plan ports] {
        foreach name $order {
            set record [dict get $placed $name]
            if {[dict exists [dict get $record rails] $net]} {
                dict lappend ports $net [rail_rect $record $net]
            } elseif {$net in [lmap pin [dict get $record pins] {lindex $pin 0}]} {
                dict lappend ports $net [pin_pad $record $net]
            }
        }
    }
    return $ports
}

# Labels every port of the plan on the first piece of its metal.
proc ::retina::layout::ports {plan pins} {
    set cell [dict get $plan cell]
    foreach net [dict get $plan ports] {
        if {![dict exists $pins $net]} {
            return -code error "$cell: port $net is not wired in any leaf"
        }
        lassign [lindex [dict get $pins $net] 0] layer x1 y1 x2 y2
        lassign [::retina::layout::port_kind $plan $net] direction use
        box values $x1 $y1 $x2 $y2
        paint $layer
        label $net c $layer
        port make
        port use $use
        port class $direction
    }
}

proc ::retina::layout::write_views {cell build} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "$cell: [format %.3f [expr {$x2 - $x1}]] x [format %.3f [expr {$y2 - $y1}]] um"
    file mkdir [file join $build gds] [file join $build lef]
    file delete [file join $build gds $cell.gds] [file join $build lef $cell.lef]
    gds write [file join $build gds $cell.gds]
    lef write [file join $build lef $cell.lef]
    foreach path [list [file join $build gds $cell.gds] [file join $build lef $cell.lef]] {
        if {![file exists $path]} {
            return -code error "$cell: $path was not written"
        }
    }
}

