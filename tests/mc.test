package require tcltest 2
namespace import -force ::tcltest::*
source [file join $::root tool lib corners.tcl]
source [file join $::root tool lib plan.tcl]
source [file join $::root tool lib sized.tcl]
source [file join $::root tool lib mc.tcl]

set retina [file join $::root tool retina]
set cases [file join $::root tests cases]
set mc_database [file join $cases mc_database.tcl]
set offsets_limits [file join $cases mc_offsets.limits.toml]
set ota_row [lindex [::retina::mc::rows [file join $::root signoff ota.limits.toml]] 0]
set errors_file [makeFile {} mc_stderr.txt]
set runs [makeDirectory mc_runs]

# Runs tool/retina and gives back the exit code, stdout and stderr.
proc run_retina {arguments} {
    set status [catch {exec tclsh $::retina {*}$arguments 2> $::errors_file} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $::errors_file]
    set message [string trim [read $channel]]
    close $channel
    list $code $output $message
}

proc predicted {report database block args} {
    run_retina [list predicted {*}$args --report [file join $::cases $report] [file join $::cases $database] $block]
}

# RATIO AGAINST THE REPORT

proc judge {predicted figure} {
    ::retina::mc::against_report ota [list $::ota_row] \
        [dict create mismatch [dict create ota [dict create offset_mc $predicted]]] database \
        [dict create spec.offset_mc $figure] report
}

test mc-predicted-1 {7.49 against 10 lies under 0.75 and is named} -body {
    lindex [judge 7.49 10] 1
} -result offset_mc

test mc-predicted-2 {7.4999 against 10 still lies under 0.75} -body {
    lindex [judge 7.4999 10] 1
} -result offset_mc

test mc-predicted-3 {7.5 against 10 is exactly 0.75 and passes} -body {
    lassign [judge 7.5 10] lines under
    list $under [lindex $lines 0]
} -result {{} {ota offset_mc: predicted 7.5 mV against 10 mV from 40 samples, ratio 0.7500 (at least 0.75)}}

test mc-predicted-4 {7.5001 against 10 passes} -body {
    lindex [judge 7.5001 10] 1
} -result {}

test mc-predicted-5 {a figure of 0 gives no ratio and fails} -body {
    judge 6.52 0
} -returnCodes error -result {report: spec.offset_mc: the figure 0 is not positive, so the prediction has no ratio to it}

test mc-predicted-6 {the printed ratio matches 6.52 / 5.741183 = 1.1357 worked by hand} -body {
    lassign [predicted mc_report mc_database.tcl ota] code output
    regexp {ratio (\S+) } $output -> ratio
    list $code $ratio
} -result {0 1.1357}

test mc-predicted-7 {all three blocks pass against the stored figures} -body {
    set codes {}
    foreach block {ota lpf rectifier} {
        lappend codes [lindex [predicted mc_report mc_database.tcl $block] 0]
    }
    set codes
} -result {0 0 0}

# TWO ROWS

test mc-predicted-8 {the lower row under its figure is the one named} -body {
    lassign [predicted mc_report_low_under mc_database.tcl offsets --limits $offsets_limits] code output message
    list $code [llength [split $output \n]] $message
} -result {1 2 {retina predicted: offsets: the prediction lies under 0.75 of the report's figure for offset_low_mc}}

test mc-predicted-9 {the upper row under its figure is the one named} -body {
    lassign [predicted mc_report_high_under mc_database.tcl offsets --limits $offsets_limits] code output message
    list $code [llength [split $output \n]] $message
} -result {1 2 {retina predicted: offsets: the prediction lies under 0.75 of the report's figure for offset_high_mc}}

# MISSING AND GARBLED INPUT

test mc-predicted-10 {a folder without report.json fails} -body {
    lassign [predicted mc_missing mc_database.tcl ota] code output message
    list $code [string match {*mc_missing/report.json: no signoff report*} $message]
} -result {1 1}

test mc-predicted-11 {a report without the row's figure fails} -body {
    lassign [predicted mc_report_no_figure mc_database.tcl ota] code output message
    list $code [string match {*the report holds no figure spec.offset_mc} $message]
} -result {1 1}

test mc-predicted-12 {figures that are text, nan or null fail} -body {
    set found {}
    foreach block {ota lpf rectifier} {
        lassign [predicted mc_report_garbled mc_database.tcl $block] code output message
        regexp {is '([^']*)', not a number$} $message -> value
        lappend found $code $value
    }
    set found
} -result {1 {5.74 mV} 1 nan 1 null}

test mc-predicted-13 {a bare NaN as Python writes it fails} -body {
    lassign [predicted mc_report_nan mc_database.tcl ota] code output message
    list $code [string match {*the report does not parse as JSON} $message]
} -result {1 1}

test mc-predicted-14 {a block without its row in the mismatch section fails} -body {
    lassign [predicted mc_report mc_database_no_row.tcl lpf] code output message
    list $code [string match {*holds no prediction for lpf row tau_matching} $message]
} -result {1 1}

test mc-predicted-15 {a database without a mismatch section fails} -body {
    lassign [predicted mc_report mc_database_no_mismatch.tcl ota] code output message
    list $code [string match {*the design database has no mismatch section} $message]
} -result {1 1}

test mc-predicted-16 {a prediction of nan fails} -body {
    lassign [predicted mc_report mc_database_garbled.tcl rectifier] code output message
    list $code [string match {*prediction 'nan' for rectifier row symmetry_mc is not a number} $message]
} -result {1 1}

test mc-predicted-17 {a missing database fails} -body {
    lassign [predicted mc_report mc_no_database.tcl ota] code output message
    list $code [string match {*cannot read the design database*} $message]
} -result {1 1}

test mc-number-1 {plain decimals and exponents are numbers, nan, inf, hex and 1e999 are not} -body {
    lmap value {5.794267 -2.3898 1e-05 .5 nan inf Inf 0x10 1e999 {} 5.7x} {::retina::mc::finite $value}
} -result {1 1 1 1 0 0 0 0 0 0 0}

# MISMATCH RUNS

# A stand-in signoff that keeps its arguments beside itself, prints the
# given lines and exits with the given code.
proc stand_in {lines code} {
    set folder [makeDirectory mc_bin]
    file delete [file join $folder arguments]
    set text "#!/bin/sh\necho \"\$@\" > \"\$(dirname \"\$0\")/arguments\"\ncat <<'END'\n[join $lines \n]\nEND\nexit $code\n"
    set script [makeFile $text signoff $folder]
    file attributes $script -permissions 0755
    return $folder
}

# Runs retina mc with the stand-in first on PATH
proc run_mc {folder database args} {
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    try {
        run_retina [list mc --output $::runs [file join $::cases $database] {*}$args]
    } finally {
        set ::env(PATH) $saved
    }
}

proc arguments {folder} {
    set path [file join $folder arguments]
    if {![file exists $path]} {
        return "not run"
    }
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

set symmetry_line {row symmetry_mc, met: 5.75 % (at most 15) at tt input_na=1.0, 3sigma of 300 samples; 300 values from -4.1 to 5.75}

test mc-run-1 {a met row prints its figure and the ratio 6.9 / 5.75 = 1.2 worked by hand} -body {
    set folder [stand_in [list "dc tt input_na=1.0: asymmetry_pct=0.41" $symmetry_line "Not a sign-off."] 0]
    lassign [run_mc $folder mc_database.tcl rectifier] code output message
    list $code $output [arguments $folder]
} -result {0 {rectifier symmetry_mc: 5.75 % from 300 samples (at most 15, met), predicted 6.9 %, ratio 1.2000 (mean less and plus 3 sigma: -4.1 to 5.75)} {sim signoff/rectifier.toml dc --samples 300 --at input_na=1.0}}

test mc-run-2 {the run's output is kept in BLOCK-ROW.txt} -body {
    file delete [file join $runs rectifier-symmetry_mc.txt]
    set folder [stand_in [list $symmetry_line] 0]
    run_mc $folder mc_database.tcl rectifier
    set channel [open [file join $runs rectifier-symmetry_mc.txt]]
    set text [string trim [read $channel]]
    close $channel
    set text
} -result $symmetry_line

test mc-run-3 {the ota row runs at its common mode and lpf without --at} -body {
    set folder [stand_in [list {row offset_mc, met: 5.9 mV (at most 10) at tt common_mode=0.7, 3sigma of 300 samples}] 0]
    run_mc $folder mc_database.tcl ota
    set ota [arguments $folder]
    set folder [stand_in [list {row tau_matching, met: 0.0361 (at most 0.05) at tt, sigma/mean of 300 samples}] 0]
    lassign [run_mc $folder mc_database.tcl lpf] code output
    list $ota [arguments $folder] $code $output
} -result {{sim signoff/ota.toml dc --samples 300 --at common_mode=0.7} {sim signoff/lpf.toml tau --samples 300} 0 {lpf tau_matching: 0.0361 from 300 samples (at most 0.05, met), predicted 0.0357, ratio 0.9889}}

test mc-run-4 {a non-zero exit fails even with a met row line} -body {
    set folder [stand_in [list $symmetry_line] 1]
    lassign [run_mc $folder mc_database.tcl rectifier] code output message
    list $code [string match {*ratio 1.2000 *} $output] [split $message \n]
} -result [list 1 1 [list "retina mc: rectifier symmetry_mc: signoff sim exits 1 (see [file join $runs rectifier-symmetry_mc.txt])" "retina mc: failed runs for rectifier symmetry_mc"]]

test mc-run-5 {a non-zero exit without the row line fails} -body {
    set folder [stand_in [list "dc tt mismatch: 1 of 300 runs failed: ngspice error"] 2]
    lassign [run_mc $folder mc_database.tcl rectifier] code output message
    list $code $output [string match {*signoff sim exits 2 and prints 0 lines for row symmetry_mc, not 1*} $message]
} -result {1 {} 1}

test mc-run-6 {output without the row line fails} -body {
    set folder [stand_in [list "row symmetry, met: 0.41 % (at most 5) at tt input_na=1.0"] 0]
    lassign [run_mc $folder mc_database.tcl rectifier] code output message
    list $code $output [string match {*signoff sim prints 0 lines for row symmetry_mc, not 1*} $message]
} -result {1 {} 1}

test mc-run-7 {a garbled value on the row line fails} -body {
    set folder [stand_in [list {row symmetry_mc, met: 5.7x5 % (at most 15) at tt input_na=1.0}] 0]
    lassign [run_mc $folder mc_database.tcl rectifier] code output message
    list $code $output [string match {*prints 'met: 5.7x5 %*no figure*} $message]
} -result {1 {} 1}

test mc-run-8 {a row that signoff could not measure fails} -body {
    set folder [stand_in [list {row symmetry_mc, not measured: 3 of 300 runs failed}] 0]
    lassign [run_mc $folder mc_database.tcl rectifier] code output message
    list $code [string match {*prints 'not measured: 3 of 300 runs failed' for row symmetry_mc*} $message]
} -result {1 1}

test mc-run-9 {6.9 against 7.51 lies under 0.92, is marked and exits 1} -body {
    set folder [stand_in [list {row symmetry_mc, met: 7.51 % (at most 15) at tt input_na=1.0, 3sigma of 300 samples}] 0]
    lassign [run_mc $folder mc_database.tcl rectifier] code output message
    list $code $output $message
} -result {1 {rectifier symmetry_mc: 7.51 % from 300 samples (at most 15, met), predicted 6.9 %, ratio 0.9188 under 0.92} {retina mc: prediction under 0.92 of the 300-sample figure for rectifier symmetry_mc}}

test mc-run-10 {a missing prediction fails before any run} -body {
    set folder [stand_in [list $symmetry_line] 0]
    lassign [run_mc $folder mc_database_no_row.tcl lpf] code output message
    list $code [arguments $folder] [string match {*holds no prediction for lpf row tau_matching} $message]
} -result {1 {not run} 1}

test mc-run-11 {a missed row is printed as missed and fails} -body {
    set folder [stand_in [list {row symmetry_mc, missed: 16.2 % (at most 15) at tt input_na=1.0, 3sigma of 300 samples}] 1]
    lrange [run_mc $folder mc_database.tcl rectifier] 0 1
} -result {1 {rectifier symmetry_mc: 16.2 % from 300 samples (at most 15, missed), predicted 6.9 %, ratio 0.4259 under 0.92}}

test mc-run-12 {two blocks run in turn} -body {
    set folder [stand_in [list {row offset_mc, met: 5.9 mV (at most 10) at tt} $symmetry_line] 0]
    lassign [run_mc $folder mc_database.tcl ota rectifier] code output
    list $code [llength [split $output \n]]
} -result {0 2}
