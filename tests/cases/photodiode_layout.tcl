set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tool lib plan.tcl]
source [file join $here .. .. tool lib tiler.tcl]
foreach file {layout/leaf/photodiode.tcl layout/block.tcl} {
    source [file join $here .. .. $file]
}

set plan_path [expr {[info exists ::env(RETINA_PLAN)] ? $::env(RETINA_PLAN) : "build/plans/photoreceptor.tcl"}]
set pin_y [expr {[info exists ::env(RETINA_PIN_Y)] ? $::env(RETINA_PIN_Y) : ""}]

proc build_photodiode {plan_path pin_y} {
    units microns
    snap internal
    drc off
    set plan [::retina::plan::read $plan_path]
    set record [::retina::layout::leaf_cell photodiode photodiode [list ::retina::layout::photodiode $plan photodiode $pin_y]]
    puts "photodiode: box [dict get $record box] pins [dict get $record pins] shield [dict get $record shield]"
}

if {[catch {build_photodiode $plan_path $pin_y} message]} {
    puts stderr "photodiode_layout: $message"
    exit 1
}
exit 0
