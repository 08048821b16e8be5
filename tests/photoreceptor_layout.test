package require tcltest 2
namespace import -force ::tcltest::*

set cases [file join $::root tests cases]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set receptor_plan [file join $::root build plans photoreceptor.tcl]

# Runs a Magic script with the plan and the build folder given, and any
# further environment pairs.
proc receptor_magic {script plan build args} {
    file delete -force $build
    set status [catch {
        exec env RETINA_PLAN=$plan RETINA_BUILD=$build {*}$args \
            magic -dnull -noconsole -rcfile $::magicrc $script < /dev/null 2>@1
    } output]
    list $status $output
}

proc receptor_block {plan build} {
    receptor_magic [file join $::root layout photoreceptor.tcl] $plan $build
}

proc receptor_photodiode {pin_y {plan ""}} {
    if {$plan eq ""} {
        set plan $::receptor_plan
    }
    receptor_magic [file join $::cases photodiode_layout.tcl] $plan [file join [temporaryDirectory] receptor-diode] \
        RETINA_PIN_Y=$pin_y
}

# The built plan with each pair of the map replaced, in a folder of its own.
proc receptor_plan {name map} {
    set channel [open $::receptor_plan]
    set text [read $channel]
    close $channel
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "test setup: the map changes nothing in the plan"
    }
    set path [file join [makeDirectory $name] photoreceptor.tcl]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

proc receptor_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# USE and DIRECTION of a LEF pin.
proc receptor_pin {text name} {
    if {![regexp "PIN $name\\s+DIRECTION (\\S+) ;\\s+USE (\\S+) ;" $text -> direction use]} {
        return "no pin $name"
    }
    list $direction $use
}

# BLOCK

test receptor-layout-1 {the photoreceptor plan gives a GDS, a LEF with its seven ports and four leaves in the record} -body {
    set build [file join [temporaryDirectory] receptor]
    lassign [receptor_block $::receptor_plan $build] status output
    set lef [receptor_read [file join $build lef photoreceptor.lef]]
    set pins [lsort [lmap {line name} [regexp -all -inline -line {^\s*PIN\s+(\S+)} $lef] {set name}]]
    set record [regsub -all -line {^#.*$} [receptor_read [file join $build gds photoreceptor.tiles.tcl]] {}]
    set cells [lmap {leaf entry} [dict get $record leaves] {list $leaf [dict get $entry cell]}]
    list $status [file exists [file join $build gds photoreceptor.gds]] $pins $cells
} -result {0 1 {IBADAPT IBPR PD VDD VFB VPROUT VSS} {{photodiode photodiode} {core photoreceptor_core} {mim photoreceptor_mim} {couple photoreceptor_couple}}}

# VPROUT is the body of the element's well, and the load drives it.
test receptor-layout-2 {the output is a signal port though it is a well's body; the supplies are power and ground} -body {
    set lef [receptor_read [file join [temporaryDirectory] receptor lef photoreceptor.lef]]
    lmap name {VPROUT VFB VDD VSS} {receptor_pin $lef $name}
} -result {{OUTPUT SIGNAL} {OUTPUT SIGNAL} {INOUT POWER} {INOUT GROUND}}

# Without the load, only the cascode (an nfet) drives VPROUT from another
# well, so the well's body net is a supply again.
test receptor-layout-9 {a body net is a signal only while a device of its own type drives it from another well} -body {
    set kinds [interp create]
    $kinds eval [list source [file join $::root tool lib plan.tcl]]
    $kinds eval [list source [file join $::root layout block.tcl]]
    set plan [$kinds eval [list ::retina::plan::read $::receptor_plan]]
    set result [lmap net {VPROUT VDD VSS} {$kinds eval [list ::retina::layout::port_kind $plan $net]}]
    dict unset plan devices ML
    lappend result [$kinds eval [list ::retina::layout::port_kind $plan VPROUT]]
    interp delete $kinds
    set result
} -result {{output signal} {inout power} {inout ground} {inout power}}

test receptor-layout-3 {the built block is all shielded on VSS and keeps metal off the photodiode's opening} -body {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "test setup: PYTHON_EXE is not set"
    }
    set output [exec $::env(PYTHON_EXE) [file join $::root tool check_shield.py] \
        [file join [temporaryDirectory] receptor gds photoreceptor.gds] photoreceptor --net VSS 2>@1]
    list [string match "*(100.000% covered), 1 photodiode*" $output] [lindex [split [string trim $output] \n] end]
} -result {1 {SHIELD PASS photoreceptor}}

test receptor-layout-4 {a core device off its net stops Magic, naming it, with no views} -body {
    set build [file join [temporaryDirectory] receptor-element-build]
    set plan [receptor_plan receptor-element {{role expansive model sky130_fd_pr__pfet_01v8 w 0.42 l 4 nf 1 d VFB}
        {role expansive model sky130_fd_pr__pfet_01v8 w 0.42 l 4 nf 1 d VPROUT}}]
    lassign [receptor_block $plan $build] status output
    list $status [string match {*core: MX must have its d on VFB, not VPROUT*} $output] \
        [file exists [file join $build gds photoreceptor.gds]] [file exists [file join $build lef photoreceptor.lef]]
} -result {1 1 0 0}

# MSC8 becomes a device of a role the core does not draw.
test receptor-layout-5 {seven follower sinks stop Magic with the count} -body {
    set plan [receptor_plan receptor-sinks [list "MSC8 \{leaf core role follower_sink" "MSC8 \{leaf core role spare"]]
    lassign [receptor_block $plan [file join [temporaryDirectory] receptor-sinks-build]] status output
    list $status [string match {*core: expected 8 follower_sink devices, found 7*} $output]
} -result {1 1}

# 6 um would be three fingers of the amplifier's 2 um, and 7 um no whole
# number of them.
test receptor-layout-6 {a lower cascode bias device of an odd or broken finger count stops Magic} -body {
    set result {}
    foreach w {6 7} {
        set plan [receptor_plan receptor-fingers-$w [list {w 8 l 0.5} "w $w l 0.5"]]
        lassign [receptor_block $plan [file join [temporaryDirectory] receptor-fingers-$w-build]] status output
        lappend result $status [string match "*MCL is drawn as an even number of fingers as wide as MA, and $w um is not*" $output]
    }
    set result
} -result {1 1 1 1}

test receptor-layout-7 {both MiM devices on VSS stop Magic} -body {
    set plan [receptor_plan receptor-plates {{top VFB bottom VPROUT} {top VFB bottom VSS}}]
    lassign [receptor_block $plan [file join [temporaryDirectory] receptor-plates-build]] status output
    list $status [string match {*expected one MiM device with its bottom plate on VSS and one on another net*} $output]
} -result {1 1}

test receptor-layout-8 {a missing plan stops Magic with an error} -body {
    lassign [receptor_block [file join $::cases none.tcl] [file join [temporaryDirectory] receptor-none]] status output
    list $status [string match {*cannot read the cell plan*} $output]
} -result {1 1}

# PHOTODIODE, drawn alone through tests/cases/photodiode_layout.tcl

# The diffusion runs from 0.29 to 10.29 um and the cathode contact is
# 0.85 um long; its cuts keep 0.06 um inside the diffusion, so its middle
# lies between 0.775 and 9.805 um. 0.92 and 9.66 um are the grid lines
# just inside, 0.46 and 10.12 um those just outside.
test receptor-diode-1 {the photodiode is a 11.04 x 10.58 um leaf, open to light, its pin by the middle of the east edge} -body {
    lassign [receptor_photodiode ""] status output
    list $status [lindex [regexp -inline -line {^photodiode: .*$} $output] 0]
} -result {0 {photodiode: box 0.000 0.000 11.040 10.580 pins {PD 10.580 5.520} shield open}}

test receptor-diode-2 {pins on the grid lines just inside the diffusion pass, those just outside fail} -body {
    set result {}
    foreach y {0.92 9.66 0.46 10.12} {
        lassign [receptor_photodiode $y] status output
        lappend result $y $status [string match "*a pin at y $y is off the grid or leaves the cathode contact off the diffusion*" $output]
    }
    set result
} -result {0.92 0 0 9.66 0 0 0.46 1 1 10.12 1 1}

test receptor-diode-3 {a pin one step off the grid fails} -body {
    lassign [receptor_photodiode 5.525] status output
    list $status [string match {*a pin at y 5.525 is off the grid*} $output]
} -result {1 1}

test receptor-diode-4 {a photodiode that is not square fails} -body {
    set oblong [receptor_plan receptor-oblong {{w 10 l 10 a VSS} {w 10 l 9 a VSS}}]
    lassign [receptor_photodiode "" $oblong] status output
    list $status [string match {*DPD must be square, not 10 x 9 um*} $output]
} -result {1 1}

# ARRAY COLUMNS, with the block script's procedures in an interpreter of
# their own

set receptor_procedures [interp create]
$receptor_procedures eval [list source [file join $::root layout photoreceptor.tcl]]

# Leaves as the block places them: the photodiode 11.04 um wide and the
# core 22.08 um wide beside it, its VFB pin at x, its VPROUT pin three
# pitches east. The ground array's 15 units have a 4.84 um pitch.
proc receptor_columns {vfb_x {core_width 22.08}} {
    set plan {cell photoreceptor tiles {{photodiode core} {mim couple}}}
    set leaves [dict create \
        photodiode {name photodiode box {0 0 11.04 10.58} pins {{PD 10.58 5.98}} rails {} wells {} shield open} \
        core [dict create name core box [list 0 0 $core_width 9.2] \
            pins [list {PD 0.92 5.98} [list VFB $vfb_x 8.74] [list VPROUT [expr {$vfb_x + 1.38}] 7.36]] \
            rails {VSS {0.09 0.57}} wells {}]]
    set ground {leaf mim w 4 l 4 count 15 top VFB bottom VSS}
    set couple {leaf couple w 4 l 4 count 1 top VFB bottom VPROUT}
    $::receptor_procedures eval [list array_columns $plan $leaves $ground $couple 4.84]
}

# With 5 columns the array is 24.84 um wide; the core's VFB pin at 14.72 um
# stands 0.92 um into the coupling leaf, whose climb pad then keeps its
# 0.62 um margin, and the coupling leaf ends at 33.12 um, the width of the
# row under it. One pitch west the climb would lie 0.21 um from the edge,
# so the array takes 4 columns.
test receptor-columns-1 {the VFB pin where the climb just fits takes 5 columns, one pitch west 4} -body {
    list [receptor_columns 14.72] [receptor_columns 14.26]
} -result {{5 0.92 2.3} {4 5.06 6.44}}

test receptor-columns-2 {a row under the arrays one pitch narrower leaves no column count} -body {
    receptor_columns 14.72 21.62
} -returnCodes error -result {photoreceptor: no column count of the ground array leaves room for the coupling array's climb over the VFB pin}

test receptor-columns-3 {no leaf with a VFB pin under the coupling array fails} -body {
    set plan {cell photoreceptor tiles {{photodiode core} {mim couple}}}
    set leaves {photodiode {name photodiode box {0 0 11.04 10.58} pins {} shield open}
        core {name core box {0 0 22.08 9.2} pins {{VPROUT 16.1 7.36}} rails {VSS {0.09 0.57}}}}
    $::receptor_procedures eval [list array_columns $plan $leaves \
        {leaf mim w 4 l 4 count 15 top VFB bottom VSS} {leaf couple w 4 l 4 count 1 top VFB bottom VPROUT} 4.84]
} -returnCodes error -result {photoreceptor: no leaf under the coupling array has a pin VFB}

# The capacitors of a plan, from its devices alone.
proc receptor_capacitors {devices} {
    $::receptor_procedures eval [list capacitors [dict create cell photoreceptor devices $devices]]
}

test receptor-columns-4 {three MiM devices, or two on one leaf, fail} -body {
    set unit {model sky130_fd_pr__cap_mim_m3_1 w 4 l 4 count 1 top VFB}
    set three [dict create CA [dict merge $unit {leaf mim bottom VSS}] CB [dict merge $unit {leaf couple bottom VPROUT}] \
        CC [dict merge $unit {leaf other bottom VPROUT}]]
    set shared [dict create CA [dict merge $unit {leaf mim bottom VSS}] CB [dict merge $unit {leaf mim bottom VPROUT}]]
    list [catch {receptor_capacitors $three} one] $one [catch {receptor_capacitors $shared} two] $two
} -result {1 {photoreceptor: expected two MiM devices, found 3} 1 {photoreceptor: the two MiM devices need a leaf each, not both mim}}

test receptor-columns-5 {pins on no common line cannot be joined} -body {
    $::receptor_procedures eval {join_pins {1 1} {2 2}}
} -returnCodes error -result {pins at 1 1 and 2 2 are on no common line}

interp delete $receptor_procedures
