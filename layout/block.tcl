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
# both ways; one that reaches any drain is an output.
proc ::retina::layout::port_kind {plan net} {
    set kinds {}
    dict for {name device} [dict get $plan devices] {
        set reached {}
        foreach terminal [::retina::plan::terminals $device] {
            if {[dict get $device $terminal] ne $net} continue
            if {$terminal eq "b"} {
                return [expr {[string match *pfet* [dict get $device model]] ? "inout power" : "inout ground"}]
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
    foreach kind {inout output} {
        if {$kind in $kinds} {
            return "$kind signal"
        }
    }
    return "input signal"
}

# Draws the ota of a plan into its cell and returns the metal of every
# net that leaves it, by net name.
proc ::retina::layout::ota {plan} {
    set cell [dict get $plan cell]

    # LEAVES

    # The mirror is drawn first. The pair chain that drains into the
    # mirror's western net is then drawn west, to keep the two drain routes
    # from crossing.
    load ${cell}_mirror
    set mirror [::retina::layout::mirror $plan]
    select top cell
    lassign [box values] mirror_west mirror_south mirror_east mirror_north
    set drains [lmap device [dict values [::retina::plan::leaf_devices $plan diffpair]] {dict get $device d}]
    set west {}
    dict for {net rectangles} $mirror {
        set x [::retina::layout::centre [lindex $rectangles 0] x]
        if {$net in $drains && ($west eq "" || $x < $west_x)} {
            set west $net
            set west_x $x
        }
    }
    load ${cell}_diffpair
    set pair [::retina::layout::diffpair $plan 1 $west]

    # PLACEMENT

    # nets both leaves reach, pair centred over the mirror and one track
    # above the mirror's highest pin
    set shared {}
    foreach net [dict keys $pair] {
        if {[dict exists $mirror $net]} {
            lappend shared $net
        }
    }
    set space $::retina::layout::space
    set xs [lmap net $shared {::retina::layout::centre [lindex [dict get $pair $net] 0] x}]
    set dx [expr {($mirror_west + $mirror_east - [::retina::layout::extreme min $xs] \
                       - [::retina::layout::extreme max $xs]) / 2.0}]
    set pair_low [::retina::layout::extreme min [lmap net $shared {lindex [dict get $pair $net] 0 2}]]
    set mirror_high [::retina::layout::extreme max [lmap net $shared {lindex [dict get $mirror $net] 0 4}]]
    set dx [::retina::layout::snap $dx]
    set dy [::retina::layout::snap [expr {$mirror_high + $space - $pair_low}]]

    load $cell
    getcell ${cell}_mirror child 0 0 parent 0 0
    getcell ${cell}_diffpair child 0 0 parent $dx $dy
    select clear
    dict for {net rectangles} $pair {
        dict set pair $net [lmap rectangle $rectangles {::retina::layout::shifted $rectangle $dx $dy}]
    }

    # ROUTES

    # straight down where the mirror's metal lies under the pair's pin,
    # otherwise down to its height and across
    foreach net $shared {
        set from [lindex [dict get $pair $net] 0]
        set to [lindex [dict get $mirror $net] 0]
        set x [::retina::layout::centre $from x]
        set y [::retina::layout::centre $to y]
        ::retina::layout::vwire m1 $x [::retina::layout::centre $from y] $y
        if {$x < [lindex $to 1] || $x > [lindex $to 3]} {
            dict lappend mirror $net [::retina::layout::hwire m1 $x [::retina::layout::centre $to x] $y]
        }
    }

    return [dict merge $mirror $pair]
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

