if {[info commands ::retina::layout::strip] eq ""} {
    source [file join [file dirname [info script]] dense.tcl]
}

# MIRROR

# Split-length n-type mirror on one strip, diode chain west, the ground
# contact between the chains, drawn in the current cell. A chain may end in
# a switch whose gate is on a net of its own, shared by both switches.
# Returns the leaf record: box, pins on the grid, the ground rail.
proc ::retina::layout::mirror {plan {diode_east 0}} {
    variable bar_clear
    variable bar_height
    variable margin
    variable diff_space

    set devices [::retina::plan::leaf_devices $plan mirror]

    # the ground is the bottom devices' source that no device drives
    set drains [lmap device [dict values $devices] {dict get $device d}]
    set grounds {}
    dict for {name device} $devices {
        set net [dict get $device s]
        if {[dict get $device role] eq "bottom" && $net ni $drains && $net ni $grounds} {
            lappend grounds $net
        }
    }
    if {[llength $grounds] != 1} {
        return -code error "mirror: expected one source net for the bottom devices, found '$grounds'"
    }
    set ground [lindex $grounds 0]

    # chains up to their tops, then each top's switch
    set switches [names [by_role $devices] switch]
    set chains [chains [dict remove $devices {*}$switches] $ground top mirror]
    if {[llength $switches] > 0} {
        set chains [lmap chain $chains {
            set node [dict get $devices [lindex $chain end] d]
            set next [lmap name $switches {
                expr {[dict get $devices $name s] eq $node ? $name : [continue]}
            }]
            if {[llength $next] != 1} {
                return -code error "mirror: expected one switch on $node after [lindex $chain end], found [llength $next]"
            }
            concat $chain $next
        }]
        foreach name $switches {
            if {$name ni [concat {*}$chains]} {
                return -code error "mirror: switch $name follows no top device"
            }
        }
        set enables [lsort -unique [lmap name $switches {dict get $devices $name g}]]
        if {[llength $enables] != 1} {
            return -code error "mirror: the switch gates are on [join $enables { and }], not on one net"
        }
        set enable [lindex $enables 0]
    }

    # the diode chain goes west
    set diode [dict get $devices [lindex $chains 0 0] g]
    set diodes [lmap chain $chains {
        expr {[dict get $devices [lindex $chain end] d] eq $diode}
    }]
    if {$diodes eq {0 1}} {
        set chains [lreverse $chains]
    } elseif {$diodes ne {1 0}} {
        return -code error "mirror: expected exactly one chain to end on its gate net $diode"
    }
    dict for {name device} $devices {
        if {$name ni $switches && [dict get $device g] ne $diode} {
            return -code error "mirror: gate of $name is not on the diode net $diode"
        }
    }
    if {[llength $switches] > 0 && $enable eq $diode} {
        return -code error "mirror: the switch gates must not be on the diode net $diode"
    }
    lassign $chains west_chain east_chain

    # STRIP

    # One diffusion: diode drain, diode chain, ground, output chain, output.
    # Where the width changes the strip breaks, and the node gets a contact
    # on each side, joined on li.
    set output [dict get $devices [lindex $east_chain end] d]
    set sequence [concat [lreverse $west_chain] [list ""] $east_chain]
    if {$diode_east} {
        set sequence [lreverse $sequence]
        set ends [list $output $diode]
    } else {
        set ends [list $diode $output]
    }
    set islands {}
    set items [list [list c [lindex $ends 0]]]
    set last ""
    foreach name $sequence {
        if {$name eq ""} {
            lappend items [list c $ground]
            continue
        }
        set w [dict get $devices $name w]
        if {$last ne "" && $w != $last && [lindex $items end 0] eq "g"} {
            set device [dict get $devices $name]
            set before [lindex $items end 1]
            set node [expr {[dict get $devices $before d] in [list [dict get $device s] [dict get $device d]] \
                ? [dict get $devices $before d] : [dict get $devices $before s]}]
            lappend items [list c $node]
            lappend islands [list $last $items]
            set items [list [list c $node]]
        } elseif {$last ne "" && $w != $last} {
            lappend islands [list $last $items]
            set items [list [lindex $items end]]
        }
        lappend items [list g $name [dict get $devices $name model] [dict get $devices $name l]]
        set last $w
    }
    lappend items [list c [lindex $ends 1]]
    lappend islands [list $last $items]

    set low_bar 0.67
    set y [expr {[llength $switches] > 0 ? $low_bar + $bar_clear + $bar_height : 0.75}]
    set x 0.5
    set strips {}
    foreach island $islands {
        lassign $island w items
        set part [strip n $x $y $w $items]
        lappend strips $part
        set x [expr {[dict get $part x2] + $diff_space}]
    }
    set strip [merged $strips]
    foreach {left right} [lrange [concat {*}[lmap part $strips {list $part $part}]] 1 end-1] {
        set a [lindex [dict get $left contacts] end]
        set b [lindex [dict get $right contacts] 0]
        rect li [lindex $a 1] $y [lindex $b 1] [expr {$y + 0.17}]
    }
    set w [extreme min [lmap island $islands {lindex $island 0}]]
    set x1 [dict get $strip x1]
    set x2 [dict get $strip x2]
    set pins {}

    # diode gates north, the bar on to the diode contact
    set end [contact_x $strip $diode]
    set gated [lmap name [dict keys $devices] {expr {$name in $switches ? [continue] : $name}}]
    set low [poly_bar $strip north $gated [expr {$end + ($diode_east ? 0.165 : -0.165)}]]
    poly_contact $end $low
    rect li [expr {$end - 0.085}] [expr {[dict get $strip y1] + 0.1}] [expr {$end + 0.085}] [expr {$low + 0.22}]
    set top [expr {$low + $bar_height}]

    # switch gates south
    if {[llength $switches] > 0} {
        set low [poly_bar $strip south $switches]
        set x [gate_x $strip [lindex $west_chain end]]
        poly_contact $x $low
        lappend pins [south_pin $enable $x $low]
    }

    # BOX AND RAIL

    set box [leaf_box 0 0 [expr {$x2 + 0.5}] [expr {$top + $margin}]]
    lassign $box bx1 by1 bx2 by2
    set rail [rail p $bx1 $bx2 [expr {$by1 + 0.33}]]
    set ground_x [lindex [contact_x $strip $ground] 0]
    rect li [expr {$ground_x - 0.085}] [expr {[lindex $rail 0] + 0.15}] [expr {$ground_x + 0.085}] $y

    # PINS

    set y_pin [on_grid [expr {$y + $w / 2.0}]]
    if {$y_pin < $y + 0.1 || $y_pin > $y + $w - 0.1} {
        set y_pin [grid_up [expr {$y + 0.1}]]
    }
    foreach net [list $diode $output] {
        set x [contact_x $strip $net]
        mcon $x $y_pin
        set inward [expr {($net eq $diode) != $diode_east}]
        set gx [expr {$inward ? [grid_up $x] : [grid_down $x]}]
        lappend pins [pin_stub $net $x $y_pin $gx $y_pin]
    }
    dict create box $box pins $pins rails [list $ground $rail] wells {} \
        units {} devices [dict keys $devices]
}
