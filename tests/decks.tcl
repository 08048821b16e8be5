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


# SPICE number with its scale suffix, in base units; anything else fails.
proc spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> number suffix]} {
        error "'$text' is not a SPICE value"
    }
    expr {$number * ($suffix eq "" ? 1.0 : [dict get $scales $suffix])}
}

# Problems of a transient deck under signoff's hsa mode: a capacitor over
# 1 mF, or a tran line that does not state its largest step. A deck with no
# tran line has none.
proc transient_problems {path} {
    if {![file readable $path]} {
        error "$path: cannot read the deck"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set trans [lsearch -all -inline -regexp $lines {^\s*\.?tran\s}]
    if {[llength $trans] == 0} {
        return {}
    }
    set problems {}
    foreach line $trans {
        if {[llength $line] < 5} {
            lappend problems "'$line' states no largest step"
        }
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*c\S*\s+\S+\s+\S+\s+(\S+)} $line -> value]} {
            if {[spice_value $value] > 1e-3} {
                lappend problems "'$line' holds a node with more than 1 mF"
            }
        }
    }
    return $problems
}
