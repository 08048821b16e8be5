#!/usr/bin/env tclsh
# Follower tau at 85 C and 5 pA for ota variants, with junctions as Magic
# extracts them (0.29 um of source or drain) and without. Run from the
# repository root: tclsh benches/probes/lpf_mirror_hot.tcl
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set folder [file join build probes lpf_mirror_hot]
file mkdir $folder

# name: mirror width, bottom segments of 20 um, top width, master w/l, dummy width
set variants {
    first   {2 1 4 {1 8} 0}
    narrow  {1 2 1 {1 8} 0}
    dummy   {1 2 1 {1 8} 2}
    chosen  {1 2 1 {2 16} 2}
}

proc junction {w junctions} {
    if {!$junctions} return
    set area [expr {0.29 * $w}]
    set perimeter [expr {2 * ($w + 0.29)}]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc ota {variant junctions} {
    lassign $variant mw segments tw bias dummy
    lassign $bias bw bl
    set lines [list ".subckt ota VDD VSS IBIAS INP INN OUT"]
    lappend lines "XMB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=$bw l=$bl [junction $bw $junctions]"
    if {$dummy > 0} {
        lappend lines "XMBD IBIAS VDD IBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=$dummy l=1 [junction $dummy $junctions]"
    }
    lappend lines "XMT TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=$bw l=$bl [junction $bw $junctions]"
    foreach side {1 2} input {INP INN} drain {X OUT} {
        lappend lines "XMP${side}A SQ$side $input TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 [junction 2 $junctions]"
        lappend lines "XMP${side}S SP$side $input SQ$side VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 [junction 2 $junctions]"
        lappend lines "XMP${side}D $drain $input SP$side VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 [junction 4 $junctions]"
        set below VSS
        for {set k 0} {$k < $segments} {incr k} {
            set node MN${side}_$k
            lappend lines "XMN${side}B$k $node X $below VSS sky130_fd_pr__nfet_01v8 w=$mw l=20 [junction $mw $junctions]"
            set below $node
        }
        lappend lines "XMN${side}T $drain X $below VSS sky130_fd_pr__nfet_01v8 w=$tw l=1 [junction $tw $junctions]"
    }
    lappend lines ".ends ota"
    join $lines \n
}

puts [format "%-8s %10s %10s %8s" variant tau_ms bare_ms change]
dict for {name variant} $variants {
    set taus {}
    foreach junctions {1 0} {
        set deck [file join $folder $name-$junctions.sp]
        set channel [open $deck w]
        puts $channel "follower with 29 MiM units at 85 C, 5 pA\n.lib $kit tt\n.option gmin=1e-15\n.temp 85"
        puts $channel [ota $variant $junctions]
        puts $channel "vsupply vdd 0 1.8\nibias ibias 0 5p\nvinput inp 0 dc 0.7 ac 1"
        puts $channel "xdut vdd 0 ibias inp out out ota\nxc out 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=29"
        puts $channel ".control\nac dec 20 0.01 1000\nmeas ac f3 when vdb(out)=-3.0103"
        puts $channel "let tau_ms = 1e3 / (2 * pi * f3)\necho \"tau_ms = \$&tau_ms\"\n.endc\n.end"
        close $channel
        set output [exec ngspice -b $deck 2>@1]
        if {![regexp -line {^tau_ms = (\S+)} $output -> tau]} {
            error "$deck: no tau_ms"
        }
        lappend taus $tau
    }
    lassign $taus with bare
    puts [format "%-8s %10.2f %10.2f %7.1f%%" $name $with $bare [expr {100 * ($with - $bare) / $bare}]]
}
