#!/usr/bin/env tclsh
# Spread of the rectifier's chains at 1 nA over 1000 pairs with the kit's
# mismatch, beside 1000 pairs of each of its segment sizes, against the
# squares-weighted sum that the sizing uses. Run from the repository root:
# tclsh benches/probes/chain_mismatch.tcl [segment length, default 8]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set folder [file join build probes chain_mismatch]
set nfet sky130_fd_pr__nfet_01v8
set count 1000
set length [expr {[llength $argv] > 0 ? [lindex $argv 0] : 8}]

# Each pair: the first side takes 1 nA diode-connected, the second shares
# its gate and has its drain held at the first side's.
proc deck {name sides} {
    global kit count
    set lines [list "chain mismatch probe: $name" ".lib $kit tt_mm" ".option seed=21 gmin=1e-15" ".temp 27"]
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "i$k 0 in$k 1e-9" "e$k hold$k 0 in$k 0 1" "v$k hold$k out$k 0"
        foreach side {d c} top [list in$k out$k] {
            set below 0
            set index 0
            foreach size $sides {
                lassign $size w l
                set node [expr {$index == [llength $sides] - 1 ? $top : "$side$index$k"}]
                lappend lines "x$side$index$k $node in$k $below 0 $::nfet w=$w l=$l"
                set below $node
                incr index
            }
        }
    }
    set columns {}
    for {set k 0} {$k < $count} {incr k} {
        lappend columns "i(v$k)"
    }
    lappend lines ".control" "set wr_singlescale" "op" "wrdata out.txt [join $columns]" ".endc" ".end"
    join $lines \n
}

proc spread {name sides} {
    global folder
    set run [file join $folder $name]
    file mkdir $run
    set channel [open [file join $run deck.sp] w]
    puts $channel [deck $name $sides]
    close $channel
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel
    set here [pwd]
    cd $run
    exec ngspice -b deck.sp > run.log 2>@1
    set channel [open out.txt]
    set row [lindex [split [string trim [read $channel]] \n] 0]
    close $channel
    cd $here
    set values {}
    foreach current [lrange $row 1 end] {
        lappend values [expr {log(abs($current) / 1e-9)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    expr {sqrt($squares / ([llength $values] - 1))}
}

set chain [spread chain [list [list 1 $length] [list 1 $length] {1 2}]]
set bottom [spread bottom [list [list 1 $length]]]
set top [spread top {{1 2}}]
set total [expr {2.0 * $length + 2}]
set weighted [expr {sqrt(2 * ($length / $total * $bottom) ** 2 + (2 / $total * $top) ** 2)}]
puts [format "segments 1/%s: bottom %.4f, top %.4f, chain %.4f, weighted %.4f, chain over weighted %.3f" \
    $length $bottom $top $chain $weighted [expr {$chain / $weighted}]]
