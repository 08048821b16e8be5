set here [file dirname [file normalize [info script]]]

# plan and output folder, relative to where magic runs
set plan_path [expr {[info exists ::env(RETINA_PLAN)] ? $::env(RETINA_PLAN) : "build/plans/doubled_pair.tcl"}]
set build [expr {[info exists ::env(RETINA_BUILD)] ? $::env(RETINA_BUILD) : "build"}]

source [file join $here .. tool lib plan.tcl]
source [file join $here .. tool lib tiler.tcl]
foreach file {leaf/draw.tcl leaf/dense.tcl leaf/diffpair.tcl block.tcl} {
    source [file join $here $file]
}

proc build_pair {plan_path build} {
    set plan [::retina::plan::read $plan_path]
    set cell [dict get $plan cell]
    file delete [file join $build gds $cell.gds] [file join $build lef $cell.lef] [file join $build gds $cell.tiles.tcl]
    units microns
    snap internal
    drc off
    set pair [::retina::layout::leaf_cell ${cell}_diffpair diffpair {::retina::layout::diffpair $plan}]
    load $cell
    set placed [::retina::layout::tile $plan [dict create diffpair $pair]]
    set ports [::retina::layout::leaf_ports $plan $placed]
    set ports [::retina::layout::shield $plan $placed $ports]
    ::retina::layout::ports $plan $ports
    ::retina::layout::write_views $cell $build
    ::retina::layout::write_tiles $cell $build $::retina::layout::pitch $placed
}

if {[catch {build_pair $plan_path $build} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
