set here [file dirname [file normalize [info script]]]

# plan and output folder, relative to where magic runs
set plan_path [expr {[info exists ::env(RETINA_PLAN)] ? $::env(RETINA_PLAN) : "build/plans/lpf.tcl"}]
set build [expr {[info exists ::env(RETINA_BUILD)] ? $::env(RETINA_BUILD) : "build"}]

source [file join $here .. tool lib plan.tcl]
foreach file {leaf/draw.tcl leaf/diffpair.tcl leaf/mirror.tcl leaf/mim.tcl block.tcl} {
    source [file join $here $file]
}

# Metal stack from metal1 up to metal4 at x y, for the follower's output.
proc stack {x y} {
    ::retina::layout::via1 $x $y
    foreach {cut lower upper half size} {via2 m2 m3 0.2 0.14 via3 m3 m4 0.25 0.16} {
        ::retina::layout::rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        ::retina::layout::rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        ::retina::layout::rect $cut [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
    }
}

proc build_lpf {plan_path build} {
    set plan [::retina::plan::read $plan_path]
    set cell [dict get $plan cell]
    units microns
    snap internal
    drc off

    set instances [dict get $plan instances]
    if {[dict size $instances] != 1 || [dict get [lindex [dict values $instances] 0] cell] ne "ota"} {
        return -code error "$cell: expected one instance, of the ota"
    }
    set instance [lindex [dict values $instances] 0]
    set joined [dict get $instance pins]
    set capacitors [::retina::plan::leaf_devices $plan mim]
    if {[dict size $capacitors] != 1} {
        return -code error "$cell: expected one MiM array device, found [dict size $capacitors]"
    }
    set capacitor [lindex [dict values $capacitors] 0]
    if {[dict get $capacitor w] != [dict get $capacitor l]} {
        return -code error "$cell: the MiM unit must be square"
    }

    # OTA, with its own ports
    set ota_plan [dict get $plan subcells ota]
    set ota [::retina::layout::ota $ota_plan]
    ::retina::layout::ports $ota_plan $ota
    select top cell
    lassign [box values] ota_west ota_south ota_east ota_north

    # MIM ARRAY
    ::retina::layout::mim_unit ${cell}_mim_unit [dict get $capacitor w]
    load ${cell}_mim
    set array [::retina::layout::mim_array ${cell}_mim_unit [dict get $capacitor count] 0]
    lassign [dict get $array ring] ring_west ring_south ring_east ring_north

    # PLACEMENT: array east of the ota, bottoms level, clear of its metal3
    load $cell
    getcell ota child 0 0 parent 0 0
    set dx [::retina::layout::snap [expr {$ota_east + 2.0 - $ring_west}]]
    set dy [::retina::layout::snap [expr {$ota_south - $ring_south}]]
    getcell ${cell}_mim child 0 0 parent $dx $dy
    select clear
    foreach key {top bottom} {
        dict set array $key [lmap rectangle [dict get $array $key] {::retina::layout::shifted $rectangle $dx $dy}]
    }
    set ring_west [expr {$ring_west + $dx}]
    set ring_south [expr {$ring_south + $dy}]
    set ring_north [expr {$ring_north + $dy}]

    # net of the ota's port in this cell
    set on {}
    dict for {port net} $joined {
        dict set on $net [expr {[dict exists $on $net] ? [concat [dict get $on $net] $port] : $port}]
    }
    foreach net [list [dict get $capacitor top] [dict get $capacitor bottom]] {
        if {![dict exists $on $net]} {
            return -code error "$cell: the MiM plate net $net reaches no port of the ota"
        }
    }

    # FEEDBACK: the input gate bar across to the output drain on metal1
    set output [dict get $capacitor top]
    set ports [dict get $on $output]
    if {[llength $ports] != 2} {
        return -code error "$cell: expected the ota's output and inverting input on $output, found '$ports'"
    }
    set kinds [lmap port $ports {lindex [::retina::layout::port_kind $ota_plan $port] 0}]
    set drive [lindex $ports [lsearch $kinds output]]
    set sense [lindex $ports [lsearch $kinds input]]
    set from [lindex [dict get $ota $sense] 0]
    set to [lindex [dict get $ota $drive] end]
    set x [::retina::layout::centre $to x]
    set y [::retina::layout::centre $from y]
    ::retina::layout::hwire m1 [::retina::layout::centre $from x] $x $y
    ::retina::layout::vwire m1 $x $y [::retina::layout::centre $to y]

    # OUTPUT: metal stack at the output drain, metal4 east onto the top plate
    set y [::retina::layout::centre $to y]
    stack $x $y
    set top [lindex [dict get $array top] 0]
    set half 0.25
    ::retina::layout::rect m4 [expr {$x - $half}] [expr {$y - $half}] \
        [::retina::layout::centre $top x] [expr {$y + $half}]
    ::retina::layout::rect m4 [expr {[::retina::layout::centre $top x] - $half}] [expr {min($y, [lindex $top 2]) - $half}] \
        [expr {[::retina::layout::centre $top x] + $half}] [expr {max($y, [lindex $top 4]) + $half}]

    # GROUND: the ota's ground bar on metal2 east into the ring's metal3
    set ground [dict get $capacitor bottom]
    set bar [lindex [dict get $ota [dict get $on $ground]] 0]
    set y [::retina::layout::centre $bar y]
    set x [expr {[lindex $bar 3] - 0.3}]
    ::retina::layout::via1 $x $y
    set landing [expr {$ring_west + 0.36}]
    ::retina::layout::hwire m2 $x $landing $y
    ::retina::layout::rect m2 [expr {$landing - 0.2}] [expr {$y - 0.2}] [expr {$landing + 0.2}] [expr {$y + 0.2}]
    ::retina::layout::rect via2 [expr {$landing - 0.14}] [expr {$y - 0.14}] [expr {$landing + 0.14}] [expr {$y + 0.14}]
    if {$y < $ring_south + 0.2 || $y > $ring_north - 0.2} {
        return -code error "$cell: the ground bar at y $y misses the MiM ring"
    }

    # PORTS
    set pins {}
    dict for {port net} $joined {
        if {![dict exists $pins $net]} {
            dict set pins $net [dict get $ota $port]
        }
    }
    ::retina::layout::ports $plan $pins
    ::retina::layout::write_views $cell $build
}

if {[catch {build_lpf $plan_path $build} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
