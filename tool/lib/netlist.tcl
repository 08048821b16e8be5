namespace eval ::retina::netlist {}

proc ::retina::netlist::format_size {value} {
    # sizes are written as drawn, on the 5 nm grid
    set text [format %.3f $value]
    regsub {0+$} $text {} text
    regsub {\.$} $text {} text
    return $text
}

proc ::retina::netlist::subckt {plan} {
    set cell [dict get $plan cell]
    set lines [list ".subckt $cell [dict get $plan ports]"]
    if {[dict exists $plan instances]} {
        dict for {name instance} [dict get $plan instances] {
            set sub [dict get $plan subcells [dict get $instance cell]]
            set nets [lmap port [dict get $sub ports] {dict get $instance pins $port}]
            lappend lines "X$name [join $nets] [dict get $instance cell]"
        }
    }
    dict for {name device} [dict get $plan devices] {
        set nets [lmap terminal [::retina::plan::terminals $device] {dict get $device $terminal}]
        set w [format_size [dict get $device w]]
        set l [format_size [dict get $device l]]
        # a diode is written as the kit's subcircuit takes it, area in um2
        # and perimeter in um
        if {[::retina::plan::kind [dict get $device model]] eq "diode"} {
            set area [format_size [expr {[dict get $device w] * [dict get $device l]}]]
            set perimeter [format_size [expr {2 * ([dict get $device w] + [dict get $device l])}]]
            lappend lines "X$name [join $nets] [dict get $device model] area=$area perim=$perimeter"
            continue
        }
        if {[dict exists $device count]} {
            for {set k 1} {$k <= [dict get $device count]} {incr k} {
                lappend lines "X${name}_$k [join $nets] [dict get $device model] w=$w l=$l"
            }
        } else {
            lappend lines "X$name [join $nets] [dict get $device model] w=$w l=$l"
        }
    }
    lappend lines ".ends $cell"
    return $lines
}

proc ::retina::netlist::text {plan source} {
    set lines [list "* [dict get $plan cell]: written by tool/retina netlist from $source"]
    foreach entry [::retina::plan::subcells $plan] {
        lappend lines {*}[subckt [lindex $entry 1]]
    }
    lappend lines {*}[subckt $plan]
    return "[join $lines \n]\n"
}

# writes through a temporary file so that an error leaves nothing behind
proc ::retina::netlist::write {plan source path} {
    set body [text $plan $source]
    if {[file isdirectory $path]} {
        return -code error -errorcode {RETINA NETLIST} "$path: is a folder, not a netlist file"
    }
    file mkdir [file dirname $path]
    set temporary $path.partial
    if {[catch {
        set channel [open $temporary w]
        puts -nonewline $channel $body
        close $channel
        file rename -force $temporary $path
    } message options]} {
        catch {close $channel}
        file delete -force $temporary
        return -options $options $message
    }
    return $path
}
