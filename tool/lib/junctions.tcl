namespace eval ::retina::junctions {
    # drawn sizes of a plan device and its extracted twin agree to this, in um
    variable tolerance 1e-4
}

proc ::retina::junctions::fail {message} {
    return -code error -errorcode {RETINA JUNCTIONS} $message
}

# Devices of a flat Magic extraction (.ext) as a list of dicts: model, w and
# l in um, and the nets b, g, t1 and t2, with the area (um2) and perimeter
# (um) that the extractor gives each source or drain terminal.
proc ::retina::junctions::read_ext {path} {
    if {![file readable $path]} {
        fail "$path: cannot read the extraction"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set unit ""
    set devices {}
    set nodes {}
    foreach line [split $text \n] {
        if {[regexp {^scale\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> - - lscale]} {
            if {![string is double -strict $lscale] || $lscale <= 0} {
                fail "$path: scale line '$line' has no length scale"
            }
            # Magic writes the 5 nm grid as 500000, so lscale counts 1e-8 um
            set unit [expr {$lscale * 1e-8}]
        } elseif {[regexp {^(?:node|substrate)\s+"([^"]+)"} $line -> name]} {
            lappend nodes $name
        } elseif {[string match "device *" $line]} {
            if {$unit eq ""} {
                fail "$path: a device comes before the scale line"
            }
            lappend devices [device $line $unit $path]
        }
    }
    if {$unit eq ""} {
        fail "$path: no scale line"
    }
    if {[llength $devices] == 0} {
        fail "$path: no device"
    }
    dict create devices $devices nodes $nodes
}

# One device line: device msubckt MODEL x1 y1 x2 y2 l=L w=W "SUB" "GATE"
# LENGTH ATTR "T1" LENGTH AREA,PERIMETER "T2" LENGTH AREA,PERIMETER
proc ::retina::junctions::device {line unit path} {
    set pattern {^device\s+msubckt\s+(\S+)\s+-?\d+\s+-?\d+\s+-?\d+\s+-?\d+\s+l=(\d+)\s+w=(\d+)\s+"([^"]+)"\s+"([^"]+)"\s+\d+\s+\S+\s+"([^"]+)"\s+\d+\s+(\S+)\s+"([^"]+)"\s+\d+\s+(\S+)\s*$}
    if {![regexp $pattern $line -> model l w bulk gate t1 a1 t2 a2]} {
        fail "$path: unparsed device line '$line'"
    }
    set terminals {}
    foreach net [list $t1 $t2] attribute [list $a1 $a2] {
        if {$attribute eq "0"} {
            lassign {0 0} area perimeter
        } elseif {![regexp {^(\d+),(\d+)$} $attribute -> area perimeter]} {
            fail "$path: terminal '$attribute' of $model is not an area and a perimeter"
        }
        lappend terminals [list $net [expr {$area * $unit * $unit}] [expr {$perimeter * $unit}]]
    }
    dict create model $model w [expr {$w * $unit}] l [expr {$l * $unit}] b $bulk g $gate terminals $terminals
}

# PARALLEL DEVICES
# The tiler may draw one plan device as parallel halves, and two plan
# devices on the same nets are one device electrically, so both sides are
# matched with their parallel devices merged, as LVS merges them.

proc ::retina::junctions::parallel_key {model l bulk gate one two} {
    list $model [format %.4f $l] $bulk $gate [lsort [list $one $two]]
}

# Plan devices merged into a dict by joined name: model w l b g d s.
proc ::retina::junctions::merge_plan {devices} {
    set groups {}
    dict for {name device} $devices {
        if {[::retina::plan::kind [dict get $device model]] ne "transistor"} continue
        dict with device {
            set key [parallel_key $model $l $b $g $d $s]
        }
        dict lappend groups $key $name
    }
    set merged {}
    foreach names [dict values $groups] {
        set device [dict get $devices [lindex $names 0]]
        set w 0.0
        foreach name $names {
            set w [expr {$w + [dict get $devices $name w] * [dict get $devices $name nf]}]
        }
        dict set merged [join $names +] [dict create model [dict get $device model] w $w \
            l [dict get $device l] b [dict get $device b] g [dict get $device g] \
            d [dict get $device d] s [dict get $device s]]
    }
    return $merged
}

# Extracted devices merged likewise; the terminals of a merged device are
# summed on each of its two nodes.
proc ::retina::junctions::merge_extracted {devices} {
    set groups {}
    foreach device $devices {
        lassign [dict get $device terminals] one two
        set key [parallel_key [dict get $device model] [dict get $device l] [dict get $device b] \
            [dict get $device g] [lindex $one 0] [lindex $two 0]]
        dict lappend groups $key $device
    }
    set merged {}
    foreach members [dict values $groups] {
        set first [lindex $members 0]
        lassign [dict get $first terminals] one two
        set nodes [list [lindex $one 0] [lindex $two 0]]
        set sums {0 0 0 0}
        set w 0.0
        foreach device $members {
            set w [expr {$w + [dict get $device w]}]
            lassign [dict get $device terminals] a b
            # align each member's terminals with the first member's nodes
            if {[lindex $a 0] ne [lindex $nodes 0]} {
                lassign [list $b $a] a b
            }
            lassign $sums a1 p1 a2 p2
            set sums [list [expr {$a1 + [lindex $a 1]}] [expr {$p1 + [lindex $a 2]}] \
                [expr {$a2 + [lindex $b 1]}] [expr {$p2 + [lindex $b 2]}]]
        }
        lassign $sums a1 p1 a2 p2
        lappend merged [dict create model [dict get $first model] w $w l [dict get $first l] \
            b [dict get $first b] g [dict get $first g] \
            terminals [list [list [lindex $nodes 0] $a1 $p1] [list [lindex $nodes 1] $a2 $p2]]]
    }
    return $merged
}

# MATCHING
# Plan nets are bound to extracted nodes from the ports inward: a plan
# device is matched once every extracted candidate left for it agrees on
# the nodes it binds. A layout that leaves two devices apart only by a net
# not yet known waits for another device to bind that net first.

proc ::retina::junctions::same_size {device twin} {
    variable tolerance
    expr {[dict get $device model] eq [dict get $twin model]
          && abs([dict get $device w] - [dict get $twin w]) < $tolerance
          && abs([dict get $device l] - [dict get $twin l]) < $tolerance}
}

# New bindings that a twin in one orientation implies, or "no" when it
# contradicts the ones made.
proc ::retina::junctions::implied {device twin swap bound taken} {
    lassign [dict get $twin terminals] first second
    if {$swap} {
        lassign [list $second $first] first second
    }
    set pairs [list [dict get $device b] [dict get $twin b] [dict get $device g] [dict get $twin g] \
        [dict get $device d] [lindex $first 0] [dict get $device s] [lindex $second 0]]
    set new {}
    foreach {net node} $pairs {
        if {[dict exists $bound $net]} {
            if {[dict get $bound $net] ne $node} { return no }
        } elseif {[dict exists $new $net]} {
            if {[dict get $new $net] ne $node} { return no }
        } else {
            dict set new $net $node
        }
    }
    set nodes {}
    dict for {net node} $new {
        if {[dict exists $taken $node] || $node in $nodes} { return no }
        lappend nodes $node
    }
    return $new
}

# Binds every plan device to one extracted device. Returns {bound matches},
# matches holding for each plan device its twin's terminals in d, s order.
proc ::retina::junctions::match {plan extracted} {
    set devices [merge_plan [dict get $plan devices]]
    set twins [merge_extracted [dict get $extracted devices]]
    set bound {}
    set taken {}
    foreach port [dict get $plan ports] {
        if {$port ni [dict get $extracted nodes]} {
            fail "port $port is not a node of the extraction"
        }
        dict set bound $port $port
        dict set taken $port $port
    }

    set matches {}
    set used {}
    set waiting [dict keys $devices]
    while {[llength $waiting] > 0} {
        set still {}
        foreach name $waiting {
            set device [dict get $devices $name]
            set options {}
            set index -1
            foreach twin $twins {
                incr index
                if {$index in $used || ![same_size $device $twin]} continue
                foreach swap {0 1} {
                    set new [implied $device $twin $swap $bound $taken]
                    if {$new ne "no"} {
                        lappend options [list $index $swap $new]
                    }
                }
            }
            if {[llength $options] == 0} {
                fail "$name ([dict get $device model] [format %g [dict get $device w]]/[format %g [dict get $device l]]) has no twin in the extraction"
            }
            set agreed [lsort -unique [lmap option $options {lsort -stride 2 [lindex $option 2]}]]
            if {[llength $agreed] > 1} {
                lappend still $name
                continue
            }
            lassign [lindex $options 0] index swap new
            lappend used $index
            dict for {net node} $new {
                dict set bound $net $node
                dict set taken $node $net
            }
            lassign [dict get [lindex $twins $index] terminals] first second
            dict set matches $name [expr {$swap ? [list $second $first] : [list $first $second]}]
        }
        if {[llength $still] == [llength $waiting]} {
            fail "the extraction cannot tell the twins of [join $still {, }] apart"
        }
        set waiting $still
    }
    if {[llength $used] != [llength $twins]} {
        fail "the extraction holds [llength $twins] devices after parallel ones are merged, the plan [dict size $devices]"
    }
    list $bound $matches
}

# Source and drain junctions on each of the named plan nets, as a list of
# {model area perimeter}, one entry for each terminal on the net.
proc ::retina::junctions::on_nets {plan extracted nets} {
    lassign [match $plan $extracted] bound matches
    set result {}
    foreach net $nets {
        if {![dict exists $bound $net]} {
            fail "net $net is on no matched device"
        }
        dict set result $net {}
    }
    set devices [merge_plan [dict get $plan devices]]
    dict for {name terminals} $matches {
        set device [dict get $devices $name]
        foreach side {d s} terminal $terminals {
            set net [dict get $device $side]
            if {$net ni $nets} continue
            lassign $terminal - area perimeter
            dict lappend result $net [list [dict get $device model] $area $perimeter]
        }
    }
    return $result
}
