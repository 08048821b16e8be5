if {[info commands ::retina::layout::strip] eq ""} {
    source [file join [file dirname [info script]] dense.tcl]
}

# DIFFERENTIAL PAIR

# Series chains from the tail net, each on one gate, ending where no device
# of the same gate continues from its drain. Returns the chains grouped by
# gate net, in plan order.
proc ::retina::layout::pair_chains {devices tail} {
    set sides {}
    set used {}
    dict for {name device} $devices {
        if {[dict get $device s] ne $tail} continue
        set gate [dict get $device g]
        set chain [list $name]
        while 1 {
            set node [dict get $devices [lindex $chain end] d]
            set next {}
            dict for {other candidate} $devices {
                if {[dict get $candidate s] eq $node && [dict get $candidate g] eq $gate && $other ni $chain} {
                    lappend next $other
                }
            }
            if {[llength $next] == 0} break
            if {[llength $next] > 1} {
                return -code error "diffpair: both [join $next { and }] follow [lindex $chain end] in series"
            }
            lappend chain [lindex $next 0]
        }
        dict lappend sides $gate $chain
        lappend used {*}$chain
    }
    foreach name [dict keys $devices] {
        if {$name ni $used} {
            return -code error "diffpair: $name is in no chain from $tail"
        }
    }
    if {[dict size $sides] != 2} {
        return -code error "diffpair: expected two input gate nets on chains from $tail, found [dict size $sides]"
    }
    set counts [lsort -unique [lmap chains [dict values $sides] {llength $chains}]]
    if {[llength $counts] != 1 || $counts ni {1 2}} {
        return -code error "diffpair: each input must drive one chain or two halves, found [join [lmap chains [dict values $sides] {llength $chains}] { and }]"
    }
    return $sides
}

# The two matched units of a chain: its two pair segments, or its one pair
# segment split in two of half the width in parallel. The cascode, if any,
# is returned apart.
proc ::retina::layout::chain_units {devices chain} {
    set pair {}
    set casc {}
    foreach name $chain {
        switch [dict get $devices $name role] {
            pair {lappend pair $name}
            casc {lappend casc $name}
            default {return -code error "diffpair: $name in a chain has role [dict get $devices $name role]"}
        }
    }
    if {[llength $casc] > 1 || ([llength $casc] == 1 && [lindex $chain end] ne [lindex $casc 0])} {
        return -code error "diffpair: a chain may end in one cascode only"
    }
    switch [llength $pair] {
        1 {
            set name [lindex $pair 0]
            set device [dict get $devices $name]
            dict set device w [expr {[dict get $device w] / 2.0}]
            set units [list [list ${name}_a $device] [list ${name}_b $device]]
        }
        2 {
            set units [lmap name $pair {list $name [dict get $devices $name]}]
        }
        default {
            return -code error "diffpair: a chain must hold one or two pair segments, not [llength $pair]"
        }
    }
    list $units $casc
}

# Strip items for units placed west to east. Each unit is turned so that a
# net it shares with its west neighbour is shared on the diffusion: with no
# contact where only the two reach it, otherwise on one contact. Returns
# the items and the gap kind between each pair of neighbours.
proc ::retina::layout::unit_items {units private} {
    set items {}
    set gaps {}
    set last ""
    foreach unit $units next [lrange $units 1 end] {
        lassign $unit name device
        set s [dict get $device s]
        set d [dict get $device d]
        if {$last eq "" && $next ne ""} {
            # the first unit turns its shared net towards the second
            set after [list [dict get [lindex $next 1] s] [dict get [lindex $next 1] d]]
            set last [expr {$s in $after ? $d : $s}]
            set start 1
        } else {
            set start 0
        }
        if {$last eq $d} {
            lassign [list $d $s] first second
        } else {
            lassign [list $s $d] first second
        }
        if {$start} {
            set last ""
        }
        set gate [list g $name [dict get $device model] [dict get $device l]]
        if {$last eq ""} {
            lappend items [list c $first] $gate
        } elseif {$last eq $first && $first in $private} {
            lset items end-1 [lindex $items end-1]
            set items [lreplace $items end end]
            lappend items $gate
            lappend gaps shared
        } elseif {$last eq $first} {
            lappend items $gate
            lappend gaps contact
        } else {
            lappend items break $gate
            lappend gaps break
            set items [linsert $items end-1 [list c $first]]
        }
        lappend items [list c $second]
        set last $second
    }
    list $items $gaps
}

# Draws items that may hold breaks as separate strips. A contact between
# two gates of one strip gets the given span. Returns the strips.
proc ::retina::layout::broken_strip {type x y w items span} {
    variable diff_space
    set parts {{}}
    foreach item $items {
        if {$item eq "break"} {
            lappend parts {}
        } else {
            lset parts end [concat [lindex $parts end] [list $item]]
        }
    }
    set strips {}
    foreach part $parts {
        for {set i 1} {$i < [llength $part] - 1} {incr i} {
            if {[lindex $part $i 0] eq "c" && [lindex $part [expr {$i - 1}] 0] eq "g"
                && [lindex $part [expr {$i + 1}] 0] eq "g"} {
                lset part $i [concat [lindex $part $i] [list $span]]
            }
        }
        set strip [strip $type $x $y $w $part]
        lappend strips $strip
        set x [expr {[dict get $strip x2] + $diff_space}]
    }
    return $strips
}

proc ::retina::layout::casc_order {devices south a b} {
    set a_south [expr {[dict get $devices $a g] eq $south}]
    set b_south [expr {[dict get $devices $b g] eq $south}]
    expr {$b_south - $a_south}
}

# An end dummy on its own diffusion, its gate and both sides tied together
# on li under the strip. Returns the strip and the li point to tie it from.
proc ::retina::layout::end_dummy {name device x y} {
    set w [dict get $device w]
    set strip [strip p $x $y $w [list {c D} [list g $name [dict get $device model] [dict get $device l]] {c D}]]
    set low [poly_bar $strip south [list $name]]
    set x_gate [gate_x $strip $name]
    poly_contact $x_gate $low
    lassign [contact_x $strip D] west east
    set y_pad [expr {$low + 0.135}]
    foreach x [list $west $east] {
        rect li [expr {$x - 0.085}] [expr {$y_pad - 0.085}] [expr {$x + 0.085}] $y
    }
    rect li [expr {$west - 0.085}] [expr {$y_pad - 0.085}] [expr {$east + 0.085}] [expr {$y_pad + 0.085}]
    list $strip $x_gate $y_pad
}

# The input chains, their tail, the bias master and the end dummies, drawn
# in the current cell: well tap and supply rail along the bottom, the bias
# row over it, then one row of matched units for each half. Units sit in
# ABBA order, the second row mirrored, with a dummy at each end. Returns
# the leaf record.
proc ::retina::layout::diffpair {plan} {
    variable bar_clear
    variable bar_height
    variable poly_space
    variable diff_space
    variable margin
    variable pitch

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
    if {[llength $dummies] > 1} {
        return -code error "diffpair: expected at most one dummy, found [llength $dummies]"
    }
    foreach name $dummies {
        set dummy [dict get $devices $name]
        if {[dict get $dummy d] ne $bias || [dict get $dummy s] ne $bias || [dict get $dummy g] ne $supply} {
            return -code error "diffpair: dummy $name must have its drain and source on $bias and its gate on $supply"
        }
    }
    set ends [names $roles edge]
    foreach name $ends {
        foreach terminal {d g s b} {
            if {[dict get $devices $name $terminal] ne $supply} {
                return -code error "diffpair: end dummy $name must have every terminal on $supply"
            }
        }
    }
    set inputs [dict remove $devices $master $tail {*}$dummies {*}$ends]
    set sides [pair_chains $inputs $tail_net]
    lassign [dict keys $sides] side_a side_b
    set halves [llength [dict get $sides $side_a]]
    if {[llength $ends] != 2 * $halves} {
        return -code error "diffpair: expected [expr {2 * $halves}] end dummies, found [llength $ends]"
    }

    # nets that only two series segments reach stay on the diffusion
    set reach {}
    dict for {name device} $devices {
        foreach terminal {d s} {
            dict lappend reach [dict get $device $terminal] $name
        }
    }
    set private {}
    dict for {net names} $reach {
        if {[llength $names] == 2 && $net ni [dict get $plan ports]} {
            lappend private $net
        }
    }

    # RAIL AND BIAS ROW

    set x0 [expr {$margin + 0.18}]
    set y_bias 1.62
    set cascodes {}
    set rows {}
    for {set half 0} {$half < $halves} {incr half} {
        set row {}
        foreach side [list $side_a $side_b] {
            lassign [chain_units $inputs [lindex [dict get $sides $side] $half]] units casc
            lappend row $units
            lappend cascodes {*}$casc
        }
        lappend rows $row
    }

    set bias_items [list [list c $tail_net] [list g $tail [dict get $devices $tail model] [dict get $devices $tail l]] \
        [list c $supply] [list g $master [dict get $devices $master model] [dict get $devices $master l]]]
    if {[llength $dummies] > 0} {
        # The dummy shares the master's drain on a contact as long as the
        # pair row's tail contact, so the bias node carries the same
        # junctions as the tail node. The low-threshold dummy keeps at
        # least 0.42 um from the master's gate.
        lassign [lindex $rows 0] units_a units_b
        set order [list [lindex $units_a 0] [lindex $units_b 0] [lindex $units_b 1] [lindex $units_a 1]]
        lassign [unit_items $order $private] - gaps
        set tail_span [expr {[lindex $gaps 0] ne [lindex $gaps 2] ? 2 * (0.04 + 0.17 + 0.055) + $diff_space : 0.28}]
        set name [lindex $dummies 0]
        lappend bias_items [list c $bias [expr {max(0.45, $tail_span)}]] [list g $name [dict get $devices $name model] [dict get $devices $name l]]
    }
    lappend bias_items [list c $bias]
    set w_bias [dict get $devices $tail w]
    if {[dict get $devices $master w] != $w_bias} {
        return -code error "diffpair: $master and $tail must be equally wide"
    }
    set bias_x [expr {$x0 + 2.0}]
    set bias_strip [strip p $bias_x $y_bias $w_bias $bias_items]
    set east [dict get $bias_strip x2]

    # cascodes as two fingers of half the width about their drain, the one
    # whose gate joins the bar under the pair row first
    set cascodes [lsort -command [list ::retina::layout::casc_order $devices $side_b] $cascodes]
    set casc_strips {}
    foreach name $cascodes {
        set device [dict get $devices $name]
        set x [expr {$east + 0.5}]
        set strip [strip p $x $y_bias $w_bias [list [list c [dict get $device s]] \
            [list g ${name}_a [dict get $device model] [dict get $device l]] [list c [dict get $device d]] \
            [list g ${name}_b [dict get $device model] [dict get $device l]] [list c [dict get $device s]]]]
        if {abs([dict get $device w] - 2 * $w_bias) > 1e-9} {
            return -code error "diffpair: cascode $name must be twice as wide as the tail, as two fingers"
        }
        dict set casc_strips $name $strip
        set east [dict get $strip x2]
    }

    # PAIR ROWS

    set w_pair [dict get [lindex $rows 0 0 0 1] w]
    set y [expr {$y_bias + $w_bias + 2 * ($bar_clear + $bar_height) + $poly_space}]
    set pair_rows {}
    set centroid_units {}
    set end_index 0
    foreach row $rows index [lsearch -all $rows *] {
        lassign $row units_a units_b
        if {$index % 2 == 0} {
            set order [list [lindex $units_a 0] [lindex $units_b 0] [lindex $units_b 1] [lindex $units_a 1]]
        } else {
            set order [list [lindex $units_b 0] [lindex $units_a 0] [lindex $units_a 1] [lindex $units_b 1]]
        }
        lassign [unit_items $order $private] items gaps

        # the outer gaps must match for a common centroid
        set span 0.28
        if {[lindex $gaps 0] ne [lindex $gaps 2]} {
            set span [expr {2 * (0.04 + 0.17 + 0.055) + $diff_space}]
        }

        set west_end [lindex $ends $end_index]
        set east_end [lindex $ends [expr {$end_index + 1}]]
        incr end_index 2
        lassign [end_dummy $west_end [dict get $devices $west_end] $x0 $y] west_strip west_gate west_pad
        set strips [broken_strip p [expr {[dict get $west_strip x2] + $diff_space}] $y $w_pair $items $span]
        set row_strip [merged $strips]
        lassign [end_dummy $east_end [dict get $devices $east_end] [expr {[dict get $row_strip x2] + $diff_space}] $y] \
            east_strip east_gate east_pad
        set east [expr {max($east, [dict get $east_strip x2])}]

        set names_a [lmap unit $units_a {lindex $unit 0}]
        set names_b [lmap unit $units_b {lindex $unit 0}]
        lappend centroid_units {*}[units $row_strip $side_a $names_a] {*}[units $row_strip $side_b $names_b]
        lappend pair_rows [dict create strip $row_strip names_a $names_a names_b $names_b \
            ends [list $west_gate $west_pad $east_gate $east_pad] y $y]
        set y [expr {$y + $w_pair + 2 * ($bar_clear + $bar_height) + $poly_space}]
    }
    set top [expr {$y - $bar_clear - $poly_space}]
    ::retina::tiler::centroid $centroid_units

    # BOX, WELL AND RAIL

    set box [leaf_box 0 0 [expr {$east + $margin + 0.18}] [expr {$top + $margin + 0.18}]]
    lassign $box bx1 by1 bx2 by2
    rect nwell $bx1 $by1 $bx2 $by2
    set rail_y [expr {$by1 + 0.33}]
    set rail [rail n $bx1 $bx2 $rail_y]
    set pins {}

    # BIAS ROW WIRING

    set levels [lmap offset {0.22 0.66 1.10 1.54} {expr {$y_bias + $offset}}]
    lassign $levels level_pin level_tail level_source

    # supply contact down to the rail on li, bias gates north to the
    # master's drain, the dummy's gate south to the rail
    set x [contact_x $bias_strip $supply]
    rect li [expr {$x - 0.085}] $rail_y [expr {$x + 0.085}] $y_bias
    set low [poly_bar $bias_strip north [list $tail $master]]
    set x_gate [gate_x $bias_strip $master]
    poly_contact $x_gate $low
    set x_drain [lindex [contact_x $bias_strip $bias] 0]
    rect li [expr {$x_drain - 0.085}] [expr {$y_bias + $w_bias}] [expr {$x_drain + 0.085}] [expr {$low + 0.22}]
    rect li $x_gate [expr {$low + 0.05}] [expr {$x_drain + 0.085}] [expr {$low + 0.22}]
    foreach name $dummies {
        set low [poly_bar $bias_strip south [list $name]]
        set x [gate_x $bias_strip $name]
        poly_contact $x $low
        rect li [expr {$x - 0.085}] $rail_y [expr {$x + 0.085}] [expr {$low + 0.1}]
    }
    set xs [contact_x $bias_strip $bias]
    track $xs $level_pin
    set gx [grid_up [expr {[lindex $xs end] + 0.3}]]
    lappend pins [pin_stub $bias [lindex $xs end] $level_pin $gx $level_pin]

    # cascode drains to pins, sources to a track each
    set source_levels {}
    foreach name $cascodes {
        set strip [dict get $casc_strips $name]
        set device [dict get $devices $name]
        set x [contact_x $strip [dict get $device d]]
        mcon $x $level_pin
        lappend pins [pin_stub [dict get $device d] $x $level_pin [on_grid $x] $level_pin]
    }

    # TAIL, CASCODE SOURCES AND GATES TO THE PAIR ROWS

    set first [lindex $pair_rows 0]
    set row_strip [dict get $first strip]
    set y_row [dict get $first y]
    set via_level [expr {$y_row + 0.22}]
    set track_level [expr {$y_row + 1.06}]

    # every tail and cascode source contact of the rows drops on metal2
    set drops [list $tail_net [contact_x $bias_strip $tail_net] $level_tail]
    set level_index 0
    foreach name $cascodes {
        set device [dict get $devices $name]
        set level [lindex [list $level_source [lindex $levels 3]] $level_index]
        incr level_index
        lappend drops [dict get $device s] [contact_x [dict get $casc_strips $name] [dict get $device s]] $level
    }
    foreach row $pair_rows {
        set strip [dict get $row strip]
        set row_via [expr {[dict get $row y] + 0.22}]
        foreach {net xs level} $drops {
            set tops [contact_x $strip $net]
            foreach x $tops {
                mcon $x $row_via
                via1 $x $row_via
                m2_wire $x $row_via $x $level
                via1 $x $level
            }
            track $xs $level $tops
        }
    }

    # series nodes shared by contacts, such as a chain's middle after a break
    foreach row $pair_rows {
        set strip [dict get $row strip]
        set level [expr {[dict get $row y] + 1.06}]
        set counted {}
        foreach item [dict get $strip contacts] {
            dict lappend counted [lindex $item 0] [lindex $item 1]
        }
        dict for {net xs} $counted {
            if {$net in [concat [lmap {n x l} $drops {set n}]]} continue
            if {[llength $xs] > 1} {
                track $xs $level
            }
        }
    }

    # Input gates: side a north, side b south, pins on the bars. Each side's
    # contacts stand at one x in every row, over a unit of that side in the
    # row where the side sits in the middle, so the rows join on metal2.
    set gate_pins {}
    set first_strip [dict get [lindex $pair_rows 0] strip]
    set last_row [lindex $pair_rows end]
    if {$halves == 1} {
        set x_a [gate_x $first_strip [lindex [dict get [lindex $pair_rows 0] names_a] 0]]
    } else {
        set x_a [gate_x [dict get $last_row strip] [lindex [dict get $last_row names_a] 1]]
    }
    set x_b [gate_x $first_strip [lindex [dict get [lindex $pair_rows 0] names_b] 0]]
    foreach row $pair_rows {
        set strip [dict get $row strip]
        foreach {side names direction x} [list $side_a [dict get $row names_a] north $x_a \
                $side_b [dict get $row names_b] south $x_b] {
            set low [poly_bar $strip $direction $names]
            poly_contact $x $low
            set y_pad [expr {$low + 0.135}]
            mcon $x $y_pad
            dict lappend gate_pins $side [list $x $y_pad]
        }
    }

    # A cascode on the south bar's gate joins it in poly, the bar carried
    # east over it; the other climbs on metal2 to a second contact in the
    # north bar over it.
    set first_row [lindex $pair_rows 0]
    set row_strip [dict get $first_row strip]
    foreach name $cascodes {
        set strip [dict get $casc_strips $name]
        lassign [dict get $strip gates ${name}_a] a1 a2
        lassign [dict get $strip gates ${name}_b] b1 b2
        if {[dict get $devices $name g] eq $side_b} {
            set low [expr {[dict get $row_strip y1] - $bar_clear - $bar_height}]
            set high [expr {$low + $bar_height}]
            foreach {x1 x2} [list $a1 $a2 $b1 $b2] {
                rect poly $x1 [dict get $strip y2] $x2 $high
            }
            rect poly [lindex [dict get $row_strip gates [lindex [dict get $first_row names_b] end]] 0] $low $b2 $high
        } else {
            set low [poly_bar $strip north [list ${name}_a ${name}_b]]
            set x [gate_x $strip ${name}_b]
            poly_contact $x $low
            set y_from [expr {$low + 0.135}]
            mcon $x $y_from
            via1 $x $y_from
            set north [expr {[dict get $row_strip y2] + $bar_clear}]
            lassign [dict get $row_strip gates [lindex [dict get $first_row names_a] end]] n1 n2
            if {$x > $n2 - 0.2} {
                return -code error "diffpair: cascode $name lies east of the north bar"
            }
            poly_contact $x $north
            set y_to [expr {$north + 0.135}]
            mcon $x $y_to
            via1 $x $y_to
            m2_wire $x $y_from $x $y_to
        }
    }
    dict for {side points} $gate_pins {
        lassign [lindex $points 0] x y
        set gx [on_grid $x]
        set gy [expr {$side eq $side_a ? [grid_up [expr {$y + 0.2}]] : [grid_down [expr {$y - 0.2}]]}]
        lappend pins [pin_stub $side $x $y $gx $gy]
        foreach point [lrange $points 1 end] {
            lassign $point px py
            via1 $px $py
            m2_wire $gx $gy $px $gy
            m2_wire $px $gy $px $py
        }
    }

    # drains of chains that end in no cascode: a pin on each row's first
    # contact of the net, above the row's tracks
    foreach row $pair_rows {
        set strip [dict get $row strip]
        set y_row [dict get $row y]
        set gy [grid_up [expr {$y_row + 1.54}]]
        foreach chains [dict values $sides] {
            foreach chain $chains {
                set last [lindex $chain end]
                if {[dict get $devices $last role] eq "casc"} continue
                set net [dict get $devices $last d]
                if {[catch {contact_x $strip $net} xs]} continue
                if {$gy + 0.3 > $y_row + $w_pair} {
                    return -code error "diffpair: units of width $w_pair leave no room for the drain pin of $net"
                }
                set x [lindex $xs 0]
                mcon $x $gy
                lappend pins [pin_stub $net $x $gy [on_grid $x] $gy]
            }
        }
    }

    # end dummies to the supply rail on metal2
    foreach row $pair_rows {
        foreach {x y_pad} [lrange [dict get $row ends] 0 1] {x2 y2} [lrange [dict get $row ends] 2 3] {
            foreach {px py} [list $x $y_pad $x2 $y2] {
                mcon $px $py
                via1 $px $py
                m2_wire $px $py $px $rail_y
                via1 $px $rail_y
            }
        }
    }

    dict create box $box pins $pins rails [list $supply $rail] wells [list nwell [list $by1 $by2]] \
        units $centroid_units devices [dict keys $devices]
}
