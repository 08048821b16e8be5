if {[info commands ::retina::layout::row] eq ""} {
    source [file join [file dirname [info script]] draw.tcl]
}

# DIFFERENTIAL PAIR

# The input chains, their tail and the bias master, drawn in the current
# cell. Returns the metal of every net that leaves the leaf, as lists of
# {layer x1 y1 x2 y2} by net name. With halves 2 every input device is split
# into two of half the width, the two halves side by side, each half with
# its own drains. The chain that drains into net west is drawn west, and
# without it the first chain in plan order.
proc ::retina::layout::diffpair {plan {halves 1} {west ""}} {
    variable space
    variable ring
    variable clear
    variable wire

    if {$halves ni {1 2}} {
        return -code error "diffpair: halves must be 1 or 2, not '$halves'"
    }
    set devices [::retina::plan::leaf_devices $plan diffpair]
    set roles [by_role $devices]
    set master [only $roles master diffpair]
    set tail [only $roles tail diffpair]
    set supply [dict get $devices $master s]
    set bias [dict get $devices $master g]
    set tail_net [dict get $devices $tail d]
    if {[dict get $devices $master d] ne $bias || [dict get $devices $tail g] ne $bias
        || [dict get $devices $tail s] ne $supply} {
        return -code error "diffpair: $master must be a diode that mirrors into $tail"
    }
    set dummies [names $roles dummy]
    foreach name $dummies {
        set dummy [dict get $devices $name]
        if {[dict get $dummy d] ne $bias || [dict get $dummy s] ne $bias || [dict get $dummy g] ne $supply} {
            return -code error "diffpair: dummy $name must have its drain and source on $bias and its gate on $supply"
        }
    }
    if {[llength $dummies] > 1} {
        return -code error "diffpair: expected at most one dummy, found [llength $dummies]"
    }
    set chains [chains [dict remove $devices $master $tail {*}$dummies] $tail_net casc diffpair]
    if {$west ne ""} {
        set drains [lmap chain $chains {dict get $devices [lindex $chain end] d}]
        switch [lsearch -exact $drains $west] {
            0 {}
            1 {set chains [lreverse $chains]}
            default {return -code error "diffpair: no chain drains into $west"}
        }
    }
    lassign $chains west_chain east_chain

    # INPUT ROWS

    # rings hang from y 0, where the supply bar runs
    set placed {}
    set rows {}
    set x 0.0
    for {set half 1} {$half <= $halves} {incr half} {
        set suffix [expr {$halves == 1 ? "" : "_$half"}]
        set sides {}
        foreach chain [list [lreverse $west_chain] $east_chain] {
            set side {}
            foreach name $chain {
                set device [dict get $devices $name]
                dict set device w [expr {[dict get $device w] / double($halves)}]
                dict set devices $name$suffix $device
                lappend side $name$suffix
            }
            lappend sides $side
        }
        set order [concat {*}$sides]
        set row [row $devices $order $x 0.0 north]
        set placed [dict merge $placed $row]
        lappend rows [lmap side $sides {lmap name $side {dict get $row $name}}]
        set x [expr {[edge [dict get $row [lindex $order end]] east] + 2 * $clear + $wire + $space}]
    }
    set bottom [extreme min [lmap geometry [dict values $placed] {edge $geometry south}]]
    set gate_bar [expr {$bottom - $clear}]
    set low [expr {$gate_bar - $wire - $space}]

    set pins {}
    set tails {}
    foreach row $rows {
        lassign $row west_side east_side
        set order [concat $west_side $east_side]
        foreach geometry $order {
            tie_side $geometry north
        }

        # series nodes, and the tail between the chains
        for {set i 1} {$i < [llength $order]} {incr i} {
            set left [lindex $order [expr {$i - 1}]]
            set right [lindex $order $i]
            set y [jumper $left $right]
            if {$i == [llength $west_side]} {
                lappend tails [expr {([edge $left east] + [edge $right west]) / 2.0}] $y
            }
        }

        # gates of each chain to a bar under it
        foreach side $row {
            set xs {}
            foreach geometry $side {
                gate_stub $geometry south $gate_bar
                lappend xs [dict get $geometry x]
            }
            set net [dict get $devices [dict get [lindex $side 0] name] g]
            dict lappend pins $net [hwire m1 [extreme min $xs] [extreme max $xs] $gate_bar]
        }

        # drains out through the outer ring sides and down
        foreach {geometry side} [list [lindex $order 0] west [lindex $order end] east] {
            set x [expr {$side eq "west" ? [edge $geometry west] - $clear : [edge $geometry east] + $clear}]
            set y [exit_stub $geometry $side $x]
            vwire m1 $x $y $low
            set net [dict get $devices [dict get $geometry name] d]
            dict lappend pins $net [vwire m1 $x $low $low]
        }
    }

    # BIAS ROW

    # dummy, master and tail sit on the supply bar, the tail drain ending
    # over the first tail node
    set bias_names [concat $dummies [list $master $tail]]
    set bias_row [row $devices $bias_names 0.0 [expr {2 * $ring + $space}] south]
    set dx [expr {[lindex $tails 0] - $clear - [edge [dict get $bias_row $tail] east]}]
    foreach name $bias_names {
        set geometry [dict get $bias_row $name]
        dict set placed $name [place $geometry [expr {[dict get $geometry x] + $dx}] [dict get $geometry y]]
    }
    set mb [dict get $placed $master]
    set mt [dict get $placed $tail]

    # supply bar over the facing ring sides, sources dropped onto it
    foreach name $bias_names {
        tie_side [dict get $placed $name] south
    }
    set west [extreme min [lmap geometry [dict values $placed] {edge $geometry west}]]
    set east [extreme max [lmap geometry [dict values $placed] {edge $geometry east}]]
    set top [expr {[ring_line $mb south] + 0.115}]
    dict lappend pins $supply [rect m1 $west -0.115 $east $top]
    set y [jumper $mb $mt]
    vwire m1 [expr {([edge $mb east] + [edge $mt west]) / 2.0}] $y $top

    # tail drain over the supply bar to every tail node
    set y [exit_stub $mt east [lindex $tails 0]]
    via1 [lindex $tails 0] $y
    foreach {x node} $tails {
        via1 $x $node
        vwire m2 $x $y $node
    }
    hwire m2 [lindex $tails 0] [lindex $tails end-1] $y

    # bias gates and master drain to a bar above the row
    set bar [expr {[extreme max [lmap name $bias_names {edge [dict get $placed $name] north}]] + $clear}]
    gate_stub $mb north $bar
    gate_stub $mt north $bar
    set x [expr {[edge $mb west] - $clear}]
    set y [exit_stub $mb west $x]
    vwire m1 $x $y $bar

    # The dummy copies the tail node's junctions onto the bias node: both
    # its terminals join the master's drain, its gate the supply ring.
    foreach name $dummies {
        set md [dict get $placed $name]
        jumper $md $mb
        gate_stub $md south [ring_line $md south]
        set x [expr {[edge $md west] - $clear}]
        set y [exit_stub $md west $x]
        vwire m1 $x $y $bar
    }
    dict lappend pins $bias [hwire m1 $x [dict get $mt x] $bar]

    # WELL

    # one well, the input rows' part reaching up into the bias row's
    set bias_well [extent [dict filter $placed script {name -} {expr {$name in $bias_names}}]]
    set input_well [extent [dict remove $placed {*}$bias_names]]
    rect nwell {*}$bias_well
    rect nwell {*}[lrange $input_well 0 2] [lindex $bias_well 1]
    return $pins
}
