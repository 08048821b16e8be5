set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout leaf mim.tcl]

set count [expr {[info exists ::env(RETINA_COUNT)] ? $::env(RETINA_COUNT) : 29}]
set out [file normalize [expr {[info exists ::env(RETINA_OUT)] ? $::env(RETINA_OUT) : "/tmp/mim"}]]

proc label_port {rectangle net use} {
    lassign $rectangle layer x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    label $net c $layer
    port make
    port use $use
    port class inout
}

proc build_array {count out} {
    units microns
    snap internal
    drc off
    file mkdir $out

    # extract and ext2spice write into the working folder
    cd $out

    ::retina::layout::mim_unit mim_array_test_unit 4
    load mim_array_test
    set pins [::retina::layout::mim_array mim_array_test_unit $count 0]
    label_port [lindex [dict get $pins top] 0] OUT signal
    label_port [lindex [dict get $pins bottom] 0] VSS ground

    lassign [dict get $pins ring] x1 y1 x2 y2
    puts "mim_array_test: $count units, [dict get $pins columns] x [dict get $pins rows],\
        pitch [dict get $pins pitch] um, [format %.3f [expr {$x2 - $x1}]] x [format %.3f [expr {$y2 - $y1}]] um"

    # DRC

    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    foreach {rule boxes} [drc listall why] {
        puts "drc: $rule ([llength $boxes])"
    }
    puts "drc_errors = $errors"

    # EXTRACTION

    file delete mim_array_test.spice mim_array_test.ext mim_array_test_unit.ext mim_array_test.gds
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuits top on
    ext2spice
    gds write mim_array_test.gds
    if {![file exists mim_array_test.spice]} {
        return -code error "mim_array_test.spice was not written in $out"
    }
}

if {[catch {build_array $count $out} message]} {
    puts stderr "mim_array_layout: $message"
    exit 1
}
exit 0
