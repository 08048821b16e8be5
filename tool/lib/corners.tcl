package require json

namespace eval ::retina::corners {
    variable required {name process vdd temp}
    variable passives {res cap}
    variable processes {tt ss ff sf fs}
    variable levels {typ low high}
    variable kinds {int number float number str string bool boolean list array dict table} ;# Python type to TOML term

    # JSON drops the TOML type of a quoted number, so the Python type of
    # every corner value is sent along beside the data. The Python lines
    # start in the first column because Python rejects indented top-level code.
    variable convert {
import sys, json, tomllib
data = tomllib.load(open(sys.argv[1], 'rb'))
corners = data.get('corner')
kinds = [{key: type(value).__name__ for key, value in entry.items()} if isinstance(entry, dict) else {} for entry in corners] if isinstance(corners, list) else []
print(json.dumps({'data': data, 'kinds': kinds}))
}
}

proc ::retina::corners::fail {where message} {
    return -code error -errorcode {RETINA CORNERS} "$where: $message"
}

# JSON gives plain decimals, but a TOML string such as "0x10" would pass
# string is double, so the same pattern as the spec reader is used.
proc ::retina::corners::is_number {value} {
    regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Returns {data DATA kinds KINDS}, KINDS holding one dict of key and Python
# type name for every corner.
proc ::retina::corners::convert {limits} {
    variable convert
    if {![file isfile $limits] || ![file readable $limits]} {
        fail $limits "cannot read the limits file"
    }

    # Python's stderr goes to a scratch file, because exec would take any
    # warning there as a failure. Only the exit status decides, and a failure
    # quotes the last line Python wrote.
    set errors [file tempfile]
    set status [catch {exec python3 -c $convert $limits 2>@ $errors} text]
    seek $errors 0
    set written [::read $errors]
    close $errors
    set messages [string trim $written]
    if {$status} {
        if {$messages eq ""} {
            set messages [string trim $text]
        }
        set last [lindex [split $messages \n] end]
        fail $limits "python3 cannot convert the TOML ($last)"
    }

    # warnings of a good run still reach the user
    foreach line [split $written \n] {
        if {[string trim $line] ne ""} {
            puts stderr "retina: python3 warned on $limits: $line"
        }
    }

    # tomllib takes inf and nan, which json.dumps writes as bare Infinity and NaN
    if {[catch {::json::json2dict $text} converted]} {
        fail $limits "the JSON from python3 does not parse, possibly an inf or nan in the TOML ($converted)"
    }
    return $converted
}

proc ::retina::corners::load {limits} {
    dict get [convert $limits] data
}

proc ::retina::corners::read {limits} {
    variable kinds
    variable required
    variable passives
    variable processes
    variable levels

    set converted [convert $limits]
    set data [dict get $converted data]
    if {![dict exists $data corner] || [llength [dict get $data corner]] == 0} {
        fail $limits "no \[\[corner\]\] table"
    }

    set corners {}
    set position 0
    foreach entry [dict get $data corner] kind [dict get $converted kinds] {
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
            set type [dict get $kinds [dict get $kind $key]]
            if {$type ne "number"} {
                fail $where "key $key: '$value' is a TOML $type, not a number"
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
    set candidates {}
    dict for {name corner} $corners {
        if {[dict get $corner process] eq "ss"} {
            lappend candidates [list [dict get $corner vdd] $name [dict get $corner res]/[dict get $corner cap]]
        }
    }
    if {[llength $candidates] == 0} {
        return -code error -errorcode {RETINA CORNERS} \
            "no corner has process ss, so the slow-and-cold crossing cannot be built (corners: [dict keys $corners])"
    }
    set lowest [tcl::mathfunc::min {*}[lmap entry $candidates {lindex $entry 0}]]
    set coldest [tcl::mathfunc::min {*}[lmap {name corner} $corners {dict get $corner temp}]]

    # two ss corners at the same supply with other passives leave the pick open
    set picks [lsearch -all -inline -exact -real -index 0 $candidates $lowest]
    if {[llength [lsort -unique [lmap entry $picks {lindex $entry 2}]]] > 1} {
        return -code error -errorcode {RETINA CORNERS} \
            "ss corners [lsort [lmap entry $picks {lindex $entry 1}]] share the lowest vdd $lowest but differ in res and cap, so the slow-and-cold crossing is ambiguous"
    }

    set slow [dict get $corners [lindex $picks 0 1]]
    return [dict create slow_cold [dict create \
        process ss vdd [dict get $slow vdd] temp $coldest \
        res [dict get $slow res] cap [dict get $slow cap]]]
}
