namespace eval ::retina::plan {
    # smallest drawn size of each device the plan may use, in um
    variable models {
        sky130_fd_pr__nfet_01v8     {type n wmin 0.42 lmin 0.15}
        sky130_fd_pr__nfet_01v8_lvt {type n wmin 0.42 lmin 0.15}
        sky130_fd_pr__pfet_01v8     {type p wmin 0.42 lmin 0.15}
        sky130_fd_pr__pfet_01v8_lvt {type p wmin 0.42 lmin 0.35}
        sky130_fd_pr__cap_mim_m3_1  {type c wmin 2 lmin 2}
        sky130_fd_pr__diode_pw2nd_05v5 {type d wmin 0.45 lmin 0.45}
    }
    variable plan_keys {cell kit ports nets devices}
    variable optional_keys {instances tiles budget shield}
    # terminals in the kit's subcircuit order
    variable device_keys {
        transistor {leaf role model w l nf d g s b}
        capacitor  {leaf role model w l count top bottom}
        diode      {leaf role model w l a c}
    }
    variable terminals {transistor {d g s b} capacitor {top bottom} diode {a c}}
}

proc ::retina::plan::kind {model} {
    variable models
    switch -- [dict get $models $model type] {
        c {return capacitor}
        d {return diode}
        default {return transistor}
    }
}

proc ::retina::plan::terminals {device} {
    variable terminals
    dict get $terminals [kind [dict get $device model]]
}

proc ::retina::plan::fail {where message} {
    return -code error -errorcode {RETINA PLAN} "$where: $message"
}

proc ::retina::plan::is_number {value} {
    expr {[string is double -strict $value] && $value == $value}
}

# The plan is data: a Tcl dict with comment lines, never evaluated.
proc ::retina::plan::parse {text where} {
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[string trim $body] eq ""} {
        fail $where "the plan is empty"
    }
    if {[catch {dict size $body}]} {
        fail $where [garbled $body]
    }
    repeats $body $where
    return $body
}

# Names given more than once in a list of pairs, each with its count.
proc ::retina::plan::repeated {pairs} {
    set counts {}
    foreach {name -} $pairs {
        dict incr counts $name
    }
    dict filter $counts script {name count} {expr {$count > 1}}
}

proc ::retina::plan::times {count} {
    expr {$count == 2 ? "twice" : "$count times"}
}

proc ::retina::plan::is_pairs {value} {
    expr {![catch {llength $value} count] && $count % 2 == 0}
}

# REPEATED NAMES
# A dict would keep only the last of a repeated name, so the raw pairs of
# the plan, its devices, instances, pins, budget and expect are counted
# before any of them is read as a dict. A section that is not pairs is left
# for check to name.
proc ::retina::plan::repeats {body where} {
    set cell unknown
    foreach {key value} $body {
        if {$key eq "cell"} {
            set cell $value
            break
        }
    }
    set where "$where: cell $cell"

    dict for {key count} [repeated $body] {
        fail $where "key '$key' is given [times $count]"
    }
    foreach {section noun} {devices device instances instance} {
        if {![dict exists $body $section] || ![is_pairs [dict get $body $section]]} continue
        set entries [dict get $body $section]
        dict for {name count} [repeated $entries] {
            fail $where "key $section: $noun '$name' is named [times $count]"
        }
        foreach {name entry} $entries {
            if {![is_pairs $entry]} continue
            dict for {key count} [repeated $entry] {
                fail $where "$noun $name: key '$key' is given [times $count]"
            }
            if {$section eq "instances" && [dict exists $entry pins] && [is_pairs [dict get $entry pins]]} {
                dict for {port count} [repeated [dict get $entry pins]] {
                    fail $where "$noun $name: key pins: port '$port' is joined [times $count]"
                }
            }
        }
    }
    foreach section {budget expect} {
        if {![dict exists $body $section] || ![is_pairs [dict get $body $section]]} continue
        dict for {name count} [repeated [dict get $body $section]] {
            fail $where "key $section: '$name' is given [times $count]"
        }
    }
}

# Names the cell and the first top-level key whose value does not close.
proc ::retina::plan::garbled {body} {
    set cell unknown
    regexp -line {^\s*cell\s+(\S+)\s*$} $body -> cell
    set starts [regexp -all -indices -inline -line {^[A-Za-z_]\w*} $body]
    set key ""
    foreach span $starts next [lrange $starts 1 end] {
        set from [lindex $span 0]
        set to [expr {$next eq "" ? [string length $body] : [lindex $next 0]}]
        set entry [string range $body $from [expr {$to - 1}]]
        if {![info complete $entry] || [catch {llength $entry} count] || $count != 2} {
            set key [string range $body {*}$span]
            break
        }
    }
    if {$key eq ""} {
        return "cell $cell: not a dict of keys and values"
    }
    return "cell $cell: key $key: its value is not one closed list"
}

proc ::retina::plan::kit_root {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error -errorcode {RETINA PLAN} "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) $kit]
}

proc ::retina::plan::check {plan where {cells {}}} {
    variable models
    variable plan_keys
    variable optional_keys
    variable device_keys

    foreach key [dict keys $plan] {
        if {$key ni $plan_keys && $key ni $optional_keys} {
            fail $where "unknown key '$key' (allowed: [concat $plan_keys $optional_keys])"
        }
    }
    foreach key $plan_keys {
        if {![dict exists $plan $key]} {
            fail $where "missing key '$key'"
        }
    }
    set cell [dict get $plan cell]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        fail $where "key cell: '$cell' is not a cell name"
    }
    set where "$where: cell $cell"

    set kit [dict get $plan kit]
    set root [kit_root $kit]
    if {![file isdirectory [file join $root libs.tech magic]]} {
        fail $where "key kit: '$kit' is not a process kit under $::env(PDK_ROOT)"
    }

    set known {}
    foreach key {ports nets} {
        set names [dict get $plan $key]
        if {[catch {llength $names}] || ($key eq "ports" && [llength $names] == 0)} {
            fail $where "key $key: expected a list of net names"
        }
        foreach net $names {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                fail $where "key $key: '$net' is not a net name"
            }
            if {$net in $known} {
                fail $where "key $key: net '$net' is named twice"
            }
            lappend known $net
        }
    }

    set devices [dict get $plan devices]
    if {[catch {dict size $devices} count] || $count == 0} {
        fail $where "key devices: expected a dict of device names and their entries"
    }
    set used {}
    dict for {name device} $devices {
        set at "$where: device $name"
        if {[catch {dict size $device}]} {
            fail $at "entry is not a dict of keys and values"
        }
        if {![dict exists $device model]} {
            fail $at "missing key 'model'"
        }
        set model [dict get $device model]
        if {![dict exists $models $model]} {
            fail $at "key model: '$model' is not one of [dict keys $models]"
        }
        set allowed [dict get $device_keys [kind $model]]
        foreach key [dict keys $device] {
            if {$key ni $allowed} {
                fail $at "unknown key '$key' (allowed: $allowed)"
            }
        }
        foreach key $allowed {
            if {$key eq "nf"} continue
            if {![dict exists $device $key]} {
                fail $at "missing key '$key'"
            }
        }
        foreach key {w l} {
            set value [dict get $device $key]
            set least [dict get $models $model ${key}min]
            if {![is_number $value]} {
                fail $at "key $key: '$value' is not a number"
            }
            if {$value < $least} {
                fail $at "key $key: $value is below the kit's $least um for $model"
            }
        }
        if {[dict exists $device count]} {
            set count [dict get $device count]
            if {![string is integer -strict $count] || $count < 1} {
                fail $at "key count: '$count' is not a whole number of at least 1"
            }
        }
        if {[dict exists $device nf]} {
            set nf [dict get $device nf]
            if {![string is integer -strict $nf] || $nf < 1} {
                fail $at "key nf: '$nf' is not a whole number of at least 1"
            }
            # the leaves draw one finger a device so far
            if {$nf != 1} {
                fail $at "key nf: $nf fingers, but the leaf cells draw single-finger devices only"
            }
        }
        foreach key [terminals $device] {
            set net [dict get $device $key]
            if {$net ni $known} {
                fail $at "key $key: net '$net' is neither a port nor a net of the plan"
            }
            lappend used $net
        }
    }

    # SUBCELLS, each with every port of its own plan joined
    if {[dict exists $plan instances]} {
        set instances [dict get $plan instances]
        if {[catch {dict size $instances}]} {
            fail $where "key instances: expected a dict of instance names and their entries"
        }
        dict for {name instance} $instances {
            set at "$where: instance $name"
            if {[catch {dict size $instance}] || ![dict exists $instance cell] || ![dict exists $instance pins]
                || [dict size $instance] != 2} {
                fail $at "expected exactly the keys cell and pins"
            }
            set cell [dict get $instance cell]
            if {![dict exists $cells $cell]} {
                fail $at "no plan of cell '$cell' beside this one"
            }
            set pins [dict get $instance pins]
            if {[catch {dict size $pins}]} {
                fail $at "key pins: expected port and net pairs"
            }
            set ports [dict get $cells $cell ports]
            foreach port $ports {
                if {![dict exists $pins $port]} {
                    fail $at "port $port of $cell is not joined"
                }
            }
            dict for {port net} $pins {
                if {$port ni $ports} {
                    fail $at "$cell has no port '$port'"
                }
                if {$net ni $known} {
                    fail $at "port $port: net '$net' is neither a port nor a net of the plan"
                }
                lappend used $net
            }
        }
    }

    # a port that only the light shield carries
    if {[dict exists $plan shield]} {
        set shield [dict get $plan shield]
        if {$shield ni [dict get $plan ports]} {
            fail $where "key shield: '$shield' is not a port of the plan"
        }
        lappend used $shield
    }

    foreach net $known {
        if {$net ni $used} {
            fail $where "net '$net' reaches no device"
        }
    }
    check_tiles $plan $where
    check_budget $plan $where
    return $plan
}

# leaves of the devices, then instances, each once
proc ::retina::plan::parts {plan} {
    set parts {}
    dict for {name device} [dict get $plan devices] {
        set leaf [dict get $device leaf]
        if {$leaf ni $parts} {
            lappend parts $leaf
        }
    }
    if {[dict exists $plan instances]} {
        lappend parts {*}[dict keys [dict get $plan instances]]
    }
    return $parts
}

# Rows of leaves and instances, south to north, each row west to east.
# Every part of the plan is placed exactly once.
proc ::retina::plan::check_tiles {plan where} {
    if {![dict exists $plan tiles]} return
    set tiles [dict get $plan tiles]
    if {[catch {llength $tiles} rows] || $rows == 0} {
        fail $where "key tiles: expected rows of leaf and instance names"
    }
    set parts [parts $plan]
    set placed {}
    foreach row $tiles {
        if {[catch {llength $row} count] || $count == 0} {
            fail $where "key tiles: a row is empty or not a list"
        }
        foreach name $row {
            if {$name ni $parts} {
                fail $where "key tiles: '$name' is neither a leaf nor an instance of the plan"
            }
            if {$name in $placed} {
                fail $where "key tiles: '$name' is placed twice"
            }
            lappend placed $name
        }
    }
    foreach name $parts {
        if {$name ni $placed} {
            fail $where "key tiles: '$name' is not placed"
        }
    }
}

# Area budgets in um2 of the cell and of its parts.
proc ::retina::plan::check_budget {plan where} {
    if {![dict exists $plan budget]} return
    set budget [dict get $plan budget]
    if {[catch {dict size $budget}]} {
        fail $where "key budget: expected names and areas in um2"
    }
    set names [concat [list [dict get $plan cell]] [parts $plan]]
    dict for {name area} $budget {
        if {$name ni $names} {
            fail $where "key budget: '$name' is neither the cell nor one of its parts"
        }
        if {![is_number $area] || $area <= 0} {
            fail $where "key budget: '$area' for $name is not a positive area"
        }
    }
}

proc ::retina::plan::read {path} {
    if {![file readable $path]} {
        set cell [file rootname [file tail $path]]
        return -code error -errorcode {RETINA PLAN} "$path: cell $cell: cannot read the cell plan"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set plan [parse $text $path]
    set cells [beside $plan [file dirname $path]]
    check $plan $path $cells
    dict for {name device} [dict get $plan devices] {
        if {[kind [dict get $device model]] eq "transistor" && ![dict exists $device nf]} {
            dict set plan devices $name nf 1
        }
    }
    dict set plan subcells $cells
    return $plan
}

# Sized plans of the plan's subcells, read from folder, by cell name. A
# missing one is left out for check to name.
proc ::retina::plan::beside {plan folder} {
    set cells {}
    if {[catch {dict get $plan instances} instances] || [catch {dict size $instances}]} {
        return $cells
    }
    dict for {name instance} $instances {
        if {[catch {dict get $instance cell} cell] || [dict exists $cells $cell]
            || (![catch {dict get $plan cell} own] && $cell eq $own)} continue
        set path [file join $folder $cell.tcl]
        if {[file exists $path]} {
            dict set cells $cell [read $path]
        }
    }
    return $cells
}

# subcells first, each once, in the order a netlist must define them
proc ::retina::plan::subcells {plan} {
    set order {}
    dict for {cell sub} [dict get $plan subcells] {
        foreach entry [subcells $sub] {
            if {[lindex $entry 0] ni [lmap item $order {lindex $item 0}]} {
                lappend order $entry
            }
        }
        if {$cell ni [lmap item $order {lindex $item 0}]} {
            lappend order [list $cell $sub]
        }
    }
    return $order
}

# devices of one leaf, in plan order
proc ::retina::plan::leaf_devices {plan leaf} {
    set found {}
    dict for {name device} [dict get $plan devices] {
        if {[dict get $device leaf] eq $leaf} {
            dict set found $name $device
        }
    }
    if {[dict size $found] == 0} {
        return -code error -errorcode {RETINA PLAN} \
            "cell [dict get $plan cell]: no device of leaf '$leaf'"
    }
    return $found
}
