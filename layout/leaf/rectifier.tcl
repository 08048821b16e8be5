if {[info commands ::retina::layout::strip] eq ""} {
    source [file join [file dirname [info script]] dense.tcl]
}

# RECTIFIER CONTROL

# Sense, inverter and pass devices in an n row over the ground rail, the
# master, the load and the enable load in a p row under the supply rail,
# drawn in the current cell. The enable, input and output pins stand at the
# east edge on the grid lines that the mirror beside it uses. Returns the
# leaf record.
proc ::retina::layout::rectifier {plan leaf {levels {0.92 1.84 2.76}}} {
    variable margin
    variable diff_space
    variable bar_height

    set devices [::retina::plan::leaf_devices $plan $leaf]
    set roles [by_role $devices]
    foreach role {master load enable sense inverter pass} {
        set $role [only $roles $role $leaf]
    }
    foreach name [list $master $load $enable] {
        if {![string match *pfet* [dict get $devices $name model]]} {
            return -code error "$leaf: $name must be a pfet"
        }
    }
    foreach name [list $sense $inverter $pass] {
        if {![string match *nfet* [dict get $devices $name model]]} {
            return -code error "$leaf: $name must be an nfet"
        }
    }

    # nets, each named by the device that defines it and checked on the rest
    set supply [dict get $devices $master s]
    set bias [dict get $devices $master g]
    set gate [dict get $devices $load d]
    set enabled [dict get $devices $enable d]
    set input [dict get $devices $sense g]
    set ground [dict get $devices $sense s]
    set output [dict get $devices $pass d]
    foreach {name terminal net} [list $master d $bias $load g $bias $load s $supply $enable g $bias \
            $enable s $supply $sense d $gate $inverter g $gate $inverter s $ground $inverter d $enabled \
            $pass g $gate $pass s $input] {
        if {[dict get $devices $name $terminal] ne $net} {
            return -code error "$leaf: $name must have its $terminal on $net"
        }
    }
    if {[dict get $devices $sense w] != [dict get $devices $inverter w]} {
        return -code error "$leaf: $sense and $inverter share a strip and must be equally wide"
    }
    if {[dict get $devices $load w] != [dict get $devices $enable w]} {
        return -code error "$leaf: $load and $enable share a strip and must be equally wide"
    }

    # N ROW: sense and inverter on one strip, the pass device beside
    set x0 0.4
    set y_n 1.28
    set strip_a [strip n $x0 $y_n [dict get $devices $sense w] [list [list c $gate] [item $devices $sense] \
        [list c $ground] [item $devices $inverter] [list c $enabled]]]
    set strip_b [strip n [expr {[dict get $strip_a x2] + $diff_space}] $y_n [dict get $devices $pass w] \
        [list [list c $output] [item $devices $pass] [list c $input]]]

    # P ROW: load and enable load on one strip, the master beside
    set y_p 3.3
    set strip_c [strip p $x0 $y_p [dict get $devices $load w] [list [list c $gate] [item $devices $load] \
        [list c $supply] [item $devices $enable] [list c $enabled]]]
    set strip_d [strip p [expr {[dict get $strip_c x2] + $diff_space}] $y_p [dict get $devices $master w] \
        [list [list c $supply] [item $devices $master] [list c $bias]]]
    set east [expr {max([dict get $strip_b x2], [dict get $strip_d x2])}]

    set box [leaf_box 0 0 [expr {$east + $margin + 0.18}] 5.9]
    lassign $box bx1 by1 bx2 by2
    set pins {}

    # RAILS AND WELL
    set ground_rail [rail p $bx1 $bx2 [expr {$by1 + 0.33}]]
    set supply_y [expr {$by2 - 0.33}]
    set supply_rail [rail n $bx1 $bx2 $supply_y]
    rect nwell $bx1 3.1 $bx2 $by2
    set x [contact_x $strip_a $ground]
    rect li [expr {$x - 0.085}] [expr {[lindex $ground_rail 0] + 0.15}] [expr {$x + 0.085}] $y_n
    foreach strip [list $strip_c $strip_d] {
        set x [contact_x $strip $supply]
        rect li [expr {$x - 0.085}] [dict get $strip y2] [expr {$x + 0.085}] $supply_y
    }

    # GATE: one li column from the load's drain through the bar contact
    # to the sense drain, the bar carried west over it
    set x [contact_x $strip_a $gate]
    set low [expr {max([dict get $strip_a y2], [dict get $strip_b y2]) + 0.34}]
    rect poly [expr {$x - 0.165}] $low [lindex [dict get $strip_b gates $pass] 1] [expr {$low + $bar_height}]
    foreach {strip name} [list $strip_a $inverter $strip_b $pass] {
        lassign [dict get $strip gates $name] g1 g2
        rect poly $g1 [dict get $strip y2] $g2 $low
    }
    poly_contact $x $low
    rect li [expr {$x - 0.085}] [dict get $strip_a y2] [expr {$x + 0.085}] $y_p

    # BIAS: gates north on one bar, the master's drain on li to its contact
    set names [list $load $enable]
    set low [expr {max([dict get $strip_c y2], [dict get $strip_d y2]) + 0.34}]
    lassign [dict get $strip_c gates $load] from
    lassign [dict get $strip_d gates $master] - to
    rect poly $from $low $to [expr {$low + $bar_height}]
    foreach {strip name} [list $strip_c $load $strip_c $enable $strip_d $master] {
        lassign [dict get $strip gates $name] g1 g2
        rect poly $g1 [dict get $strip y2] $g2 $low
    }
    set x_gate [gate_x $strip_d $master]
    poly_contact $x_gate $low
    set x [contact_x $strip_d $bias]
    rect li [expr {$x - 0.085}] [dict get $strip_d y2] [expr {$x + 0.085}] [expr {$low + 0.22}]
    rect li $x_gate [expr {$low + 0.05}] [expr {$x + 0.085}] [expr {$low + 0.22}]
    mcon $x_gate [expr {$low + 0.135}]
    lappend pins [pin_stub $bias $x_gate [expr {$low + 0.135}] [on_grid $x_gate] [grid_up [expr {$low + 0.3}]]]

    # ENABLE: the enable load's drain along its strip, down on metal2 to
    # the inverter's drain, and on to the east pin
    lassign $levels level_enable level_input level_output
    set x_top [contact_x $strip_c $enabled]
    set x_low [contact_x $strip_a $enabled]
    set y_top [expr {$y_p + [dict get $devices $load w] / 2.0}]
    set y_low [expr {[dict get $strip_a y2] - 0.5}]
    track [list $x_top] $y_top [list $x_low]
    via1 $x_low $y_top
    mcon $x_low $y_low
    via1 $x_low $y_low
    m2_wire $x_low $y_top $x_low $level_enable
    set x_pin [expr {$bx2 - 0.46}]
    m2_wire $x_low $level_enable $x_pin $level_enable
    m2_pad $x_pin $level_enable
    lappend pins [list $enabled [format %.3f $x_pin] [format %.3f $level_enable]]

    # INPUT: the sense gate under its strip, across on metal1 to the pass
    # device's source, then on metal2 to the east pin
    set x_sense [gate_x $strip_a $sense]
    set low [expr {$y_n - 0.34 - $bar_height}]
    lassign [dict get $strip_a gates $sense] g1 g2
    rect poly $g1 $low $g2 $y_n
    poly_contact $x_sense $low
    set y_wire [expr {$low + 0.335}]
    rect li [expr {$x_sense - 0.085}] [expr {$low + 0.05}] [expr {$x_sense + 0.085}] [expr {$y_wire + 0.085}]
    mcon $x_sense $y_wire
    set x_in [contact_x $strip_b $input]
    set y_mid [expr {$y_n + [dict get $devices $pass w] / 2.0}]
    m1_wire $x_sense $y_wire $x_in $y_wire
    m1_wire $x_in $y_wire $x_in $y_mid
    mcon $x_in $y_mid
    via1 $x_in $y_mid
    m2_wire $x_in $y_mid $x_in $level_input
    m2_wire $x_in $level_input $x_pin $level_input
    m2_pad $x_pin $level_input
    lappend pins [list $input [format %.3f $x_pin] [format %.3f $level_input]]

    # OUTPUT: the pass device's drain up on metal2 and east
    set x_out [contact_x $strip_b $output]
    mcon $x_out $y_mid
    via1 $x_out $y_mid
    m2_wire $x_out $y_mid $x_out $level_output
    m2_wire $x_out $level_output $x_pin $level_output
    m2_pad $x_pin $level_output
    lappend pins [list $output [format %.3f $x_pin] [format %.3f $level_output]]

    dict create box $box pins $pins rails [list $ground $ground_rail $supply $supply_rail] \
        wells [list nwell [list 3.1 $by2]] units {} devices [dict keys $devices]
}
