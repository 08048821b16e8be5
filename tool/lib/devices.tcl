namespace eval ::retina::devices {}

proc ::retina::devices::fail {message} {
    return -code error -errorcode {RETINA DEVICES} $message
}

# Reads build/devices/CORNER.tcl, which is data and is never evaluated.
proc ::retina::devices::load {path} {
    if {![file readable $path]} {
        fail "$path: no device data (run retina characterise for this corner)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {dict size $body} count] || $count == 0} {
        fail "$path: not a dict of device data"
    }
    foreach key {corner vdd temp ut devices mim} {
        if {![dict exists $body $key]} {
            fail "$path: missing key '$key'"
        }
    }
    dict set body source $path
    return $body
}

proc ::retina::devices::entry {data model} {
    if {![dict exists $data devices $model]} {
        fail "[dict get $data source]: no data for $model"
    }
    dict get $data devices $model
}

# Value at a body offset, linear between the characterised offsets; the ends
# are held, never extrapolated past.
proc ::retina::devices::across_body {data model vsb script} {
    set body [dict get [entry $data $model] body]
    set offsets [lsort -real [dict keys $body]]
    if {$vsb < [lindex $offsets 0] - 1e-9 || $vsb > [lindex $offsets end] + 1e-9} {
        fail "[dict get $data source]: $model at body bias [format %.3f $vsb] V, outside [lindex $offsets 0] to [lindex $offsets end] V"
    }
    foreach low [lrange $offsets 0 end-1] high [lrange $offsets 1 end] {
        if {$vsb >= $low - 1e-9 && $vsb <= $high + 1e-9} {
            foreach offset [list $low $high] {
                if {[dict exists $body $offset missing]} {
                    fail "[dict get $data source]: $model has no data at body bias $offset V: [dict get $body $offset missing]"
                }
            }
            set a [uplevel 1 [list apply [list {offset} $script] $low]]
            set b [uplevel 1 [list apply [list {offset} $script] $high]]
            set fraction [expr {($vsb - $low) / ($high - $low)}]
            return [expr {$a + $fraction * ($b - $a)}]
        }
    }
    uplevel 1 [list apply [list {offset} $script] [lindex $offsets 0]]
}

proc ::retina::devices::squares {w l} {
    if {![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0} {
        fail "device size '$w/$l' is not two positive numbers"
    }
    expr {double($w) / $l}
}

proc ::retina::devices::inversion {data model current w l vsb} {
    set squares [squares $w $l]
    set body [dict get [entry $data $model] body]
    across_body $data $model $vsb [format {
        expr {%s / %s / [dict get {%s} $offset ispec]}
    } $current $squares $body]
}

# gm/ID in 1/V at a drain current, from the table of the body offset.
proc ::retina::devices::gm_over_id {data model current w l vsb} {
    set squares [squares $w $l]
    set body [dict get [entry $data $model] body]
    set what "[dict get $data source]: $model at [format %.3g $current] A, W/L $w/$l"
    across_body $data $model $vsb [format {
        set entry [dict get {%s} $offset]
        set ic [expr {%s / %s / [dict get $entry ispec]}]
        ::retina::fit::lookup_log [dict get $entry gm_over_id] $ic {%s}
    } $body $current $squares $what]
}

proc ::retina::devices::gm {data model current w l vsb} {
    expr {[gm_over_id $data $model $current $w $l $vsb] * $current}
}

# Gate-source voltage magnitude that carries a current.
proc ::retina::devices::vgs {data model current w l vsb} {
    set squares [squares $w $l]
    set tables [dict get [entry $data $model] vgs]
    set what "[dict get $data source]: $model Vgs at [format %.3g $current] A, W/L $w/$l"
    across_body $data $model $vsb [format {
        set volts {}
        set amps {}
        foreach {v i} [dict get {%s} $offset] {
            lappend volts $v
            lappend amps $i
        }
        ::retina::fit::voltage_at $volts $amps [expr {%s / %s}] {%s}
    } $tables $current $squares $what]
}

# Junction current of a diffusion at the characterised reverse bias.
proc ::retina::devices::leakage {data model area perimeter} {
    foreach value [list $area $perimeter] {
        if {![string is double -strict $value] || $value < 0} {
            fail "diffusion '$area $perimeter' is not an area and a perimeter of zero or more"
        }
    }
    set entry [entry $data $model]
    expr {[dict get $entry leak_per_um2] * $area + [dict get $entry leak_per_um] * $perimeter}
}

proc ::retina::devices::unit_cap {data} {
    dict get $data mim c
}
