package require tcltest 2
namespace import -force ::tcltest::*
foreach library {plan corners fit characterise sized devices size photoreceptor} {
    source [file join $::root tool lib $library.tcl]
}

set limits [file join $::root signoff ab_pair.limits.toml]
set locked [::retina::corners::read $limits]
set run [file join $::root build devices run-tt]
set templates [glob [file join $::root plan *.tcl]]
set models [::retina::characterise::models_of $templates]
set sizes [::retina::characterise::sizes_of $templates]
set columns [expr {1 + 2 * [llength [::retina::characterise::sweeps $models $sizes]] * [llength $::retina::characterise::body_offsets]}]

# Copies the tt run folder and applies one edit to one of its files.
proc broken_run {name file script} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file copy $::run $folder
    set path [file join $folder $file]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text [apply [list {text} $script] $text]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

proc collect_run {folder} {
    ::retina::characterise::collect tt $::models $folder $::sizes
}

# MODEL CARDS

test characterise-models-1 {the ss corner swaps in the high resistor and capacitor files} -body {
    set lines [join [::retina::characterise::model_lines ss [dict get $locked ss] sky130A] \n]
    list [string match *parameters_fet_ss.spice* $lines] [string match *parameters_cap_high.spice* $lines] \
        [string match *parameters_res_high.spice* $lines] [string match *res_high__cap_high.spice* $lines] \
        [string match *cap_nom* $lines] [string match *res_typical* $lines]
} -result {1 1 1 1 0 0}

test characterise-models-2 {the ff corner takes the low files and tt keeps the nominal ones} -body {
    set ff [join [::retina::characterise::model_lines ff [dict get $locked ff] sky130A] \n]
    set tt [join [::retina::characterise::model_lines tt [dict get $locked tt] sky130A] \n]
    list [string match *parameters_cap_low.spice* $ff] [string match *parameters_cap_nom.spice* $tt] \
        [string match *parameters_fet_tt.spice* $tt]
} -result {1 1 1}

test characterise-models-3 {res and cap at different levels fail with the corner's name} -body {
    ::retina::characterise::model_lines odd {process tt vdd 1.8 temp 27 res high cap typ} sky130A
} -returnCodes error -result {corner odd: res high and cap typ: the kit moves both together}

test characterise-models-4 {a process the library lacks fails} -body {
    ::retina::characterise::model_lines odd {process xx vdd 1.8 temp 27 res typ cap typ} sky130A
} -returnCodes error -result {corner odd: the model library has no section 'xx'}

test characterise-models-5 {a kit that is not under PDK_ROOT fails} -body {
    ::retina::characterise::model_lines odd {process tt vdd 1.8 temp 27 res typ cap typ} nokit
} -returnCodes error -match glob -result {corner odd: cannot read the model library */nokit/*}

test characterise-models-6 {the deck holds the corner's temperature, gmin and half its supply on the drains} -body {
    set deck [::retina::characterise::deck ss [dict get $locked ss] sky130A $models]
    list [regexp -line {^\.temp 27$} $deck] [regexp -line {^\.option gmin=1e-15$} $deck] \
        [regexp -line {^vdrainn dn 0 0.81$} $deck] [regexp -line {^vdrainp dp 0 -0.81$} $deck]
} -result {1 1 1 1}

test characterise-models-7 {the plan's models follow the pixel's four, @ references left out} -body {
    set plan [makeFile "devices {A {model sky130_fd_pr__nfet_01v8 w 1} B {model @x.model} C {model sky130_fd_pr__nfet_01v8_lvt}}" extra.tcl]
    ::retina::characterise::models_of [list $plan]
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt}

# SIZES

test characterise-sizes-1 {each model's 2/20 reference comes first, then its drawn sizes without repeats} -body {
    set nfet sky130_fd_pr__nfet_01v8
    ::retina::characterise::sweeps [list $nfet sky130_fd_pr__pfet_01v8] \
        [list [list $nfet 1 6] [list sky130_fd_pr__pfet_01v8 2 16] [list $nfet 2 20] [list $nfet 1 6] [list $nfet 1.0 6.0]]
} -result {{sky130_fd_pr__nfet_01v8 2 20} {sky130_fd_pr__nfet_01v8 1 6} {sky130_fd_pr__pfet_01v8 2 20} {sky130_fd_pr__pfet_01v8 2 16}}

test characterise-sizes-2 {a size of a model that is not swept fails} -body {
    ::retina::characterise::sweeps sky130_fd_pr__nfet_01v8 {{sky130_fd_pr__pfet_01v8 2 16}}
} -returnCodes error -result {size 2/16 names sky130_fd_pr__pfet_01v8, which is not swept}

test characterise-sizes-3 {a garbled size fails} -body {
    ::retina::characterise::sweeps sky130_fd_pr__nfet_01v8 {{sky130_fd_pr__nfet_01v8 2}}
} -returnCodes error -result {size 'sky130_fd_pr__nfet_01v8 2' is not a model, a width and a length}

test characterise-sizes-4 {a size of zero fails} -body {
    ::retina::characterise::sweeps sky130_fd_pr__nfet_01v8 {{sky130_fd_pr__nfet_01v8 0 2}}
} -returnCodes error -result {device size '0/2' is not two positive numbers}

test characterise-sizes-5 {a template's fixed transistor size is swept, @ sizes and capacitors are not} -body {
    set plan [makeFile "devices {A {model sky130_fd_pr__nfet_01v8 w 3 l 7} B {model @x.model w 1 l 1} C {model sky130_fd_pr__nfet_01v8 w @x.w l 2} D {model sky130_fd_pr__cap_mim_m3_1 w 5 l 5}}" fixed.tcl]
    set found [::retina::characterise::sizes_of [list $plan]]
    list [expr {{sky130_fd_pr__nfet_01v8 3 7} in $found}] [expr {{sky130_fd_pr__cap_mim_m3_1 5 5} in $found}] \
        [expr {[llength $found] == [llength [::retina::size::drawn]] + 1}]
} -result {1 0 1}

test characterise-sizes-6 {the tt data hold every drawn size at its own size} -body {
    set data [::retina::devices::load [file join $::root build devices tt.tcl]]
    set missing {}
    foreach size $sizes {
        lassign $size model w l
        if {$w == 2 && $l == 20} continue
        if {[dict get [::retina::devices::view $data $model $w $l] size] eq "reference"} {
            lappend missing $size
        }
    }
    set missing
} -result {}

test characterise-sweeps-1 {retina sweeps keeps the file and its time when the list is unchanged, and rewrites it on a change} -body {
    set output [file join [temporaryDirectory] sweeps.txt]
    file delete $output
    set retina [file join $::root tool retina]
    set plan [makeFile "devices {A {model sky130_fd_pr__nfet_01v8 w 3 l 7}}" sweeps_plan.tcl]
    exec tclsh $retina sweeps $output $plan
    file mtime $output 1000
    exec tclsh $retina sweeps $output $plan
    set kept [file mtime $output]
    makeFile "devices {A {model sky130_fd_pr__nfet_01v8 w 3 l 9}}" sweeps_plan.tcl
    exec tclsh $retina sweeps $output $plan
    set channel [open $output]
    set text [read $channel]
    close $channel
    list $kept [expr {[file mtime $output] > 1000}] [string match {*sky130_fd_pr__nfet_01v8 3 9*} $text] \
        [string match {*sky130_fd_pr__nfet_01v8 3 7*} $text]
} -result {1000 1 1 0}

test characterise-sweeps-2 {a garbled template stops retina sweeps and writes nothing} -body {
    set output [file join [temporaryDirectory] sweeps_garbled.txt]
    file delete $output
    set status [catch {exec tclsh [file join $::root tool retina] sweeps $output \
        [file join $::root tests cases plan_garbled.tcl] 2>@1} message]
    list $status [file exists $output]
} -result {1 0}

# RUN OUTPUT

test characterise-collect-1 {the tt run folder reads} -body {
    lassign [::retina::characterise::collect tt $models $run $sizes] values table
    list [dict exists $values mim_f] [expr {[llength $table] > 200}]
} -result {1 1}

test characterise-collect-2 {a missing sweep fails with the corner's name} -body {
    set folder [broken_run nosweep run.log {set text}]
    file delete [file join $folder sweep.txt]
    ::retina::characterise::collect tt $models $folder $sizes
} -returnCodes error -result {corner tt: ngspice wrote no sweep.txt}

test characterise-collect-3 {an error line in the log fails} -body {
    collect_run [broken_run errorline run.log {
        return "Error: unknown subckt\n$text"
    }]
} -returnCodes error -result {corner tt: ngspice: Error: unknown subckt}

test characterise-collect-4 {a log cut before the end of the deck fails} -body {
    collect_run [broken_run cut run.log {
        regsub -line {^done = .*$} $text {} text
        return $text
    }]
} -returnCodes error -result {corner tt: the run log ends before the deck did}

test characterise-collect-5 {a garbled number in the sweep fails} -body {
    collect_run [broken_run garbled sweep.txt {
        set lines [split $text \n]
        lset lines 5 [string map {e- x-} [lindex $lines 5]]
        join $lines \n
    }]
} -returnCodes error -match glob -result {corner tt: sweep.txt: '*x-*' is not a number}

test characterise-collect-6 {a sweep with a column missing fails} -body {
    collect_run [broken_run narrow sweep.txt {
        set lines {}
        foreach line [split [string trim $text] \n] { lappend lines [lrange $line 0 end-1] }
        join $lines \n
    }]
} -returnCodes error -result "corner tt: sweep.txt has [expr {$columns - 1}] columns, not $columns"

test characterise-collect-7 {a nan printed for a junction fails} -body {
    collect_run [broken_run nan run.log {
        regsub -line {^(j0a_drain\s*=\s*)\S+$} $text {\1nan} text
        return $text
    }]
} -returnCodes error -result {corner tt: ngspice printed 'nan' for j0a_drain}

test characterise-collect-8 {a log without the MiM unit fails in the fits} -body {
    set folder [broken_run nomim run.log {
        regsub -line {^mim_f\s*=.*$} $text {} text
        return $text
    }]
    lassign [::retina::characterise::collect tt $models $folder $sizes] values table
    ::retina::characterise::reduce tt [dict get $locked tt] $models $values $table $sizes
} -returnCodes error -result {corner tt: the run log lacks the MiM unit's capacitance}

test characterise-collect-9 {a log without a p-type gate's capacitance fails in the fits, with or without its source follower} -body {
    set results {}
    foreach key {gate_c gate_f} {
        set folder [broken_run no$key run.log [string map [list KEY $key] {
            regsub -all -line {^KEY\d+\s*=.*$} $text {} text
            return $text
        }]]
        lassign [::retina::characterise::collect tt $models $folder $sizes] values table
        catch {::retina::characterise::reduce tt [dict get $locked tt] $models $values $table $sizes} message
        lappend results [string match "corner tt: the run log lacks ${key}*" $message]
    }
    set results
} -result {1 1}

test characterise-collect-10 {a log without the photodiode's dark current fails in the fits} -body {
    set folder [broken_run nodark run.log {
        regsub -line {^photodiode_dark\s*=.*$} $text {} text
        return $text
    }]
    lassign [::retina::characterise::collect tt $models $folder $sizes] values table
    ::retina::characterise::reduce tt [dict get $locked tt] $models $values $table $sizes
} -returnCodes error -result {corner tt: the run log lacks the photodiode's dark current}

test characterise-collect-11 {a log without a junction near zero bias fails in the fits} -body {
    set folder [broken_run nosaturation run.log {
        regsub -line {^k0a_drain\s*=.*$} $text {} text
        return $text
    }]
    lassign [::retina::characterise::collect tt $models $folder $sizes] values table
    ::retina::characterise::reduce tt [dict get $locked tt] $models $values $table $sizes
} -returnCodes error -result {corner tt: the run log lacks k0a_drain}

test characterise-figures-3 {the saturation current at 10 mV is the reverse current over 1 - exp(-10 mV / UT), by hand from the run log at hot} -body {
    set channel [open [file join $::root build devices run-hot run.log]]
    set text [read $channel]
    close $channel
    set logged {}
    foreach key {k0a_drain k0a_source k0b_drain k0b_source} {
        regexp -line "^$key\\s*=\\s*(\\S+)" $text -> reading
        dict set logged $key $reading
    }
    set ut [expr {8.617333e-5 * (273.15 + 85)}]
    set area_a [expr {[dict get $logged k0b_drain] - [dict get $logged k0b_source]}]
    set area_b [expr {[dict get $logged k0a_drain] - [dict get $logged k0a_source]}]
    set hand [expr {($area_a - $area_b) / 10.0 / (1 - exp(-0.01 / $ut))}]
    set hot [::retina::devices::load [file join $::root build devices hot.tcl]]
    set model [lindex $::retina::characterise::always 0]
    expr {abs([dict get $hot devices $model saturation_per_um2] - $hand) <= 1e-3 * abs($hand)}
} -result 1

# COMMAND

test characterise-command-1 {a corner the limits do not define fails and writes nothing} -body {
    set folder [makeDirectory command]
    set status [catch {exec tclsh [file join $::root tool retina] characterise nocorner $limits $folder 2>@1} message]
    list $status [file exists [file join $folder nocorner.tcl]] [string match "*corner nocorner: not defined*" $message]
} -result {1 0 1}

test characterise-command-2 {without ngspice on the path the corner's run fails by name} -body {
    set folder [makeDirectory noengine]
    set status [catch {exec env PATH=/usr/bin:/bin tclsh [file join $::root tool retina] characterise tt $limits $folder 2>@1} message]
    list $status [file exists [file join $folder tt.tcl]] [string match "*corner tt: ngspice failed*" $message]
} -result {1 0 1}

# FIGURES

test characterise-figures-1 {every corner gives kappa between 0.5 and 0.9 and I0 above zero for each device} -body {
    set odd {}
    foreach corner {tt ss ff hot cold slow_cold} {
        set data [::retina::devices::load [file join $::root build devices $corner.tcl]]
        dict for {model entry} [dict get $data devices] {
            if {[dict get $entry kappa] < 0.5 || [dict get $entry kappa] > 0.9 || [dict get $entry i0] <= 0} {
                lappend odd $corner:$model
            }
        }
    }
    set odd
} -result {}

test characterise-figures-2 {junction leakage at hot is far above its value at tt} -body {
    set hot [::retina::devices::load [file join $::root build devices hot.tcl]]
    set tt [::retina::devices::load [file join $::root build devices tt.tcl]]
    set model sky130_fd_pr__nfet_01v8
    expr {[::retina::devices::leakage $hot $model 1 4] > 100 * [::retina::devices::leakage $tt $model 1 4]}
} -result 1
