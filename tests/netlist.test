package require tcltest 2
namespace import -force ::tcltest::*
source [file join $::root tool lib plan.tcl]
source [file join $::root tool lib netlist.tcl]
source [file join $::root tool lib sized.tcl]

set retina [file join $::root tool retina]
set cases [file join $::root tests cases]
set out [file join [temporaryDirectory] netlist]
file mkdir $out

proc run_retina {args} {
    set status [catch {exec tclsh $::retina {*}$args 2>@1} output]
    list $status $output
}

proc netlist_lines {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# SIZES AND NETS

test netlist-1 {every device of the ota lands with its plan sizes and nets} -body {
    set path [file join $out ota.spice]
    lassign [run_retina netlist [file join $::root build plans ota.tcl] $path] status output
    set plan [::retina::plan::read [file join $::root build plans ota.tcl]]
    set wrong {}
    set seen 0
    foreach line [netlist_lines $path] {
        if {![regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$} $line \
                -> name d g s b model w l]} continue
        incr seen
        set device [dict get $plan devices $name]
        foreach key {d g s b model} {
            if {[set $key] ne [dict get $device $key]} { lappend wrong "$name $key" }
        }
        foreach key {w l} {
            if {abs([set $key] - [dict get $device $key]) > 1e-9} { lappend wrong "$name $key" }
        }
    }
    list $status $seen $wrong
} -result {0 17 {}}

test netlist-2 {the subcircuit line carries the ports in plan order} -body {
    lassign [run_retina netlist [file join $cases plan_pair.tcl] [file join $out pair.spice]] status
    list $status [lsearch -inline [netlist_lines [file join $out pair.spice]] .subckt*]
} -result {0 {.subckt pairtest VDD VSS IN OUT}}

test netlist-3 {sizes are written on the 5 nm grid without trailing zeros} -body {
    list [::retina::netlist::format_size 0.42] [::retina::netlist::format_size 20.0] \
        [::retina::netlist::format_size 1.2500]
} -result {0.42 20 1.25}

test netlist-4 {the pair case gives its two devices exactly} -body {
    run_retina netlist [file join $cases plan_pair.tcl] [file join $out pair.spice]
    lrange [netlist_lines [file join $out pair.spice]] 2 3
} -result {{XMP MID IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35} {XMN OUT IN MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.25}}

# FAILURES WRITE NOTHING

test netlist-fail-1 {a garbled plan fails, names cell and key, and writes nothing} -body {
    set path [file join $out garbled.spice]
    file delete $path
    lassign [run_retina netlist [file join $cases plan_garbled.tcl] $path] status output
    list $status [string match {*cell pairtest: key devices*} $output] [file exists $path]
} -result {1 1 0}

test netlist-fail-2 {the kit nokit fails and writes nothing} -body {
    set path [file join $out nokit.spice]
    file delete $path
    lassign [run_retina netlist [file join $cases plan_nokit.tcl] $path] status output
    list $status [string match {*key kit: 'nokit'*} $output] [file exists $path]
} -result {1 1 0}

test netlist-fail-3 {a missing plan fails} -body {
    lassign [run_retina netlist [file join $cases none.tcl] [file join $out none.spice]] status output
    list $status [string match {*cell none: cannot read the cell plan*} $output]
} -result {1 1}

test netlist-fail-4 {a wrong command line fails with the usage} -body {
    lassign [run_retina netlist [file join $cases plan_pair.tcl]] status output
    list $status [string match {usage:*} $output]
} -result {1 1}

test netlist-fail-5 {an output path that is a folder fails and leaves no partial file} -body {
    set path [file join $out blocked.spice]
    file delete -force $path
    file mkdir $path
    lassign [run_retina netlist [file join $cases plan_pair.tcl] $path] status output
    set partial [file exists $path.partial]
    set inside [glob -nocomplain -directory $path *]
    file delete -force $path $path.partial
    list $status $partial $inside
} -result {1 0 {}}

test netlist-fail-6 {an output folder that cannot be made fails} -body {
    set blocker [file join $out plainfile]
    set channel [open $blocker w]; close $channel
    lassign [run_retina netlist [file join $cases plan_pair.tcl] [file join $blocker pair.spice]] status output
    file delete $blocker
    set status
} -result 1

# SUBCELLS

test netlist-5 {the holder's netlist defines its subcell first and writes one line a unit} -body {
    set path [file join $out holder.spice]
    lassign [run_retina netlist [file join $cases holder holder.tcl] $path] status output
    set lines [netlist_lines $path]
    list $status [lsearch -all -inline $lines .subckt*] [lsearch -inline $lines XP*] [llength [lsearch -all $lines XC_*]] \
        [lsearch -inline $lines XC_3*]
} -result {0 {{.subckt pairtest VDD VSS IN OUT} {.subckt holder VDD VSS A Y}} {XP VDD VSS A Y pairtest} 3 {XC_3 Y VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4}}

test netlist-6 {the lpf's netlist holds the ota once and the database's unit count} -body {
    set path [file join $out lpf.spice]
    lassign [run_retina netlist [file join $::root build plans lpf.tcl] $path] status output
    set lines [netlist_lines $path]
    set database [::retina::sized::load [file join $::root build sizing ab_pixel.tcl]]
    list $status [llength [lsearch -all $lines {.subckt ota *}]] [lsearch -inline $lines XOTA*] \
        [expr {[llength [lsearch -all $lines XCF_*]] == [dict get $database filter units]}]
} -result {0 1 {XOTA VDD VSS IBTAU IN OUT OUT ota} 1}

