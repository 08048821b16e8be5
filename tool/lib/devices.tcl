namespace eval ::retina::devices {
    # parsed Vgs curves by file, model and body offset
    variable curves
    array set curves {}
}

proc ::retina::devices::fail {message} {
    return -code error -errorcode {RETINA DEVICES} $message
}

# Reads build/devices/CORNER.tcl, which is data and is never evaluated.
proc ::retina::devices::load {path} {
    if {[catch {::retina::sized::data_file $path \
            "no device data (run retina characterise for this corner)" "not a dict of device data"} body]} {
        fail $body
    }
    foreach key {corner vdd temp ut devices mim} {
        if {![dict exists $body $key]} {
            fail "$path: missing key '$key'"
        }
    }
    set models [dict get $body devices]
    if {![::retina::plan::is_pairs $models]} {
        fail "$path: key devices: expected pairs of a model and its data"
    }
    dict for {model count} [::retina::plan::repeated $models] {
        fail "$path: key devices: model '$model' is named [::retina::plan::times $count]"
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

# The data that describe a device: its own size where that was swept, or
# else the model's 2/20 reference, which lookups scale by W/L.
proc ::retina::devices::view {data model w l} {
    set entry [entry $data $model]
    squares $w $l
    if {[dict exists $entry sizes]} {
        dict for {size own} [dict get $entry sizes] {
            lassign $size sw sl
            if {abs($sw - $w) < 1e-9 && abs($sl - $l) < 1e-9} {
                return [dict merge $own [dict create size [list $sw $sl]]]
            }
        }
    }
    dict merge $entry [dict create size reference]
}

# Value at a body offset, linear between the characterised offsets; the ends
# are held, never extrapolated past. The command is called with the offset.
proc ::retina::devices::across_body {data model view vsb command} {
    set body [dict get $view body]
    set offsets [lsort -real [dict keys $body]]
    if {![string is double -strict $vsb] || $vsb != $vsb} {
        fail "[dict get $data source]: $model: body bias '$vsb' is not a number"
    }
    if {$vsb < [lindex $offsets 0] - 1e-9 || $vsb > [lindex $offsets end] + 1e-9} {
        fail "[dict get $data source]: $model at body bias [format %.3f $vsb] V, outside [lindex $offsets 0] to [lindex $offsets end] V"
    }
    foreach low [lrange $offsets 0 end-1] high [lrange $offsets 1 end] {
        if {$vsb >= $low - 1e-9 && $vsb <= $high + 1e-9} {
            set needed [expr {abs($vsb - $low) < 1e-9 ? [list $low] : [list $low $high]}]
            foreach offset $needed {
                if {[dict exists $body $offset missing]} {
                    fail "[dict get $data source]: $model has no data at body bias $offset V: [dict get $body $offset missing]"
                }
            }
            set a [{*}$command $low]
            if {abs($vsb - $low) < 1e-9} {
                return $a
            }
            set b [{*}$command $high]
            set fraction [expr {($vsb - $low) / ($high - $low)}]
            return [expr {$a + $fraction * ($b - $a)}]
        }
    }
    {*}$command [lindex $offsets 0]
}

# Highest body offset that the model was characterised at.
proc ::retina::devices::top_offset {data model} {
    lindex [lsort -real [dict keys [dict get [entry $data $model] body]]] end
}

proc ::retina::devices::squares {w l} {
    if {![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0} {
        fail "device size '$w/$l' is not two positive numbers"
    }
    expr {double($w) / $l}
}

proc ::retina::devices::inversion_at {view density offset} {
    expr {$density / [dict get $view body $offset ispec]}
}

proc ::retina::devices::inversion {data model current w l vsb} {
    set view [view $data $model $w $l]
    set density [expr {$current / [squares $w $l]}]
    across_body $data $model $view $vsb [list ::retina::devices::inversion_at $view $density]
}

# Below the table's lowest inversion coefficient the device is deep in
# weak inversion, where gm/ID no longer changes, so the lowest entry holds.
proc ::retina::devices::gm_over_id_at {view density what offset} {
    set entry [dict get $view body $offset]
    set table [dict get $entry gm_over_id]
    set coefficient [expr {$density / [dict get $entry ispec]}]
    set lowest [lindex [dict keys $table] 0]
    if {[string is double -strict $coefficient] && $coefficient > 0 && $coefficient < $lowest} {
        set coefficient $lowest
    }
    ::retina::fit::lookup_log $table $coefficient $what
}

# gm/ID in 1/V at a drain current, from the table of the body offset.
proc ::retina::devices::gm_over_id {data model current w l vsb} {
    set view [view $data $model $w $l]
    set density [expr {$current / [squares $w $l]}]
    set what "[dict get $data source]: $model at [format %.3g $current] A, W/L $w/$l"
    across_body $data $model $view $vsb [list ::retina::devices::gm_over_id_at $view $density $what]
}

proc ::retina::devices::gm {data model current w l vsb} {
    expr {[gm_over_id $data $model $current $w $l $vsb] * $current}
}

proc ::retina::devices::vgs_at {data model view density what offset} {
    variable curves
    set key [list [dict get $data source] $model [dict get $view size] $offset]
    if {![info exists curves($key)]} {
        set volts {}
        set amps {}
        foreach {v i} [dict get $view vgs $offset] {
            lappend volts $v
            lappend amps $i
        }
        set curves($key) [list $volts $amps]
    }
    lassign $curves($key) volts amps
    ::retina::fit::voltage_at $volts $amps $density $what
}

# Gate-source voltage magnitude that carries a current.
proc ::retina::devices::vgs {data model current w l vsb} {
    set view [view $data $model $w $l]
    set density [expr {$current / [squares $w $l]}]
    set what "[dict get $data source]: $model Vgs at [format %.3g $current] A, W/L $w/$l"
    across_body $data $model $view $vsb [list ::retina::devices::vgs_at $data $model $view $density $what]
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

# Saturation current of a diffusion's junction, the reverse current a few
# UT from zero bias; near zero bias the junction conducts it over UT.
proc ::retina::devices::saturation {data model area perimeter} {
    foreach value [list $area $perimeter] {
        if {![string is double -strict $value] || $value < 0} {
            fail "diffusion '$area $perimeter' is not an area and a perimeter of zero or more"
        }
    }
    set entry [entry $data $model]
    foreach key {saturation_per_um2 saturation_per_um} {
        if {![dict exists $entry $key]} {
            fail "[dict get $data source]: $model has no $key (run retina characterise again)"
        }
    }
    expr {[dict get $entry saturation_per_um2] * $area + [dict get $entry saturation_per_um] * $perimeter}
}

# Subthreshold slope factor of a device at its own size and body bias.
proc ::retina::devices::kappa {data model w l vsb} {
    set view [view $data $model $w $l]
    across_body $data $model $view $vsb [list apply {{view offset} {
        dict get $view body $offset kappa
    }} $view]
}

# A p-type gate's capacitance in weak inversion (gate_cap), or the part of
# it that goes to the source (gate_source_cap), at the device's own size
# where that was swept, else the reference's per um2.
proc ::retina::devices::gate_figure {data model w l key} {
    set view [view $data $model $w $l]
    if {![dict exists $view $key]} {
        fail "[dict get $data source]: $model has no $key (run retina characterise again)"
    }
    if {[dict get $view size] eq "reference"} {
        return [expr {[dict get $view $key] * $w * $l / ([dict get $view w] * [dict get $view l])}]
    }
    dict get $view $key
}

proc ::retina::devices::gate_cap {data model w l} {
    gate_figure $data $model $w $l gate_cap
}

proc ::retina::devices::gate_source_cap {data model w l} {
    gate_figure $data $model $w $l gate_source_cap
}

# Dark current of the photodiode at the characterised cathode level.
proc ::retina::devices::dark_current {data} {
    if {![dict exists $data photodiode dark]} {
        fail "[dict get $data source]: no photodiode dark current (run retina characterise again)"
    }
    dict get $data photodiode dark
}

proc ::retina::devices::unit_cap {data} {
    dict get $data mim c
}
