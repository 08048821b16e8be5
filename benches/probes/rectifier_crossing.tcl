#!/usr/bin/env tclsh
# Three ways to hold the rectifier's input, each with the chosen mirror
# chains, driven by an ideal current with 20 fF on the input: a bare
# diode pair (the pass device's gate on a replica stack at the amplifier's
# bias), the amplifier without the chain switches, and the chosen block.
# Prints the dc error at -0.1 and +0.1 nA, the input level at -10 and
# +2 nA, and the mean error and dead time of a 0.5 nA, 320 Hz sine, at tt
# and 85 C. Run from the repository root after make:
# tclsh benches/probes/rectifier_crossing.tcl
set root [pwd]
foreach library {plan sized post} {
    source [file join $root tool lib $library.tcl]
}
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set folder [file join build probes rectifier_crossing]
file mkdir $folder
set database [::retina::sized::load [file join $root build sizing ab_pixel.tcl]]
set parts [dict get $database rectifier]

proc size {part} {
    set device [dict get $::parts $part]
    return "[dict get $device model] w=[dict get $device w] l=[dict get $device l]"
}

# Both chains, with the switch gates on enable, and the IBDIFF master.
proc chains {enable} {
    set lines [list "xmb ibdiff ibdiff vdd vdd [size master]" "ibias ibdiff 0 [dict get $::database bias ibdiff]"]
    foreach {prefix drain} {d x o out} {
        lappend lines "x${prefix}a ${prefix}b x 0 0 [size mirror_bottom]" \
            "x${prefix}b ${prefix}t x ${prefix}b 0 [size mirror_bottom]" \
            "x${prefix}t ${prefix}s x ${prefix}t 0 [size mirror_top]" \
            "x${prefix}s $drain $enable ${prefix}s 0 [size switch]"
    }
    return $lines
}

proc variant {name} {
    switch $name {
        bare {
            set lines [chains vdd]
            lappend lines "xml stack ibdiff vdd vdd [size load]" \
                "xrp stack stack replica 0 [size pass]" \
                "xra replica replica 0 0 [size sense]" \
                "xp out stack x 0 [size pass]"
        }
        unswitched {
            set lines [chains vdd]
            lappend lines "xml gate ibdiff vdd vdd [size load]" "xms gate x 0 0 [size sense]" \
                "xp out gate x 0 [size pass]"
        }
        chosen {
            set lines [list "ibias ibdiff 0 [dict get $::database bias ibdiff]" "xdut vdd 0 ibdiff x out rectifier"]
        }
    }
    join $lines \n
}

proc run {name temp analysis} {
    set deck [file join $::folder $name-$temp-$analysis.sp]
    set channel [open $deck w]
    puts $channel "rectifier input probe\n.lib $::kit tt\n.option gmin=1e-15\n.temp $temp"
    puts $channel ".include [file join $::root build cells rectifier.spice]"
    puts $channel [variant $name]
    puts $channel "vsupply vdd 0 1.8\nvout out 0 0.9\ncload x 0 20f"
    if {$analysis eq "dc"} {
        puts $channel "iin 0 x dc 0\n.control"
        foreach value {-10n -0.1n 0.1n 2n} tag {m10 m01 p01 p2} {
            puts $channel "alter iin dc = $value\nop"
            puts $channel "let e = (-i(vout) - abs($value)) / abs($value) * 100\necho \"error_$tag = \$&e\""
            puts $channel "let l = v(x) * 1e3\necho \"level_$tag = \$&l\""
        }
    } else {
        puts $channel ".options reltol=1e-6 abstol=1e-17 chgtol=1e-18"
        puts $channel "iin 0 feed dc 0 sin(0 0.5n 320)\nvsense feed x 0\n.control\ntran 0.5u 12.5m 0 0.5u"
        puts $channel "let input = i(vsense)\nlet output = -i(vout)"
        puts $channel "wrdata [file join $::root $::folder $name-$temp.txt] input output"
    }
    puts $channel ".endc\n.end"
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "ngspice failed on $deck"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

puts [format "%-11s %5s %9s %9s %9s %9s %9s %9s %9s" variant temp err_-0.1 err_+0.1 mV_-10n mV_+2n mean_pct dead_us dead_pct]
foreach name {bare unswitched chosen} {
    foreach temp {27 85} {
        set dc [run $name $temp dc]
        run $name $temp tran
        set rows [::retina::post::samples [file join $folder $name-$temp.txt]]
        set figures {}
        foreach line [::retina::post::rectifier_tran_lines $rows 320] {
            regexp {^(\w+) = (\S+)$} $line -> key value
            dict set figures $key $value
        }
        puts [format "%-11s %5s %9.2f %9.2f %9.1f %9.1f %9.2f %9.1f %9.2f" $name $temp \
            [dict get $dc error_m01] [dict get $dc error_p01] [dict get $dc level_m10] [dict get $dc level_p2] \
            [dict get $figures signed_mean_error_pct] [dict get $figures dead_us] [dict get $figures dead_pct]]
    }
}
