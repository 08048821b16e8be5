set here [file dirname [file normalize [info script]]]

# plan and output folder, relative to where magic runs
set plan_path [expr {[info exists ::env(RETINA_PLAN)] ? $::env(RETINA_PLAN) : "build/plans/ota.tcl"}]
set build [expr {[info exists ::env(RETINA_BUILD)] ? $::env(RETINA_BUILD) : "build"}]

source [file join $here .. tool lib plan.tcl]
foreach file {leaf/draw.tcl leaf/diffpair.tcl leaf/mirror.tcl block.tcl} {
    source [file join $here $file]
}

proc build_ota {plan_path build} {
    set plan [::retina::plan::read $plan_path]
    units microns
    snap internal
    drc off
    set pins [::retina::layout::ota $plan]
    ::retina::layout::ports $plan $pins
    ::retina::layout::write_views [dict get $plan cell] $build
}

if {[catch {build_ota $plan_path $build} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
