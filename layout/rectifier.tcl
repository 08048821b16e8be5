set here [file dirname [file normalize [info script]]]

# plan and output folder, relative to where magic runs
set plan_path [expr {[info exists ::env(RETINA_PLAN)] ? $::env(RETINA_PLAN) : "build/plans/rectifier.tcl"}]
set build [expr {[info exists ::env(RETINA_BUILD)] ? $::env(RETINA_BUILD) : "build"}]

source [file join $here .. tool lib plan.tcl]
source [file join $here .. tool lib tiler.tcl]
foreach file {leaf/draw.tcl leaf/dense.tcl leaf/mirror.tcl leaf/rectifier.tcl block.tcl} {
    source [file join $here $file]
}

proc build_rectifier {plan_path build} {
    set plan [::retina::plan::read $plan_path]
    set cell [dict get $plan cell]

    # Old views go before anything is drawn, so that a run that stops
    # leaves none behind.
    file delete [file join $build gds $cell.gds] [file join $build lef $cell.lef] [file join $build gds $cell.tiles.tcl]
    units microns
    snap internal
    drc off

    # LEAVES: the control leaf's east pins meet the mirror's on the same
    # grid lines
    set mirror [::retina::layout::leaf_cell ${cell}_mirror mirror {::retina::layout::mirror $plan}]
    set control [::retina::layout::leaf_cell ${cell}_control control {::retina::layout::rectifier $plan control}]

    load $cell
    set placed [::retina::layout::tile $plan [dict create control $control mirror $mirror]]
    set control [dict get $placed control]
    set mirror [dict get $placed mirror]

    # ROUTES: straight along where the pins share a line, else along the
    # control pin's line and down
    set nets [lsort -unique [lmap pin [dict get $mirror pins] {lindex $pin 0}]]
    foreach net $nets {
        if {$net ni [lmap pin [dict get $control pins] {lindex $pin 0}]} {
            return -code error "$cell: the mirror's pin $net has no pin on the control leaf"
        }
        lassign [::retina::layout::pin_point $control $net] x1 y1
        lassign [::retina::layout::pin_point $mirror $net] x2 y2
        ::retina::layout::m2_wire $x1 $y1 $x2 $y1
        ::retina::layout::m2_wire $x2 $y1 $x2 $y2
    }

    # PORTS
    set ports [::retina::layout::leaf_ports $plan $placed]
    set ports [::retina::layout::shield $plan $placed $ports]
    ::retina::layout::ports $plan $ports
    ::retina::layout::write_views $cell $build
    ::retina::layout::write_tiles $cell $build $::retina::layout::pitch $placed
}

if {[catch {build_rectifier $plan_path $build} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
