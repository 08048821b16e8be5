package require tcltest 2
namespace import -force ::tcltest::*
foreach library {plan corners fit characterise sized devices} {
    source [file join $::root tool lib $library.tcl]
}

set limits [file join $::root signoff ab_pair.limits.toml]
set locked [::retina::corners::read $limits]
set run [file join $::root build devices run-tt]
set models [::retina::characterise::models_of [list [file join $::root plan ota.tcl]]]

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

# RUN OUTPUT

test characterise-collect-1 {the tt run folder reads} -body {
    lassign [::retina::characterise::collect tt $models $run] values table
    list [dict exists $values mim_f] [expr {[llength $table] > 200}]
} -result {1 1}

test characterise-collect-2 {a missing sweep fails with the corner's name} -body {
    set folder [broken_run nosweep run.log {set text}]
    file delete [file join $folder sweep.txt]
    ::retina::characterise::collect tt $models $folder
} -returnCodes error -result {corner tt: ngspice wrote no sweep.txt}

test characterise-collect-3 {an error line in the log fails} -body {
    ::retina::characterise::collect tt $models [broken_run errorline run.log {
        return "Error: unknown subckt\n$text"
    }]
} -returnCodes error -result {corner tt: ngspice: Error: unknown subckt}

test characterise-collect-4 {a log cut before the end of the deck fails} -body {
    ::retina::characterise::collect tt $models [broken_run cut run.log {
        regsub -line {^done = .*$} $text {} text
        return $text
    }]
} -returnCodes error -result {corner tt: the run log ends before the deck did}

test characterise-collect-5 {a garbled number in the sweep fails} -body {
    ::retina::characterise::collect tt $models [broken_run garbled sweep.txt {
        set lines [split $text \n]
        lset lines 5 [string map {e- x-} [lindex $lines 5]]
        join $lines \n
    }]
} -returnCodes error -match glob -result {corner tt: sweep.txt: '*x-*' is not a number}

test characterise-collect-6 {a sweep with a column missing fails} -body {
    ::retina::characterise::collect tt $models [broken_run narrow sweep.txt {
        set lines {}
        foreach line [split [string trim $text] \n] { lappend lines [lrange $line 0 end-1] }
        join $lines \n
    }]
} -returnCodes error -match glob -result {corner tt: sweep.txt has 24 columns, not 25}

test characterise-collect-7 {a nan printed for a junction fails} -body {
    ::retina::characterise::collect tt $models [broken_run nan run.log {
        regsub -line {^(j0a_drain\s*=\s*)\S+$} $text {\1nan} text
        return $text
    }]
} -returnCodes error -result {corner tt: ngspice printed 'nan' for j0a_drain}

test characterise-collect-8 {a log without the MiM unit fails in the fits} -body {
    set folder [broken_run nomim run.log {
        regsub -line {^mim_f\s*=.*$} $text {} text
        return $text
    }]
    lassign [::retina::characterise::collect tt $models $folder] values table
    ::retina::characterise::reduce tt [dict get $locked tt] $models $values $table
} -returnCodes error -result {corner tt: the run log lacks the MiM unit's capacitance}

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
