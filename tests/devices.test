package require tcltest 2
namespace import -force ::tcltest::*
source [file join $::root tool lib fit.tcl]
source [file join $::root tool lib plan.tcl]
source [file join $::root tool lib sized.tcl]
source [file join $::root tool lib devices.tcl]

set cases [file join $::root tests cases]
set tt_path [file join $::root build devices tt.tcl]
set tt_data [::retina::devices::load $tt_path]
set nfet_model sky130_fd_pr__nfet_01v8
set nfet_ispec [dict get $tt_data devices $nfet_model body 0 ispec]

set small_text {corner tt
vdd 1.8
temp 27
ut 0.025865
devices {sky130_fd_pr__nfet_01v8 {type n}}
mim {w 4 l 4 c 3.4e-14}
}

# the devices entry loses its closing brace
set garbled_text [string map [list "\{type n\}\}" "\{type n\}"] $small_text]

proc within {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

# LOADING

test devices-load-1 {a missing file fails naming its path} -body {
    ::retina::devices::load [file join [temporaryDirectory] none.tcl]
} -returnCodes error -match glob -result {*none.tcl: no device data (run retina characterise for this corner)}

test devices-load-2 {the small file loads and records its source} -body {
    set path [makeFile $small_text devices_small.tcl]
    set data [::retina::devices::load $path]
    list [dict get $data corner] [expr {[dict get $data source] eq $path}]
} -result {tt 1}

test devices-load-3 {an unclosed brace fails} -body {
    ::retina::devices::load [makeFile $garbled_text devices_garbled.tcl]
} -returnCodes error -match glob -result {*devices_garbled.tcl: not a dict of device data}

test devices-load-4 {a file without mim fails naming the key} -body {
    ::retina::devices::load [makeFile [string map {"mim {w 4 l 4 c 3.4e-14}" ""} $small_text] devices_nomim.tcl]
} -returnCodes error -match glob -result {*devices_nomim.tcl: missing key 'mim'}

test devices-load-5 {a file of comments only fails} -body {
    ::retina::devices::load [makeFile "# corner tt\n" devices_comments.tcl]
} -returnCodes error -match glob -result {*devices_comments.tcl: not a dict of device data}

# A dict keeps the last of a repeated key, so these would load without a word.

test devices-load-6 {a key given three times fails naming it and the file} -body {
    ::retina::devices::load [file join $cases devices_ut_three_times.tcl]
} -returnCodes error -result "[file join $cases devices_ut_three_times.tcl]: key 'ut' is given 3 times"

test devices-load-7 {a model named twice in devices fails} -body {
    ::retina::devices::load [file join $cases devices_model_twice.tcl]
} -returnCodes error -result "[file join $cases devices_model_twice.tcl]: key devices: model 'sky130_fd_pr__nfet_01v8' is named twice"

test devices-load-8 {devices that are not pairs of a model and its data fail} -body {
    ::retina::devices::load [file join $cases devices_models_odd.tcl]
} -returnCodes error -result "[file join $cases devices_models_odd.tcl]: key devices: expected pairs of a model and its data"

test devices-load-9 {every built corner file loads} -body {
    set names {}
    foreach path [lsort [glob -directory [file join $::root build devices] -type f {[a-z]*.tcl}]] {
        if {[string match mismatch-* [file tail $path]]} continue
        lappend names [dict get [::retina::devices::load $path] corner]
    }
    lsort $names
} -result {cold ff hot slow_cold ss tt}

# GM/ID AND GM

test devices-gm-1 {at an IC grid point gm/ID equals the tt table value} -body {
    set current [expr {0.003 * $nfet_ispec * 2.0 / 20}]
    set value [::retina::devices::gm_over_id $tt_data $nfet_model $current 2 20 0]
    within $value [dict get $tt_data devices $nfet_model body 0 gm_over_id 0.003] 1e-9
} -result 1

test devices-gm-2 {gm is gm/ID times the current} -body {
    set current [expr {0.02 * $nfet_ispec * 2.0 / 20}]
    set ratio [::retina::devices::gm_over_id $tt_data $nfet_model $current 2 20 0]
    within [::retina::devices::gm $tt_data $nfet_model $current 2 20 0] [expr {$ratio * $current}] 1e-12
} -result 1

test devices-gm-3 {a current above the table's top IC fails} -body {
    ::retina::devices::gm_over_id $tt_data $nfet_model [expr {11 * $nfet_ispec * 2.0 / 20}] 2 20 0
} -returnCodes error -match glob -result {*sky130_fd_pr__nfet_01v8 at 1.14e-06 A, W/L 2/20: 11 lies outside the table (0.0001 to 10)}

test devices-gm-3b {below the table's lowest IC gm/ID holds the weak-inversion value of its first row} -body {
    set table [dict get $tt_data devices $nfet_model body 0 gm_over_id]
    set lowest [lindex [dict keys $table] 0]
    set below [::retina::devices::gm_over_id $tt_data $nfet_model [expr {$lowest / 100.0 * $nfet_ispec * 2.0 / 20}] 2 20 0]
    set at [::retina::devices::gm_over_id $tt_data $nfet_model [expr {$lowest * $nfet_ispec * 2.0 / 20}] 2 20 0]
    list [expr {abs($below - $at) < 1e-9 * $at}] [expr {abs($at - [dict get $table $lowest]) < 1e-9 * $at}]
} -result {1 1}

test devices-gm-3c {a zero current still fails} -body {
    ::retina::devices::gm_over_id $tt_data $nfet_model 0 2 20 0
} -returnCodes error -match glob -result {*is not a positive number}

test devices-gm-4 {at IC 0.003 gm lies within 10% of kappa I / UT} -body {
    set current [expr {0.003 * $nfet_ispec * 2.0 / 20}]
    set gm [::retina::devices::gm $tt_data $nfet_model $current 2 20 0]
    within $gm [expr {[dict get $tt_data devices $nfet_model kappa] * $current / [dict get $tt_data ut]}] 0.10
} -result 1

# BODY BIAS

test devices-body-1 {a body bias of 1.4 V, the highest characterised, passes} -body {
    string is double -strict [::retina::devices::gm_over_id $tt_data $nfet_model 1e-9 2 20 1.4]
} -result 1

test devices-body-2 {a body bias of 1.41 V fails} -body {
    ::retina::devices::gm_over_id $tt_data $nfet_model 1e-9 2 20 1.41
} -returnCodes error -match glob -result {*sky130_fd_pr__nfet_01v8 at body bias 1.410 V, outside 0 to 1.4 V}

test devices-body-2b {the highest offset is the tail voltage's clamp} -body {
    ::retina::devices::top_offset $tt_data sky130_fd_pr__pfet_01v8_lvt
} -result 1.4

test devices-body-3 {a missing offset fails a lookup next to it, naming the offset} -body {
    set data $tt_data
    dict set data devices $nfet_model body 0.4 {missing {too little sweep above the floor}}
    ::retina::devices::gm_over_id $data $nfet_model 1e-9 2 20 0.6
} -returnCodes error -match glob -result {*sky130_fd_pr__nfet_01v8 has no data at body bias 0.4 V: too little sweep above the floor}

test devices-body-4 {a missing offset leaves a lookup between it and its lower neighbour failing too} -body {
    set data $tt_data
    dict set data devices $nfet_model body 0.4 {missing {too little sweep above the floor}}
    ::retina::devices::gm_over_id $data $nfet_model 1e-9 2 20 0.35
} -returnCodes error -match glob -result {*has no data at body bias 0.4 V*}

test devices-body-5 {a lookup exactly at an offset does not need the missing one above it} -body {
    set data $tt_data
    dict set data devices $nfet_model body 0.4 {missing {too little sweep above the floor}}
    set value [::retina::devices::gm_over_id $data $nfet_model 1e-9 2 20 0.3]
    expr {abs($value - [::retina::devices::gm_over_id $tt_data $nfet_model 1e-9 2 20 0.3]) < 1e-12}
} -result 1

# OWN SIZES

test devices-size-1 {a drawn size reads its own sweep, another size the 2/20 reference} -body {
    list [dict get [::retina::devices::view $tt_data $nfet_model 1 6] size] \
        [dict get [::retina::devices::view $tt_data $nfet_model 1.0 6.0] size] \
        [dict get [::retina::devices::view $tt_data $nfet_model 1 7] size]
} -result {{1 6} {1 6} reference}

test devices-size-2 {Vgs of a drawn size differs from the reference scaled to it} -body {
    set own [::retina::devices::vgs $tt_data sky130_fd_pr__nfet_01v8_lvt 1e-9 2 2 0]
    set data $tt_data
    dict set data devices sky130_fd_pr__nfet_01v8_lvt sizes {}
    dict set data source scaled
    set scaled [::retina::devices::vgs $data sky130_fd_pr__nfet_01v8_lvt 1e-9 2 2 0]
    expr {abs($own - $scaled) > 0.01}
} -result 1

test devices-size-3 {a size of zero fails} -body {
    ::retina::devices::view $tt_data $nfet_model 0 6
} -returnCodes error -result {device size '0/6' is not two positive numbers}


# LEAKAGE

test devices-leak-1 {a negative area fails} -body {
    ::retina::devices::leakage $tt_data $nfet_model -1 0
} -returnCodes error -result {diffusion '-1 0' is not an area and a perimeter of zero or more}

test devices-leak-2 {one um2 without perimeter gives leak_per_um2} -body {
    expr {[::retina::devices::leakage $tt_data $nfet_model 1 0] == [dict get $tt_data devices $nfet_model leak_per_um2]}
} -result 1

# GATE VOLTAGE

test devices-vgs-1 {the larger current needs the larger Vgs, larger asked first} -body {
    set high [::retina::devices::vgs $tt_data $nfet_model 2e-9 2 20 0]
    set low [::retina::devices::vgs $tt_data $nfet_model 1e-9 2 20 0]
    expr {$high > $low}
} -result 1

test devices-vgs-2 {the larger current needs the larger Vgs, smaller asked first} -body {
    set low [::retina::devices::vgs $tt_data $nfet_model 1e-9 2 20 0]
    set high [::retina::devices::vgs $tt_data $nfet_model 2e-9 2 20 0]
    expr {$low < $high}
} -result 1

# DEVICE SIZE

test devices-squares-1 {a zero length fails} -body {
    ::retina::devices::squares 2 0
} -returnCodes error -result {device size '2/0' is not two positive numbers}

test devices-squares-2 {W/L 2/20 is 0.1 squares} -body {
    ::retina::devices::squares 2 20
} -result 0.1
