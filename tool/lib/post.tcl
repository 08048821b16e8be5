namespace eval ::retina::post {}

proc ::retina::post::fail {message} {
    return -code error -errorcode {RETINA POST} $message
}

# Values printed under one name in an ngspice log, in order.
proc ::retina::post::printed {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                fail "the log prints '$value' for $name"
            }
            lappend values $value
        }
    }
    return $values
}

# |measured - predicted| / predicted for each bias setting, as figure lines.
proc ::retina::post::gm_lines {text database corner} {
    if {![dict exists $database predictions $corner gm]} {
        fail "the design database holds no gm prediction for corner '$corner'"
    }
    set predicted [dict get $database predictions $corner gm]
    set measured [printed $text gm_ns]
    if {[llength $measured] == 0} {
        fail "the log prints no gm_ns"
    }
    if {[llength $measured] != [llength $predicted]} {
        fail "the log prints [llength $measured] gm_ns values for [llength $predicted] predicted settings"
    }
    set lines {}
    foreach value $measured prediction $predicted {
        if {![string is double -strict $prediction] || $prediction <= 0} {
            fail "the gm prediction '$prediction' at corner $corner is not a positive number"
        }
        set nanosiemens [expr {$prediction * 1e9}]
        set error [expr {100.0 * ($value - $nanosiemens) / $nanosiemens}]
        lappend lines [format "predicted_ns = %.6g" $nanosiemens] \
            [format "signed_error_pct = %.6g" $error] [format "error_pct = %.6g" [expr {abs($error)}]]
    }
    return $lines
}

# The same for the filter's time constant at each end of the bias range and
# the nominal setting; the predictions are in setting order, lowest first.
proc ::retina::post::tau_lines {text database corner} {
    if {![dict exists $database predictions $corner tau_ms]} {
        fail "the design database holds no tau prediction for corner '$corner'"
    }
    set predicted [dict get $database predictions $corner tau_ms]
    if {[llength $predicted] != 3} {
        fail "the design database holds [llength $predicted] tau predictions for corner $corner, not 3"
    }
    set lines {}
    foreach name {long_ms nominal_ms short_ms} prediction $predicted {
        set measured [printed $text $name]
        if {[llength $measured] != 1} {
            fail "the log prints [llength $measured] values of $name, not 1"
        }
        if {![string is double -strict $prediction] || $prediction <= 0} {
            fail "the tau prediction '$prediction' at corner $corner is not a positive number"
        }
        set error [expr {100.0 * ([lindex $measured 0] - $prediction) / $prediction}]
        lappend lines [format "predicted_%s = %.6g" $name $prediction] \
            [format "signed_error_pct = %.6g" $error] [format "error_pct = %.6g" [expr {abs($error)}]]
    }
    return $lines
}

proc ::retina::post::run_log {} {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set (the post script runs under signoff)"
        }
    }
    set log [file join $::env(SIGNOFF_DIR) run.log]
    if {![file readable $log]} {
        fail "$log: no run log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

proc ::retina::post::figures {kind database_path} {
    set text [run_log]
    set database [::retina::sized::load $database_path]
    switch -- $kind {
        gm {gm_lines $text $database $::env(SIGNOFF_CORNER)}
        tau {tau_lines $text $database $::env(SIGNOFF_CORNER)}
        default {fail "no post script '$kind' (gm or tau)"}
    }
}
