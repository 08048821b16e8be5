if {[info commands ::retina::layout::strip] eq ""} {
    source [file join [file dirname [info script]] dense.tcl]
}

namespace eval ::retina::layout {
    variable well_space 1.27        ;# nwell to nwell (nwell.2a)
    variable tap_side 0.41          ;# a lone well tap around its contact
    variable bare_clear 0.1         ;# diffusion to a poly bar with no contact
    variable shared_clear 0.16      ;# diffusion to a bar whose contacts keep licon.14's 0.19 um
}

# PHOTORECEPTOR CORE

# Nets of the core, each named by the device that defines it, with every
# terminal of every device checked against them.
proc ::retina::layout::core_nets {devices roles leaf} {
    foreach role {bias_master load bias_copy cascode_upper cascode_lower amplifier cascode feedback
                  adapt_copy follower element expansive} {
        set $role [only $roles $role $leaf]
    }
    set nets [dict create \
        supply [dict get $devices $bias_master s] \
        ground [dict get $devices $amplifier s] \
        bias [dict get $devices $bias_master g] \
        output [dict get $devices $load d] \
        cascode_gate [dict get $devices $bias_copy d] \
        lower [dict get $devices $cascode_lower d] \
        input [dict get $devices $amplifier g] \
        feedback_node [dict get $devices $element d] \
        adapt [dict get $devices $adapt_copy g] \
        replica_node [dict get $devices $adapt_copy d] \
        follower_node [dict get $devices $follower s]]
    dict with nets {}
    set middle [dict get $devices $amplifier d]
    set rules [list \
        $bias_master    [list $bias $bias $supply $supply] \
        $load           [list $output $bias $supply $supply] \
        $bias_copy      [list $cascode_gate $bias $supply $supply] \
        $cascode_upper  [list $cascode_gate $cascode_gate $lower $ground] \
        $cascode_lower  [list $lower $lower $ground $ground] \
        $amplifier      [list $middle $input $ground $ground] \
        $cascode        [list $output $cascode_gate $middle $ground] \
        $feedback       [list $supply $feedback_node $input $ground] \
        $adapt_copy     [list $replica_node $adapt $ground $ground] \
        $element        [list $feedback_node $replica_node $output $output] \
        $follower       [list $supply $feedback_node $follower_node $ground] \
        $expansive      [list $feedback_node $follower_node $output $output]]
    foreach name [names $roles adapt_master] {
        lappend rules $name [list $adapt $adapt $ground $ground]
    }
    foreach name [names $roles follower_sink] {
        lappend rules $name [list $follower_node $adapt $ground $ground]
    }
    foreach name [names $roles replica] {
        lappend rules $name [list $replica_node $replica_node $output $output]
    }
    foreach {name wanted} $rules {
        foreach terminal {d g s b} net $wanted {
            if {[dict get $devices $name $terminal] ne $net} {
                return -code error "$leaf: $name must have its $terminal on $net, not [dict get $devices $name $terminal]"
            }
        }
    }
    if {[llength [lsort -unique [concat [dict values $nets] $middle]]] != [dict size $nets] + 1} {
        return -code error "$leaf: two of the core's nets are one ([join [concat [dict values $nets] $middle] {, }])"
    }
    return $nets
}

# Devices of one role, with the count the leaf is drawn for.
proc ::retina::layout::core_units {roles role count leaf} {
    set found [names $roles $role]
    if {[llength $found] != $count} {
        return -code error "$leaf: expected $count $role devices, found [llength $found]"
    }
    return $found
}

proc ::retina::layout::same_width {devices names what leaf} {
    set widths [lsort -unique -real [lmap name $names {dict get $devices $name w}]]
    if {[llength $widths] != 1} {
        return -code error "$leaf: $what share a strip and must be equally wide, not [join $widths { and }] um"
    }
    lindex $widths 0
}

# A lone well tap at x y (lower left), its contact on li with an mcon.
# Returns the centre.
proc ::retina::layout::well_tap {x y} {
    variable tap_side
    set cx [expr {$x + $tap_side / 2.0}]
    set cy [expr {$y + $tap_side / 2.0}]
    rect nsd $x $y [expr {$x + $tap_side}] [expr {$y + $tap_side}]
    rect nsc [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    rect li [expr {$cx - 0.085}] [expr {$cy - 0.17}] [expr {$cx + 0.085}] [expr {$cy + 0.17}]
    list $cx $cy
}

proc ::retina::layout::stack_via {x y} {
    mcon $x $y
    via1 $x $y
}

# The photoreceptor's core in the current cell, rows south to north:
#   - ground rail, then the adaptation masters, their copy and the follower
#     sinks on three strips of the slow n devices, with the follower beside
#   - the low-threshold amplifier, cascode, cascode bias and feedback devices
#   - the element, expansive device and replicas in a well on the output,
#     and east of it the supply well with the load and its bias devices
#   - the supply rail.
# The element and the expansive device share their drain, which is the one
# diffusion on the feedback node. Returns the leaf record.
proc ::retina::layout::photoreceptor {plan {leaf core}} {
    variable margin
    variable diff_space
    variable bar_clear
    variable bar_height
    variable poly_space
    variable endcap
    variable well_clear
    variable well_space
    variable bare_clear
    variable shared_clear
    variable tap_side
    variable rail_inset
    variable rail_half
    variable pitch
    variable cut
    variable cut_side
    variable cut_gate

    set devices [::retina::plan::leaf_devices $plan $leaf]
    set roles [by_role $devices]
    set nets [core_nets $devices $roles $leaf]
    dict with nets {}
    foreach role {bias_master load bias_copy cascode_upper cascode_lower amplifier cascode feedback
                  adapt_copy follower element expansive} {
        set $role [only $roles $role $leaf]
    }
    set masters [core_units $roles adapt_master 4 $leaf]
    set sinks [core_units $roles follower_sink 8 $leaf]
    set replicas [core_units $roles replica 4 $leaf]

    set w_slow [same_width $devices [concat $masters $sinks $adapt_copy $follower] \
        "the adaptation masters, their copy, the follower sinks and the follower" $leaf]
    set w_fast [same_width $devices [list $amplifier $cascode $feedback $cascode_upper] \
        "the amplifier, cascode, feedback and cascode bias devices" $leaf]
    set w_well [same_width $devices [concat $replicas $element $expansive] \
        "the replicas, the element and the expansive device" $leaf]
    set w_load [same_width $devices [list $bias_master $load $bias_copy] \
        "the load and its bias devices" $leaf]
    set fingers [expr {[dict get $devices $cascode_lower w] / $w_fast}]
    if {abs($fingers - round($fingers)) > 1e-9 || round($fingers) % 2 != 0} {
        return -code error "$leaf: $cascode_lower is drawn as an even number of fingers as wide as $amplifier, and [dict get $devices $cascode_lower w] um is not"
    }
    set fingers [expr {int(round($fingers))}]
    foreach name [dict keys $devices] {
        set type [expr {[string match *pfet* [dict get $devices $name model]] ? "p" : "n"}]
        set wanted [expr {$name in [concat $replicas $element $expansive $bias_master $load $bias_copy] ? "p" : "n"}]
        if {$type ne $wanted} {
            return -code error "$leaf: $name must be a [expr {$wanted eq "p" ? "pfet" : "nfet"}]"
        }
    }

    set x0 $margin
    set pins {}

    # SLOW N ROWS: the copy and the masters on one strip, the sinks in two
    # rows over it whose contacts stand over the strip's from its second
    # contact on, so that the ground columns join on li

    set y_a 0.75
    set items [list [list c $replica_node] [item $devices $adapt_copy]]
    foreach name $masters net [list $ground $adapt $ground $adapt] {
        lappend items [list c $net] [item $devices $name]
    }
    lappend items [list c $ground]
    set strip_a [strip n $x0 $y_a $w_slow $items]
    set low_a [expr {[dict get $strip_a y2] + $shared_clear}]

    set first [lindex [dict get $strip_a contacts] 1 1]
    set x_sinks [expr {$first - $cut / 2.0 - $cut_side}]
    set sink_rows {}
    foreach half [list [lrange $sinks 0 3] [lrange $sinks 4 7]] {
        set items [list [list c $ground]]
        foreach name $half net [list $follower_node $ground $follower_node $ground] {
            lappend items [item $devices $name] [list c $net]
        }
        lappend sink_rows $items
    }
    set y_b [expr {$low_a + $bar_height + $shared_clear}]
    set strip_b [strip n $x_sinks $y_b $w_slow [lindex $sink_rows 0]]

    # The bar between the two lower rows takes gates from both sides, so it
    # keeps only the space that its contacts need from the diffusions.
    foreach {strip names} [list $strip_a [concat $adapt_copy $masters] $strip_b [lrange $sinks 0 3]] {
        foreach name $names {
            lassign [dict get $strip gates $name] g1 g2
            rect poly $g1 [expr {min([dict get $strip y2], $low_a)}] $g2 [expr {max([dict get $strip y1], $low_a + $bar_height)}]
        }
    }
    lassign [dict get $strip_a gates $adapt_copy] g1
    lassign [dict get $strip_a gates [lindex $masters end]] - g2
    rect poly $g1 $low_a $g2 [expr {$low_a + $bar_height}]
    set y_c [expr {$y_b + $w_slow + 2 * $endcap + $poly_space}]
    set strip_c [strip n $x_sinks $y_c $w_slow [lindex $sink_rows 1]]

    # The top row's bar holds no contact, so it keeps only poly.4's space
    # to the diffusions on either side.
    set low_c [expr {[dict get $strip_c y2] + $bare_clear}]
    set top_slow [expr {$low_c + $bar_height}]
    foreach name [lrange $sinks 4 7] {
        lassign [dict get $strip_c gates $name] g1 g2
        rect poly $g1 [dict get $strip_c y2] $g2 $top_slow
    }
    lassign [dict get $strip_c gates [lindex $sinks 4]] g1
    lassign [dict get $strip_c gates [lindex $sinks 7]] - g2
    rect poly $g1 $low_c $g2 $top_slow

    # the two bars join on a poly strap west of the sinks, over the copy's gate
    set strap_x2 [expr {$x_sinks - 0.11}]   ;# poly.4 asks 0.075 um to the sinks' diffusion
    set strap_x1 [expr {$strap_x2 - $bar_height}]
    rect poly $strap_x1 $low_a $strap_x2 $top_slow
    rect poly $strap_x1 $low_c [lindex [dict get $strip_c gates [lindex $sinks 4]] 1] $top_slow

    # fast row geometry, needed for the follower's place
    set x_fast [expr {$x0 + $pitch}]
    set y_fast [expr {$top_slow + $bar_clear}]
    set fast_a [strip n $x_fast $y_fast $w_fast [list [list c $input] [item $devices $feedback] [list c $supply]]]
    set x_supply [contact_x $fast_a $supply]

    # the follower beside the sinks, its supply contact under the feedback
    # device's, its gate contact south in the free end of the middle row
    set l_follower [dict get $devices $follower l]
    set x_follower [expr {$x_supply - $l_follower - 2 * $cut_gate - $cut - $cut_side - $cut / 2.0}]
    if {$x_follower + 2 * $cut + 2 * $cut_side + 2 * $cut_gate + $l_follower + 0.075 > $strap_x1} {
        return -code error "$leaf: the follower does not fit west of the sinks"
    }
    set strip_f [strip n $x_follower $y_c $w_slow [list [list c $follower_node] [item $devices $follower] [list c $supply]]]
    lassign [dict get $strip_f gates $follower] f1 f2
    set low_f [expr {$low_a + $bar_height + $poly_space}]
    rect poly $f1 $low_f $f2 $y_c
    set x_follower_gate [gate_x $strip_f $follower]
    poly_contact $x_follower_gate $low_f
    set y_follower_gate [expr {$low_f + 0.135}]

    # ground columns from the top sink row down to the rail, adapt contacts
    # up to the bar
    set box_x2 [grid_up [expr {[dict get $strip_a x2] + $margin}]]
    set y_rail [expr {$rail_inset}]
    set ground_rail [rail p 0 $box_x2 $y_rail]
    foreach x [contact_x $strip_a $ground] {
        rect li [expr {$x - 0.085}] [expr {[lindex $ground_rail 0] + 0.15}] [expr {$x + 0.085}] [dict get $strip_c y2]
    }
    foreach x [contact_x $strip_a $adapt] {
        poly_contact $x $low_a
        rect li [expr {$x - 0.085}] [dict get $strip_a y2] [expr {$x + 0.085}] [expr {$low_a + 0.22}]
    }
    set follower_xs [contact_x $strip_b $follower_node]
    foreach x $follower_xs {
        rect li [expr {$x - 0.085}] [dict get $strip_b y2] [expr {$x + 0.085}] [dict get $strip_c y1]
    }

    # the follower node on metal1 between the sink rows
    set y_follower [expr {([dict get $strip_b y2] + [dict get $strip_c y1]) / 2.0}]
    set x_source [contact_x $strip_f $follower_node]
    rect li [expr {$x_source - 0.085}] [expr {$y_follower - 0.085}] [expr {$x_source + 0.085}] $y_c
    track [concat $x_source $follower_xs] $y_follower

    # the adapt pin on the east bar contact
    set x_adapt [lindex [contact_x $strip_a $adapt] end]
    mcon $x_adapt [expr {$low_a + 0.135}]
    lappend pins [pin_stub $adapt $x_adapt [expr {$low_a + 0.135}] [on_grid $x_adapt] [grid_up [expr {$low_a + 0.3}]]]

    # FAST ROW: feedback device, cascode bias fingers, amplifier and cascode,
    # then the upper cascode bias device

    set items [list [list c $ground]]
    for {set index $fingers} {$index > 0} {incr index -1} {
        lappend items [list g ${cascode_lower}_$index [dict get $devices $cascode_lower model] [dict get $devices $cascode_lower l]]
        lappend items [list c [expr {$index % 2 == 0 ? $lower : $ground}]]
    }
    lappend items [item $devices $amplifier] [item $devices $cascode] [list c $output]
    set fast_b [strip n [expr {[dict get $fast_a x2] + $diff_space}] $y_fast $w_fast $items]
    set fast_c [strip n [expr {[dict get $fast_b x2] + $diff_space}] $y_fast $w_fast \
        [list [list c $cascode_gate] [item $devices $cascode_upper] [list c $lower]]]
    set fast [merged [list $fast_a $fast_b $fast_c]]
    set top_fast [dict get $fast y2]

    # gates north: the feedback device's and the amplifier's pads, the
    # cascode bias fingers on one bar, the two cascode gates on another
    set low_fast [expr {$top_fast + $bar_clear}]
    set x_feedback_gate $x_follower_gate
    lassign [dict get $fast gates $feedback] g1 g2
    rect poly $g1 $top_fast $g2 [expr {$low_fast + $bar_height}]
    poly_contact $x_feedback_gate $low_fast
    set finger_names {}
    for {set index $fingers} {$index > 0} {incr index -1} {
        lappend finger_names ${cascode_lower}_$index
    }
    poly_bar $fast north $finger_names
    set x_lower [lindex [contact_x $fast_b $lower] 0]
    poly_contact $x_lower $low_fast
    rect li [expr {$x_lower - 0.085}] $top_fast [expr {$x_lower + 0.085}] [expr {$low_fast + 0.22}]
    lassign [dict get $fast gates $amplifier] g1 g2
    rect poly $g1 $top_fast $g2 [expr {$low_fast + $bar_height}]
    set x_input_gate [expr {$g2 - 0.5}]     ;# clear of the feedback node's via west of it
    poly_contact $x_input_gate $low_fast
    poly_bar $fast north [list $cascode $cascode_upper]
    set x_cascode [contact_x $fast_c $cascode_gate]
    poly_contact $x_cascode $low_fast
    rect li [expr {$x_cascode - 0.085}] $top_fast [expr {$x_cascode + 0.085}] [expr {$low_fast + 0.22}]
    set y_pad [expr {$low_fast + 0.135}]

    # tracks in the strips: ground, cascode bias node, input
    set level_ground [expr {$y_fast + 0.22}]
    set level_lower [expr {$y_fast + 0.68}]
    set level_input [grid_down [expr {$top_fast - 0.3}]]
    track [contact_x $fast_b $ground] $level_ground
    track [contact_x $fast $lower] $level_lower

    # ground of the fast row: down to the sinks' west ground column
    set x_ground [lindex [contact_x $strip_c $ground] 0]
    set y_column [expr {[dict get $strip_c y1] + $w_slow / 2.0}]
    mcon $x_ground $y_column
    m1_wire $x_ground $y_column $x_ground $level_ground

    # input: the feedback device's source, the amplifier's gate, the pin
    set x_input [contact_x $fast_a $input]
    mcon $x_input $level_input
    mcon $x_input_gate $y_pad
    track {} $level_input [list $x_input $x_input_gate]
    m1_wire $x_input_gate $level_input $x_input_gate $y_pad
    set input_pin [pin_stub $input $x_input $level_input [grid_up [expr {$x_input + 0.01}]] $level_input]
    lappend pins $input_pin

    # supply of the feedback device and the follower: one metal2 column up
    # to the supply rail
    set y_follower_supply [expr {$y_c + $w_slow / 2.0}]
    stack_via $x_supply $y_follower_supply
    set y_supply_via [expr {$y_fast + 0.68}]
    stack_via $x_supply $y_supply_via

    # WELL ON THE OUTPUT: tap, replicas, element, expansive device

    set y_well [expr {$low_fast + $bar_height + $poly_space + $endcap}]
    set well_y1 [expr {$top_fast + $well_clear}]
    set tap_y [expr {$y_well + $w_well / 2.0 - $tap_side / 2.0}]
    lassign [well_tap $x0 $tap_y] tap_x tap_cy
    set items [list [list c $output]]
    foreach name [lreverse $replicas] net [list $replica_node $output $replica_node $output] {
        lappend items [item $devices $name] [list c $net]
    }
    lappend items [item $devices $element] [list c $feedback_node] [item $devices $expansive] [list c $output]
    set well_strip [strip p [expr {$x0 + $tap_side + $diff_space}] $y_well $w_well $items]
    set well_x2 [expr {[dict get $well_strip x2] + 0.18}]

    # replica gates and the element's on a bar to the replica drains, the
    # expansive device's gate on a pad of its own
    set low_well [poly_bar $well_strip north [concat [lreverse $replicas] $element]]
    foreach x [contact_x $well_strip $replica_node] {
        poly_contact $x $low_well
        rect li [expr {$x - 0.085}] [dict get $well_strip y2] [expr {$x + 0.085}] [expr {$low_well + 0.22}]
    }
    lassign [dict get $well_strip gates $expansive] g1 g2
    rect poly $g1 [dict get $well_strip y2] $g2 [expr {$low_well + $bar_height}]
    set y_bar_pad [expr {$low_well + 0.135}]

    # output track along the strip, from the tap
    set y_output [expr {$y_well + $w_well / 2.0}]
    set output_xs [concat $tap_x [contact_x $well_strip $output]]

    # the cascode's drain up to the output track
    set x_drain [contact_x $fast_b $output]
    set y_drain [expr {$top_fast - 0.3}]
    mcon $x_drain $y_drain
    m1_wire $x_drain $y_drain $x_drain $y_output

    # SUPPLY WELL: load and bias copy on one strip under the rail, the bias
    # master under them, one bar between

    # the rail's metal1 keeps its spacing from the via pads on the bars
    set box_y2 [grid_up [expr {$y_bar_pad + 0.18 + 0.14 + $rail_half + $rail_inset}]]
    rect nwell 0 $well_y1 $well_x2 $box_y2
    set y_supply_rail [expr {$box_y2 - $rail_inset}]
    set supply_x1 [expr {$well_x2 + $well_space}]
    set row_top [expr {$y_supply_rail - 0.145 - $diff_space}]
    set x_load [expr {$supply_x1 + 0.18}]
    set load_strip [strip p $x_load [expr {$row_top - $w_load}] $w_load \
        [list [list c $output] [item $devices $load] [list c $supply] [item $devices $bias_copy] [list c $cascode_gate]]]
    set low_load [expr {[dict get $load_strip y1] - $bar_clear - $bar_height}]
    set master_strip [strip p $x_load [expr {$low_load - $bar_clear - $w_load}] $w_load \
        [list [list c $bias] [item $devices $bias_master] [list c $supply]]]
    if {[contact_x $master_strip $supply] != [contact_x $load_strip $supply]} {
        return -code error "$leaf: the bias master's supply contact must stand under the load's"
    }
    set x_bias [contact_x $master_strip $bias]
    poly_bar $load_strip south [list $load $bias_copy] [expr {$x_bias - 0.165}]
    poly_bar $master_strip north [list $bias_master]
    poly_contact $x_bias $low_load
    rect li [expr {$x_bias - 0.085}] [dict get $master_strip y2] [expr {$x_bias + 0.085}] [expr {$low_load + 0.22}]
    set supply_well_y1 [expr {[dict get $master_strip y1] - 0.18}]
    rect nwell $supply_x1 $supply_well_y1 $box_x2 $box_y2

    # supply rail over the supply well only; metal1 across the full width
    set supply_rail [rail n $supply_x1 $box_x2 $y_supply_rail]
    rect m1 0 [lindex $supply_rail 0] $box_x2 [lindex $supply_rail 1]
    set x_well_supply [contact_x $load_strip $supply]
    rect li [expr {$x_well_supply - 0.085}] [dict get $master_strip y1] [expr {$x_well_supply + 0.085}] $y_supply_rail
    via1 $x_supply $y_supply_rail
    m2_wire $x_supply $y_follower_supply $x_supply $y_supply_rail

    # output from the strip's track over to the load, and its pin
    set x_load_output [contact_x $load_strip $output]
    track $output_xs $y_output [list $x_load_output]
    mcon $x_load_output $y_output

    # PINS AND THE LONG NETS

    # Replica node: from the copy's drain up a li column, then on metal2 up
    # a lane between the input pin and the feedback column, so that the
    # block can bring the input in from the west.
    set x_copy [contact_x $strip_a $replica_node]
    set y_copy_via [expr {$top_slow - 0.135}]
    rect li [expr {$x_copy - 0.085}] [dict get $strip_a y2] [expr {$x_copy + 0.085}] [expr {$y_copy_via + 0.085}]
    mcon $x_copy $y_copy_via
    lassign $input_pin - x_input_pin
    set x_lane [expr {($x_input_pin + 0.18 + $x_follower_gate - 0.15) / 2.0}]
    m1_wire $x_copy $y_copy_via $x_lane $y_copy_via
    via1 $x_lane $y_copy_via
    set x_replica [lindex [contact_x $well_strip $replica_node] 0]
    stack_via $x_replica $y_bar_pad
    m2_wire $x_lane $y_copy_via $x_lane $y_bar_pad
    m2_wire $x_lane $y_bar_pad $x_replica $y_bar_pad

    # follower node: metal2 straight up from the sinks' track to the
    # expansive device's gate
    set x_column [lindex $follower_xs 0]
    lassign [dict get $well_strip gates $expansive] g1 g2
    if {$x_column < $g1 + 0.2 || $x_column > $g2 - 0.2} {
        return -code error "$leaf: the sinks' first $follower_node column at x [::retina::tiler::show $x_column] does not stand over the gate of $expansive"
    }
    via1 $x_column $y_follower
    poly_contact $x_column $low_well
    stack_via $x_column $y_bar_pad
    m2_wire $x_column $y_follower $x_column $y_bar_pad

    # feedback node: the follower's gate, the feedback device's gate, the
    # shared drain, and the pin beside the output's
    mcon $x_follower_gate $y_follower_gate
    via1 $x_follower_gate $y_follower_gate
    mcon $x_feedback_gate $y_pad
    via1 $x_feedback_gate $y_pad
    m2_wire $x_follower_gate $y_follower_gate $x_feedback_gate $y_pad
    set x_feedback [contact_x $well_strip $feedback_node]
    m1_wire $x_feedback_gate $y_pad $x_feedback $y_pad
    via1 $x_feedback $y_pad
    rect li [expr {$x_feedback - 0.085}] [dict get $well_strip y2] [expr {$x_feedback + 0.085}] [expr {$y_bar_pad + 0.085}]
    stack_via $x_feedback $y_bar_pad
    set y_feedback_pin [grid_up [expr {$y_bar_pad + 0.5}]]
    set x_feedback_pin [grid_up [expr {$x_load_output + 1.1}]]
    set x_output_pin [expr {$x_feedback_pin + 3 * $pitch}]
    m2_wire $x_feedback $y_pad $x_feedback $y_feedback_pin
    m2_wire $x_feedback $y_feedback_pin $x_feedback_pin $y_feedback_pin
    m2_pad $x_feedback_pin $y_feedback_pin
    lappend pins [list $feedback_node [format %.3f $x_feedback_pin] [format %.3f $y_feedback_pin]]
    lappend pins [pin_stub $output $x_load_output $y_output $x_output_pin [grid_down $y_output]]

    # cascode gates to the bias copy's drain
    set x_copy_drain [contact_x $load_strip $cascode_gate]
    mcon $x_cascode $y_pad
    rect li [expr {$x_copy_drain - 0.085}] $y_pad [expr {$x_copy_drain + 0.085}] [dict get $load_strip y1]
    mcon $x_copy_drain $y_pad
    track {} $y_pad [list $x_cascode $x_copy_drain]

    # bias pin on the master's drain
    set y_bias_pin [on_grid [expr {[dict get $master_strip y1] + $w_load / 2.0}]]
    mcon $x_bias $y_bias_pin
    lappend pins [pin_stub $bias $x_bias $y_bias_pin [grid_up [expr {$x_bias + 0.2}]] $y_bias_pin]

    set box [list 0.000 0.000 [format %.3f $box_x2] [format %.3f $box_y2]]
    dict create box $box pins $pins rails [list $ground $ground_rail $supply $supply_rail] \
        wells {} units {} devices [dict keys $devices]
}
