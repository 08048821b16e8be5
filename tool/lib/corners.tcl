package require json

namespace eval ::retina::corners {
    variable required {name process vdd temp}
    variable passives {res cap}
    variable processes {tt ss ff sf fs}
    variable levels {typ low high}
    variable convert {import sys, json, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], 'rb'))))}
}

proc ::retina::corners::fail {where message} {
    return -code error -errorcode {RETINA CORNERS} "$where: $message"
}

# JSON gives plain decimals, but a TOML string such as "0x10" would pass
# string is double, so the same pattern as the spec reader is used.
proc ::retina::corners::is_number {value} {
    regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc ::retina::corners::load {limits} {
    variable convert
    if {![file isfile $limits] || ![file readable $limits]} {
        fail $limits "cannot read the limits file"
    }
    if {[catch {exec python3 -c $convert $limits} text]} {
        set last [lindex [split [string trim $text] \n] end]
        fail $limits "python3 cannot convert the TOML ($last)"
    }

    # tomllib takes inf and nan, which json.dumps writes as bare Infinity and NaN
    if {[catch {::json::json2dict $text} data]} {
        fail $limits "the JSON from python3 does not parse, possibly an inf or nan in the TOML ($data)"
    }
    return $data
}

proc ::retina::corners::read {limits} {
    variable required
    variable passives
    variable processes
    variable levels

    set data [load $limits]
    if {![dict exists $data corner] || [llength [dict get $data corner]] == 0} {
        fail $limits "no \[\[corner\]\] table"
    }

    set corners {}
    set position 0
    foreach entry [dict get $data corner] {
        incr position
        if {[catch {dict size $entry}]} {
            fail $limits "corner $position is not a table"
        }
        if {![dict exists $entry name]} {
            fail $limits "corner $position: missing key name"
        }
        set name [dict get $entry name]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail $limits "corner $position: key name: '$name' is not a corner name"
        }
        set where "$limits: corner $name"

        # KEYS
        foreach key [dict keys $entry] {
            if {$key ni $required && $key ni $passives} {
                fail $where "key $key is not read by the tool (known: $required $passives)"
            }
        }
        foreach key $required {
            if {![dict exists $entry $key]} {
                fail $where "missing key $key"
            }
        }

        # VALUES
        set process [dict get $entry process]
        if {$process ni $processes} {
            fail $where "key process: '$process' is not one of $processes"
        }
        foreach key {vdd temp} {
            set value [dict get $entry $key]
            if {![is_number $value]} {
                fail $where "key $key: '$value' is not a number"
            }
        }
        set corner [dict create process $process vdd [dict get $entry vdd] temp [dict get $entry temp]]
        foreach key $passives {
            set level typ
            if {[dict exists $entry $key]} {
                set level [dict get $entry $key]
            }
            if {$level ni $levels} {
                fail $where "key $key: '$level' is not one of $levels"
            }
            dict set corner $key $level
        }
        set res [dict get $corner res]
        set cap [dict get $corner cap]
        if {($res eq "typ") != ($cap eq "typ")} {
            fail $where "key res is $res but key cap is $cap (both typ or both set)"
        }

        if {[dict exists $corners $name]} {
            fail $where "corner $name is defined twice"
        }
        dict set corners $name $corner
    }
    return $corners
}

# The slow-and-cold crossing is not a locked corner. It takes the process,
# supply and passives of the lowest-supply ss corner and the temperature of
# the coldest corner.
proc ::retina::corners::crossing {corners} {
    set lowest {}
    set coldest {}
    dict for {name corner} $corners {
        set vdd [dict get $corner vdd]
        set temp [dict get $corner temp]
        if {[dict get $corner process] eq "ss" && ($lowest eq "" || $vdd < $lowest)} {
            set lowest $vdd
        }
        if {$coldest eq "" || $temp < $coldest} {
            set coldest $temp
        }
    }
    if {$lowest eq ""} {
        return -code error -errorcode {RETINA CORNERS} \
            "no corner has process ss, so the slow-and-cold crossing cannot be built (corners: [dict keys $corners])"
    }

    # two ss corners at the same supply with other passives leave the pick open
    set picks {}
    dict for {name corner} $corners {
        if {[dict get $corner process] eq "ss" && [dict get $corner vdd] == $lowest} {
            dict set picks $name [dict get $corner res]/[dict get $corner cap]
        }
    }
    if {[llength [lsort -unique [dict values $picks]]] > 1} {
        return -code error -errorcode {RETINA CORNERS} \
            "ss corners [lsort [dict keys $picks]] share the lowest vdd $lowest but differ in res and cap, so the slow-and-cold crossing is ambiguous"
    }

    set slow [dict get $corners [lindex [dict keys $picks] 0]]
    return [dict create slow_cold [dict create \
        process ss vdd [dict get $slow vdd] temp $coldest \
        res [dict get $slow res] cap [dict get $slow cap]]]
}
