namespace eval ::retina::spec {
    # key, kind, least and greatest (inclusive)
    variable ranges {
        pitch_um        {number 20  200}
        tau_ms          {number 0.1 100}
        tau_range_ms    {span   0.1 1000}
        cap_ratio       {whole  2   50}
        output_scale_na {number 0.1 100}
        photocurrent_pa {number 10  100000}
        filter_cap_pf   {number 0.1 5}
        corners         {names}
    }
}

proc ::retina::spec::fail {where message} {
    return -code error -errorcode {RETINA SPEC} "$where: $message"
}

# Only plain decimal notation is taken, because expr reads 010 as octal 8
# and also accepts 0x3C, Inf and padded text.
proc ::retina::spec::is_number {value} {
    regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc ::retina::spec::is_whole {value} {
    regexp {^(0|[1-9][0-9]*)$} $value
}

# The spec is data: a Tcl dict with comment lines, never evaluated.
proc ::retina::spec::parse {text path} {
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[string trim $body] eq ""} {
        fail $path "the spec is empty"
    }
    if {[catch {dict size $body} count]} {
        fail $path "not a dict of keys and values ($count)"
    }
    if {[llength $body] != 2 * $count} {
        foreach {key value} $body {
            if {[incr seen($key)] > 1} {
                fail $path "key $key is given twice"
            }
        }
    }
    return [dict create {*}$body]
}

proc ::retina::spec::check_number {path key value least greatest} {
    if {![is_number $value]} {
        fail $path "key $key: '$value' is not a number (allowed: $least to $greatest)"
    }
    if {$value < $least || $value > $greatest} {
        fail $path "key $key: $value is outside $least to $greatest"
    }
}

proc ::retina::spec::check {spec path} {
    variable ranges

    # KEYS
    foreach key [dict keys $spec] {
        if {![dict exists $ranges $key]} {
            fail $path "unknown key $key (allowed: [dict keys $ranges])"
        }
    }
    foreach key [dict keys $ranges] {
        if {![dict exists $spec $key]} {
            fail $path "missing key $key"
        }
    }

    # VALUES AND RANGES
    dict for {key range} $ranges {
        set value [dict get $spec $key]
        lassign $range kind least greatest
        switch -- $kind {
            number {
                check_number $path $key $value $least $greatest
            }
            whole {
                if {![is_whole $value]} {
                    fail $path "key $key: '$value' is not a whole number (allowed: $least to $greatest)"
                }
                check_number $path $key $value $least $greatest
            }
            span {
                set allowed "two numbers, each $least to $greatest, first below second"
                if {[catch {llength $value} count] || $count != 2} {
                    fail $path "key $key: '$value' is not two numbers (allowed: $allowed)"
                }
                foreach end $value {
                    if {![is_number $end]} {
                        fail $path "key $key: '$end' is not a number (allowed: $allowed)"
                    }
                }
                foreach end $value {
                    check_number $path $key $end $least $greatest
                }
                lassign $value low high
                if {$low >= $high} {
                    fail $path "key $key: $low is not below $high (allowed: $allowed)"
                }
            }
            names {
                if {[catch {llength $value} count] || $count == 0} {
                    fail $path "key $key: '$value' is not a list of at least one corner name"
                }
                set seen {}
                foreach name $value {
                    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
                        fail $path "key $key: '$name' is not a corner name"
                    }
                    if {$name in $seen} {
                        fail $path "key $key: corner $name is named twice"
                    }
                    lappend seen $name
                }
            }
        }
    }

    # NOMINAL TAU INSIDE ITS RANGE
    lassign [dict get $spec tau_range_ms] low high
    set tau [dict get $spec tau_ms]
    if {$tau < $low || $tau > $high} {
        fail $path "key tau_ms: $tau is outside tau_range_ms $low to $high"
    }
    return $spec
}

# CORNERS is the dict from ::retina::corners::read, and LIMITS names its
# file in the message.
proc ::retina::spec::check_corners {spec path corners limits} {
    set defined [dict keys $corners]
    foreach name [dict get $spec corners] {
        if {$name ni $defined} {
            fail $path "key corners: corner $name is not defined in $limits (defined: $defined)"
        }
    }
}

proc ::retina::spec::read {path args} {
    if {[llength $args] > 2} {
        return -code error -errorcode {TCL WRONGARGS} \
            "wrong # args: should be \"::retina::spec::read path ?corners? ?limits?\""
    }
    if {![file isfile $path] || [catch {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
    }]} {
        catch {close $channel}
        fail $path "cannot read the spec file"
    }

    set spec [check [parse $text $path] $path]

    if {[llength $args] > 0} {
        lassign $args corners limits
        if {[llength $args] == 1} {
            set limits "the corners given"
        }
        check_corners $spec $path $corners $limits
    }
    return $spec
}
