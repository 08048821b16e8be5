set kit_lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set netlist [file join $::root build cells ota.spice]

# Runs a deck in plain ngspice on the schematic, with the models, supply and
# parameters that signoff would give it, and returns its "name = value" lines.
proc run_deck {deck temp params} {
    set channel [open $deck]
    set lines [split [string map [list {$ROOT} $::root] [read $channel]] \n]
    close $channel
    set wrapper [list [lindex $lines 0] \
        ".lib $::kit_lib tt" ".temp $temp" ".option gmin=1e-15" \
        ".param vdd=1.8 $params" ".include $::netlist" {*}[lrange $lines 1 end]]
    set path [makeFile [join $wrapper \n] [file rootname [file tail $deck]]-$temp.sp]
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on $deck: [string range $output end-300 end]"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc within {value reference fraction} {
    expr {abs($value - $reference) <= $fraction * abs($reference)}
}

