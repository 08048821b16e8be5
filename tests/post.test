package require tcltest 2
namespace import -force ::tcltest::*
source [file join $::root tool lib plan.tcl]
source [file join $::root tool lib sized.tcl]
source [file join $::root tool lib post.tcl]

set retina [file join $::root tool retina]
set pixel_database [file join $::root build sizing ab_pixel.tcl]
set two_predictions {predictions {tt {gm {1e-9 2e-9}}}}

# Runs retina post gm under env and gives back the exit code and the output.
proc run_post {settings} {
    set status [catch {exec env {*}$settings tclsh $::retina post gm $::pixel_database 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code $output
}

proc error_lines {output} {
    lsearch -all -inline -regexp [split $output \n] {^error_pct = }
}

# FIGURES

test post-gm-1 {1.1 and 1.8 against 1 and 2 nS are 10% off each} -body {
    ::retina::post::gm_lines "gm_ns = 1.1\ngm_ns = 1.8\n" $two_predictions tt
} -result {{predicted_ns = 1} {signed_error_pct = 10} {error_pct = 10} {predicted_ns = 2} {signed_error_pct = -10} {error_pct = 10}}

test post-gm-2 {the same values in the other order keep their signs} -body {
    ::retina::post::gm_lines "gm_ns = 1.8\ngm_ns = 1.1\n" {predictions {tt {gm {2e-9 1e-9}}}} tt
} -result {{predicted_ns = 2} {signed_error_pct = -10} {error_pct = 10} {predicted_ns = 1} {signed_error_pct = 10} {error_pct = 10}}

test post-gm-3 {1.25 against 1 nS is exactly 25%} -body {
    lindex [::retina::post::gm_lines "gm_ns = 1.25\n" {predictions {tt {gm 1e-9}}} tt] end
} -result {error_pct = 25}

test post-gm-4 {1.2501 against 1 nS lies above 25%} -body {
    regexp {^error_pct = (\S+)$} [lindex [::retina::post::gm_lines "gm_ns = 1.2501\n" {predictions {tt {gm 1e-9}}} tt] end] -> value
    expr {$value > 25}
} -result 1

test post-gm-5 {log lines with ngspice spacing are read} -body {
    ::retina::post::printed "  gm_ns               =  1.100000e+00\nother = 2\n" gm_ns
} -result 1.100000e+00

# TIME CONSTANT

set three_taus {predictions {tt {tau_ms {10 1 0.5}}}}

test post-tau-1 {long, nominal and short against their predictions, both signs} -body {
    ::retina::post::tau_lines "long_ms = 11\nnominal_ms = 0.9\nshort_ms = 0.5\n" $three_taus tt
} -result {{predicted_long_ms = 10} {signed_error_pct = 10} {error_pct = 10} {predicted_nominal_ms = 1} {signed_error_pct = -10} {error_pct = 10} {predicted_short_ms = 0.5} {signed_error_pct = 0} {error_pct = 0}}

test post-tau-2 {the log's order does not matter, each name meets its own prediction} -body {
    ::retina::post::tau_lines "short_ms = 0.55\nnominal_ms = 1.1\nlong_ms = 9\n" $three_taus tt
} -result {{predicted_long_ms = 10} {signed_error_pct = -10} {error_pct = 10} {predicted_nominal_ms = 1} {signed_error_pct = 10} {error_pct = 10} {predicted_short_ms = 0.5} {signed_error_pct = 10} {error_pct = 10}}

test post-tau-3 {12.5 ms against 10 ms is exactly 25%, and 12.5001 ms lies past it} -body {
    set at [lindex [::retina::post::tau_lines "long_ms = 12.5\nnominal_ms = 1\nshort_ms = 0.5\n" $three_taus tt] 2]
    set past [lindex [::retina::post::tau_lines "long_ms = 12.5001\nnominal_ms = 1\nshort_ms = 0.5\n" $three_taus tt] 2]
    regexp {= (\S+)$} $past -> value
    list $at [expr {$value > 25}]
} -result {{error_pct = 25} 1}

test post-tau-4 {7.4999 ms against 10 ms lies past 25% below} -body {
    set line [lindex [::retina::post::tau_lines "long_ms = 7.4999\nnominal_ms = 1\nshort_ms = 0.5\n" $three_taus tt] 2]
    regexp {= (\S+)$} $line -> value
    expr {$value > 25}
} -result 1

test post-tau-5 {a log without short_ms fails} -body {
    ::retina::post::tau_lines "long_ms = 11\nnominal_ms = 0.9\n" $three_taus tt
} -returnCodes error -result {the log prints 0 values of short_ms, not 1}

test post-tau-6 {a log with two nominal_ms values fails} -body {
    ::retina::post::tau_lines "long_ms = 11\nnominal_ms = 0.9\nnominal_ms = 1\nshort_ms = 0.5\n" $three_taus tt
} -returnCodes error -result {the log prints 2 values of nominal_ms, not 1}

test post-tau-7 {a corner without a tau prediction fails} -body {
    ::retina::post::tau_lines "long_ms = 11\nnominal_ms = 0.9\nshort_ms = 0.5\n" {predictions {tt {gm {1 2 3}}}} tt
} -returnCodes error -result {the design database holds no tau prediction for corner 'tt'}

test post-tau-8 {two predictions for three settings fail} -body {
    ::retina::post::tau_lines "long_ms = 11\nnominal_ms = 0.9\nshort_ms = 0.5\n" {predictions {tt {tau_ms {10 1}}}} tt
} -returnCodes error -result {the design database holds 2 tau predictions for corner tt, not 3}

test post-tau-9 {short_ms printed as nan fails} -body {
    ::retina::post::tau_lines "long_ms = 11\nnominal_ms = 0.9\nshort_ms = nan\n" $three_taus tt
} -returnCodes error -result {the log prints 'nan' for short_ms}

# BAD LOGS AND DATABASES

test post-bad-1 {a log without gm_ns fails} -body {
    ::retina::post::gm_lines "gm_ps = 1.1\n" $two_predictions tt
} -returnCodes error -result {the log prints no gm_ns}

test post-bad-2 {three values against two predictions fail} -body {
    ::retina::post::gm_lines "gm_ns = 1.1\ngm_ns = 1.8\ngm_ns = 2.0\n" $two_predictions tt
} -returnCodes error -result {the log prints 3 gm_ns values for 2 predicted settings}

test post-bad-3 {a corner missing from the database fails} -body {
    ::retina::post::gm_lines "gm_ns = 1.1\ngm_ns = 1.8\n" $two_predictions ss
} -returnCodes error -result {the design database holds no gm prediction for corner 'ss'}

test post-bad-4 {a prediction of 0 fails} -body {
    ::retina::post::gm_lines "gm_ns = 1.1\ngm_ns = 1.8\n" {predictions {tt {gm {1e-9 0}}}} tt
} -returnCodes error -result {the gm prediction '0' at corner tt is not a positive number}

test post-bad-5 {gm_ns printed as nan fails} -body {
    ::retina::post::gm_lines "gm_ns = 1.1\ngm_ns = nan\n" $two_predictions tt
} -returnCodes error -result {the log prints 'nan' for gm_ns}

test post-bad-6 {gm_ns printed as inf fails} -body {
    ::retina::post::gm_lines "gm_ns = 1.1\ngm_ns = inf\n" $two_predictions tt
} -returnCodes error -result {the log prints 'inf' for gm_ns}

# COMMAND

set signoff_folder [makeDirectory post_signoff]
makeFile "gm_ns = 0.0712\ngm_ns = 0.988\ngm_ns = 1.62" run.log $signoff_folder
set empty_folder [makeDirectory post_empty]

test post-command-1 {the tt run log gives three error_pct lines} -body {
    lassign [run_post [list SIGNOFF_DIR=$signoff_folder SIGNOFF_CORNER=tt]] code output
    list $code [llength [error_lines $output]]
} -result {0 3}

test post-command-2 {an unset SIGNOFF_DIR exits 1} -body {
    lassign [run_post [list -u SIGNOFF_DIR SIGNOFF_CORNER=tt]] code output
    list $code $output
} -result {1 {retina post: SIGNOFF_DIR is not set (the post script runs under signoff)}}

test post-command-3 {a folder without run.log exits 1} -body {
    lassign [run_post [list SIGNOFF_DIR=$empty_folder SIGNOFF_CORNER=tt]] code output
    list $code [string match {*post_empty/run.log: no run log} $output]
} -result {1 1}

test post-command-5 {the tau script on a tt log gives three error_pct lines} -body {
    set folder [makeDirectory post_tau]
    makeFile "long_ms = 14.1\nnominal_ms = 1.01\nshort_ms = 0.61" run.log $folder
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt tclsh $::retina post tau $::pixel_database 2>@1} output]
    list $status [llength [error_lines $output]]
} -result {0 3}

test post-command-6 {the tau script on a gm log exits 1} -body {
    set status [catch {exec env SIGNOFF_DIR=$signoff_folder SIGNOFF_CORNER=tt tclsh $::retina post tau $::pixel_database 2>@1} output]
    list $status [string match {*the log prints 0 values of long_ms, not 1*} $output]
} -result {1 1}

test post-command-4 {the corner nocorner exits 1} -body {
    lassign [run_post [list SIGNOFF_DIR=$signoff_folder SIGNOFF_CORNER=nocorner]] code output
    list $code $output
} -result {1 {retina post: the design database holds no gm prediction for corner 'nocorner'}}
