package require tcltest 2
namespace import -force ::tcltest::*
source [file join $::root tool lib plan.tcl]

set cases [file join $::root tests cases]
set pair [file join $cases plan_pair.tcl]

proc case_text {} {
    set channel [open [file join $::root tests cases plan_pair.tcl]]
    set text [read $channel]
    close $channel
    return $text
}

# Writes the pair case with one edit and reads it back.
proc read_edited {name from to} {
    set text [case_text]
    if {[string first $from $text] < 0} {
        error "test setup: '$from' is not in the pair case"
    }
    set path [makeFile [string map [list $from $to] $text] $name.tcl]
    ::retina::plan::read $path
}

# GOOD PLANS

test plan-good-1 {the pair case reads, nf defaults to 1} -body {
    set plan [::retina::plan::read $pair]
    list [dict get $plan cell] [dict get $plan devices MN nf] [dict get $plan devices MP w]
} -result {pairtest 1 2.5}

test plan-good-2 {the ota plan reads with seventeen devices, two of them end dummies} -body {
    dict size [dict get [::retina::plan::read [file join $::root build plans ota.tcl]] devices]
} -result 17

test plan-good-3 {leaf_devices picks one leaf in plan order} -body {
    dict keys [::retina::plan::leaf_devices [::retina::plan::read [file join $::root build plans ota.tcl]] mirror]
} -result {MN1A MN1B MN1T MN2A MN2B MN2T}

# MISSING, EMPTY AND GARBLED PLANS

test plan-missing-1 {a missing file fails naming the file and the cell} -body {
    ::retina::plan::read [file join $cases no_such_plan.tcl]
} -returnCodes error -match glob -result {*no_such_plan.tcl: cell no_such_plan: cannot read the cell plan}

test plan-empty-1 {a plan with comments only fails} -body {
    ::retina::plan::read [file join $cases plan_empty.tcl]
} -returnCodes error -match glob -result {*plan_empty.tcl: the plan is empty}

test plan-garbled-1 {an unclosed brace names the cell and the key} -body {
    ::retina::plan::read [file join $cases plan_garbled.tcl]
} -returnCodes error -match glob -result {*cell pairtest: key devices: its value is not one closed list}

test plan-garbled-2 {a device entry that is no dict names the device} -body {
    read_edited garbled2 "MN \{leaf mirror   role bottom" "MN \{leaf mirror   role"
} -returnCodes error -match glob -result {*cell pairtest: device MN: entry is not a dict*}

# KIT

test plan-kit-1 {the made-up kit nokit fails} -body {
    ::retina::plan::read [file join $cases plan_nokit.tcl]
} -returnCodes error -match glob -result {*cell pairtest: key kit: 'nokit' is not a process kit*}

test plan-kit-2 {an unset PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    ::retina::plan::read $pair
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

# KEYS

test plan-key-1 {a missing top-level key is named} -body {
    read_edited key1 "nets {MID}" ""
} -returnCodes error -match glob -result {*missing key 'nets'}

test plan-key-2 {an unknown top-level key is named} -body {
    read_edited key2 "nets {MID}" "nets {MID}\nsupply 1.8"
} -returnCodes error -match glob -result {*unknown key 'supply'*}

test plan-key-3 {a device without l is named with the key} -body {
    read_edited key3 {w 0.42 l 1.25} {w 0.42}
} -returnCodes error -match glob -result {*cell pairtest: device MN: missing key 'l'}

test plan-key-4 {an unknown device key is named} -body {
    read_edited key4 {w 0.42 l 1.25} {w 0.42 l 1.25 mult 2}
} -returnCodes error -match glob -result {*cell pairtest: device MN: unknown key 'mult'*}

test plan-key-5 {a model outside the list fails} -body {
    read_edited key5 sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_g5v0d10v5
} -returnCodes error -match glob -result {*device MN: key model: 'sky130_fd_pr__nfet_g5v0d10v5' is not one of*}

# NUMBERS AND LIMITS

test plan-number-1 {a width that is not a number fails} -body {
    read_edited number1 {w 0.42 l 1.25} {w 0.42u l 1.25}
} -returnCodes error -match glob -result {*device MN: key w: '0.42u' is not a number}

test plan-number-2 {a NaN length fails} -body {
    read_edited number2 {w 0.42 l 1.25} {w 0.42 l NaN}
} -returnCodes error -match glob -result {*device MN: key l: 'NaN' is not a number}

test plan-limit-1 {nfet width at the kit's least passes} -body {
    dict get [read_edited limit1 {w 0.42 l 1.25} {w 0.42 l 1.25}] devices MN w
} -result 0.42

test plan-limit-2 {nfet width just under the kit's least fails} -body {
    read_edited limit2 {w 0.42 l 1.25} {w 0.415 l 1.25}
} -returnCodes error -match glob -result {*device MN: key w: 0.415 is below the kit's 0.42 um*}

test plan-limit-3 {lvt length at the kit's least passes} -body {
    dict get [read_edited limit3 {w 2.5 l 0.35} {w 2.5 l 0.35}] devices MP l
} -result 0.35

test plan-limit-4 {lvt length just under the kit's least fails} -body {
    read_edited limit4 {w 2.5 l 0.35} {w 2.5 l 0.345}
} -returnCodes error -match glob -result {*device MP: key l: 0.345 is below the kit's 0.35 um*}

test plan-limit-5 {a regular nfet takes the shorter 0.15 um length} -body {
    dict get [read_edited limit5 {w 0.42 l 1.25} {w 0.42 l 0.15}] devices MN l
} -result 0.15

test plan-limit-6 {two fingers fail until the leaves draw them} -body {
    read_edited limit6 {l 0.35 nf 1} {l 0.35 nf 2}
} -returnCodes error -match glob -result {*device MP: key nf: 2 fingers*}

test plan-limit-7 {zero fingers fail} -body {
    read_edited limit7 {l 0.35 nf 1} {l 0.35 nf 0}
} -returnCodes error -match glob -result {*device MP: key nf: '0' is not a whole number*}

# NETS

test plan-net-1 {a terminal on an undeclared net fails} -body {
    read_edited net1 {d OUT g IN} {d OUTX g IN}
} -returnCodes error -match glob -result {*device MN: key d: net 'OUTX' is neither a port nor a net*}

test plan-net-2 {a declared net that reaches no device fails} -body {
    read_edited net2 "nets {MID}" "nets {MID SPARE}"
} -returnCodes error -match glob -result {*cell pairtest: net 'SPARE' reaches no device}

test plan-net-5 {a port that only the light shield carries passes} -body {
    set plan [read_edited net5 "ports {VDD VSS IN OUT}" "ports {VDD VSS IN OUT LS}\nshield LS"]
    dict get $plan shield
} -result LS

test plan-net-6 {a shield net that is not a port fails} -body {
    read_edited net6 "nets {MID}" "nets {MID}\nshield MID"
} -returnCodes error -match glob -result {*key shield: 'MID' is not a port of the plan}

test plan-net-3 {a net named twice fails} -body {
    read_edited net3 "nets {MID}" "nets {MID OUT}"
} -returnCodes error -match glob -result {*key nets: net 'OUT' is named twice}

test plan-net-4 {a cell name with a space fails} -body {
    read_edited net4 "cell pairtest" "cell {pair test}"
} -returnCodes error -match glob -result {*key cell: 'pair test' is not a cell name}

# SUBCELLS AND CAPACITORS

set holder_dir [file join $cases holder]

# Writes the holder case with one edit beside a copy of its subcell plan.
proc read_holder {name from to} {
    set channel [open [file join $::holder_dir holder.tcl]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "test setup: '$from' is not in the holder case"
    }
    set folder [makeDirectory holder_$name]
    file copy -force [file join $::holder_dir pairtest.tcl] $folder
    set path [file join $folder holder.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    ::retina::plan::read $path
}

test plan-holder-1 {the holder reads with its subcell and its three units} -body {
    set plan [::retina::plan::read [file join $holder_dir holder.tcl]]
    list [dict keys [dict get $plan subcells]] [dict get $plan devices C count] \
        [::retina::plan::terminals [dict get $plan devices C]] [dict exists $plan devices C nf]
} -result {pairtest 3 {top bottom} 0}

test plan-holder-2 {a port of the subcell left unjoined fails} -body {
    read_holder unjoined { OUT Y} {}
} -returnCodes error -match glob -result {*instance P: port OUT of pairtest is not joined}

test plan-holder-3 {a port the subcell does not have fails} -body {
    read_holder unknown {OUT Y} {OUT Y NOPE A}
} -returnCodes error -match glob -result {*instance P: pairtest has no port 'NOPE'}

test plan-holder-4 {a subcell without a plan beside it fails} -body {
    read_holder missing {cell pairtest} {cell nocell}
} -returnCodes error -match glob -result {*instance P: no plan of cell 'nocell' beside this one}

test plan-holder-5 {a subcell pin on an undeclared net fails} -body {
    read_holder net {IN A} {IN B}
} -returnCodes error -match glob -result {*instance P: port IN: net 'B' is neither a port nor a net of the plan}

test plan-holder-6 {a unit count of 0 fails} -body {
    read_holder zero {count 3} {count 0}
} -returnCodes error -match glob -result {*device C: key count: '0' is not a whole number of at least 1}

test plan-holder-7 {a capacitor with a drain fails} -body {
    read_holder drain {top Y} {d Y top Y}
} -returnCodes error -match glob -result {*device C: unknown key 'd' (allowed: leaf role model w l count top bottom)}

test plan-holder-8 {a unit of side 1.995 um, just under the kit's 2, fails} -body {
    read_holder small {w 4 l 4} {w 1.995 l 4}
} -returnCodes error -match glob -result {*device C: key w: 1.995 is below the kit's 2 um for sky130_fd_pr__cap_mim_m3_1}

test plan-holder-9 {a unit of side 2 um passes} -body {
    dict get [read_holder least {w 4 l 4} {w 2 l 2}] devices C w
} -result 2

test plan-holder-10 {an instance entry with a third key fails} -body {
    read_holder third {cell pairtest pins} {cell pairtest role x pins}
} -returnCodes error -match glob -result {*instance P: expected exactly the keys cell and pins}

test plan-holder-11 {a plan that holds itself fails instead of looping} -body {
    read_holder self {cell pairtest} {cell holder}
} -returnCodes error -match glob -result {*instance P: no plan of cell 'holder' beside this one}


# REPEATED NAMES
# A Tcl dict keeps the last of a repeated key in the place of the first, so
# every repeat below would read as one entry if the reader took the dict.

set mn_line {MN {leaf mirror   role bottom model sky130_fd_pr__nfet_01v8     w 0.42 l 1.25 d OUT g IN s MID b VSS}}
set mn_wide [string map {{w 0.42} {w 0.84}} $mn_line]

test plan-repeat-1 {a device named twice with equal fields fails naming it and the file} -body {
    read_edited repeat1 $mn_line "$mn_line\n    $mn_line"
} -returnCodes error -match glob -result {*repeat1.tcl: cell pairtest: key devices: device 'MN' is named twice}

test plan-repeat-2 {a device named twice, the first with the larger w, fails} -body {
    read_edited repeat2 $mn_line "$mn_wide\n    $mn_line"
} -returnCodes error -match glob -result {*repeat2.tcl: cell pairtest: key devices: device 'MN' is named twice}

test plan-repeat-3 {a device named twice, the second with the larger w, fails} -body {
    read_edited repeat3 $mn_line "$mn_line\n    $mn_wide"
} -returnCodes error -match glob -result {*repeat3.tcl: cell pairtest: key devices: device 'MN' is named twice}

test plan-repeat-4 {a device named three times fails with the count} -body {
    read_edited repeat4 $mn_line "$mn_line\n    $mn_wide\n    $mn_line"
} -returnCodes error -match glob -result {*repeat4.tcl: cell pairtest: key devices: device 'MN' is named 3 times}

test plan-repeat-5 {a field given twice in one device fails} -body {
    read_edited repeat5 {w 0.42 l 1.25} {w 0.84 l 1.25 w 0.42}
} -returnCodes error -match glob -result {*repeat5.tcl: cell pairtest: device MN: key 'w' is given twice}

test plan-repeat-6 {a top-level key given twice fails} -body {
    read_edited repeat6 "nets {MID}" "nets {MID}\nnets {MID}"
} -returnCodes error -match glob -result {*repeat6.tcl: cell pairtest: key 'nets' is given twice}

# Ports and nets are lists, and the check already fails a name given twice.
test plan-repeat-7 {a port named twice in the port list fails} -body {
    read_edited repeat7 "ports {VDD VSS IN OUT}" "ports {VDD VSS IN OUT IN}"
} -returnCodes error -match glob -result {*cell pairtest: key ports: net 'IN' is named twice}

# The later IN Y would hide the earlier IN A, and every net would still
# reach a pin, so nothing else would catch it.
test plan-repeat-8 {a subcell port joined twice fails} -body {
    read_holder repeat8 {IN A OUT Y} {IN Y OUT Y IN A}
} -returnCodes error -match glob -result {*holder.tcl: cell holder: instance P: key pins: port 'IN' is joined twice}

test plan-repeat-9 {an instance named twice fails} -body {
    read_holder repeat9 "    P \{cell pairtest" "    P \{cell pairtest pins \{VDD VDD VSS VSS IN A OUT Y\}\}\n    P \{cell pairtest"
} -returnCodes error -match glob -result {*holder.tcl: cell holder: key instances: instance 'P' is named twice}

test plan-repeat-10 {a part given twice in the area budget fails} -body {
    read_holder repeat10 "nets {}" "nets {}\nbudget {holder 200 mim 60 mim 80}"
} -returnCodes error -match glob -result {*holder.tcl: cell holder: key budget: 'mim' is given twice}

test plan-repeat-11 {the holder with a budget given once reads} -body {
    dict get [read_holder repeat11 "nets {}" "nets {}\nbudget {holder 200 mim 80}"] budget mim
} -result 80

test plan-repeat-12 {a template with a device named twice stops retina plan, which writes nothing} -body {
    set channel [open [file join $cases sized_template.tcl]]
    set text [read $channel]
    close $channel
    set line {MP {leaf diffpair role tail   model sky130_fd_pr__pfet_01v8 w 1 l 8 nf 1 d OUT g MID s VDD b VDD}}
    if {[string first $line $text] < 0} {
        error "test setup: the MP line is not in the template case"
    }
    set template [makeFile [string map [list $line "$line\n    [string map {{w 1} {w 2}} $line]"] $text] repeat12.tcl]
    set output [file join [makeDirectory repeat12] sizedpair.tcl]
    file delete $output
    set status [catch {exec tclsh [file join $::root tool retina] plan $template \
        [file join $cases sized_database.tcl] $output 2>@1} message]
    list $status [lindex [split $message \n] 0] [file exists $output]
} -result [list 1 "retina plan: [file join [temporaryDirectory] repeat12.tcl]: cell sizedpair: key devices: device 'MP' is named twice" 0]
