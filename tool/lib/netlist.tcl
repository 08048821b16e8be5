namespace eval ::retina::netlist {}

proc ::retina::netlist::format_size {value} {
    # sizes are written as drawn, on the 5 nm grid
    set text [format %.3f $value]
    regsub {0+$} $text {} text
    regsub {\.$} $text {} text
    return $text
}

proc ::retina::netlist::text {plan source} {
    set cell [dict get $plan cell]
    set lines {}
    lappend lines "* $cell: written by tool/retina netlist from $source"
    lappend lines ".subckt $cell [dict get $plan ports]"
    dict for {name device} [dict get $plan devices] {
        set nets {}
        foreach terminal {d g s b} {
            lappend nets [dict get $device $terminal]
        }
        set w [format_size [dict get $device w]]
        set l [format_size [dict get $device l]]
        lappend lines "X$name [join $nets] [dict get $device model] w=$w l=$l"
    }
    lappend lines ".ends $cell"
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
