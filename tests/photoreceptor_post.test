package require tcltest 2
namespace import -force ::tcltest::*
source [file join $::root tool lib plan.tcl]
source [file join $::root tool lib sized.tcl]
source [file join $::root tool lib post.tcl]

set retina [file join $::root tool retina]
set pixel_database [file join $::root build sizing ab_pixel.tcl]
set unit_gain {predictions {tt {photoreceptor {gain 1.0}}}}

# Amplitude in mV that a gain in V per unit of ln gives at 10% contrast.
proc swing_amplitude {gain} {
    expr {$gain * 0.5 * log(1.1 / 0.9) * 1e3}
}

proc swing_log {gain} {
    format "contrast = 0.1\namplitude_mv = %.12g\n" [swing_amplitude $gain]
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    error "no $name in '$lines'"
}

# SWING

test photoreceptor-swing-1 {a gain of 1.2501 against 1 V lies just past 25% above} -body {
    set lines [::retina::post::photoreceptor_swing_lines [swing_log 1.2501] $unit_gain tt]
    list [expr {[figure $lines gain_error_pct] > 25}] [expr {[figure $lines signed_gain_error_pct] > 0}] \
        [format %.4f [figure $lines measured_gain]]
} -result {1 1 1.2501}

test photoreceptor-swing-2 {a gain of 0.7499 against 1 V lies just past 25% below} -body {
    set lines [::retina::post::photoreceptor_swing_lines [swing_log 0.7499] $unit_gain tt]
    list [expr {[figure $lines gain_error_pct] > 25}] [expr {[figure $lines signed_gain_error_pct] < 0}] \
        [format %.4f [figure $lines measured_gain]]
} -result {1 1 0.7499}

test photoreceptor-swing-3 {gains of 1.2499 and 0.7501 lie inside 25%} -body {
    list [expr {[figure [::retina::post::photoreceptor_swing_lines [swing_log 1.2499] $unit_gain tt] gain_error_pct] < 25}] \
        [expr {[figure [::retina::post::photoreceptor_swing_lines [swing_log 0.7501] $unit_gain tt] gain_error_pct] < 25}]
} -result {1 1}

test photoreceptor-swing-4 {the amplitude of ln(photocurrent) is atanh of the contrast, 100.335 mV a volt at 10%} -body {
    format %.3f [swing_amplitude 1.0]
} -result 100.335

test photoreceptor-swing-5 {a corner missing from the database fails} -body {
    ::retina::post::photoreceptor_swing_lines [swing_log 1.0] $unit_gain hot
} -returnCodes error -result {the design database holds no photoreceptor gain prediction for corner 'hot'}

test photoreceptor-swing-6 {a database with predictions but no photoreceptor fails} -body {
    ::retina::post::photoreceptor_swing_lines [swing_log 1.0] {predictions {tt {gm 1e-9}}} tt
} -returnCodes error -result {the design database holds no photoreceptor gain prediction for corner 'tt'}

test photoreceptor-swing-7b {an infinite gain prediction fails} -body {
    ::retina::post::photoreceptor_swing_lines [swing_log 1.0] {predictions {tt {photoreceptor {gain Inf}}}} tt
} -returnCodes error -result {the gain prediction 'Inf' at corner tt is not a positive number}

test photoreceptor-swing-7 {a gain prediction of 0 fails} -body {
    ::retina::post::photoreceptor_swing_lines [swing_log 1.0] {predictions {tt {photoreceptor {gain 0}}}} tt
} -returnCodes error -result {the gain prediction '0' at corner tt is not a positive number}

test photoreceptor-swing-8 {a log without the contrast fails} -body {
    ::retina::post::photoreceptor_swing_lines "amplitude_mv = 78\n" $unit_gain tt
} -returnCodes error -result {the log prints 0 values of contrast, not 1}

test photoreceptor-swing-9 {an amplitude printed as nan fails} -body {
    ::retina::post::photoreceptor_swing_lines "contrast = 0.1\namplitude_mv = nan\n" $unit_gain tt
} -returnCodes error -result {the log prints 'nan' for amplitude_mv}

test photoreceptor-swing-10 {a contrast of 1 fails} -body {
    ::retina::post::photoreceptor_swing_lines "contrast = 1\namplitude_mv = 78\n" $unit_gain tt
} -returnCodes error -result {the contrast 1 does not lie between 0 and 1}

# Runs retina post with a database under env; gives the exit code and output.
proc run_swing {settings database} {
    set status [catch {exec env {*}$settings tclsh $::retina post photoreceptor_swing $database 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code $output
}

set swing_folder [makeDirectory photoreceptor_swing]
makeFile [swing_log 0.8] run.log $swing_folder
set swing_empty [makeDirectory photoreceptor_swing_empty]

test photoreceptor-swing-command-1 {the built database at tt gives one gain_error_pct} -body {
    lassign [run_swing [list SIGNOFF_DIR=$swing_folder SIGNOFF_CORNER=tt] $::pixel_database] code output
    list $code [llength [lsearch -all -regexp [split $output \n] {^gain_error_pct = }]]
} -result {0 1}

test photoreceptor-swing-command-2 {a folder without run.log exits 1} -body {
    lassign [run_swing [list SIGNOFF_DIR=$swing_empty SIGNOFF_CORNER=tt] $::pixel_database] code output
    list $code [string match {*photoreceptor_swing_empty/run.log: no run log} $output]
} -result {1 1}

test photoreceptor-swing-command-3 {a missing database exits 1} -body {
    lassign [run_swing [list SIGNOFF_DIR=$swing_folder SIGNOFF_CORNER=tt] [file join [temporaryDirectory] nodatabase.tcl]] code output
    list $code [string match {*nodatabase.tcl: cannot read the design database*} $output]
} -result {1 1}

test photoreceptor-swing-command-4 {the corner nocorner exits 1} -body {
    run_swing [list SIGNOFF_DIR=$swing_folder SIGNOFF_CORNER=nocorner] $::pixel_database
} -result {1 {retina post: the design database holds no photoreceptor gain prediction for corner 'nocorner'}}

# ADAPTATION
# A made-up run on the bench's schedule: every event a jump that decays
# exponentially, each with its own size and time constant in ms. The
# power-up starts at 1 V; a jump of 0 holds the step for good.
set schedule {dim_step 150 move 230 bright_step 330 up 410 down 610}
set adapt_log "dim_step_ms = 150\nmove_ms = 230\nbright_step_ms = 330\nup_ms = 410\ndown_ms = 610\n"

proc adapt_rows {args} {
    set events [dict merge {
        power {0 1.0 8} dim_step {150 0.009 6} move {230 0.18 8}
        bright_step {330 0.007 4} up {410 1.0 8} down {610 -1.0 6}
    } $args]
    set rows {}
    for {set step 0} {$step <= 16200} {incr step} {
        set ms [expr {$step * 0.05}]
        set value 0.0
        dict for {name event} $events {
            lassign $event at jump tau
            if {$ms < $at} continue
            set value [expr {$value + ($tau eq "held" ? $jump : $jump * exp(-($ms - $at) / $tau))}]
        }
        lappend rows [list [expr {$ms * 1e-3}] $value]
    }
    return $rows
}

proc adapt_figures {rows} {
    set schedule {}
    dict for {name ms} $::schedule {
        dict set schedule $name [expr {$ms * 1e-3}]
    }
    set figures {}
    foreach line [::retina::post::photoreceptor_adapt_lines $rows $schedule] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    return $figures
}

proc near {value reference fraction} {
    expr {abs($value - $reference) <= $fraction * abs($reference)}
}

test photoreceptor-adapt-1 {6 ms dim and 4 ms bright give a light ratio of 1.5} -body {
    set figures [adapt_figures [adapt_rows dim_step {150 0.009 6} bright_step {330 0.007 4}]]
    list [near [dict get $figures tau_dim_ms] 6 0.01] [near [dict get $figures tau_bright_ms] 4 0.01] \
        [near [dict get $figures light_ratio] 1.5 0.01]
} -result {1 1 1}

test photoreceptor-adapt-2 {4 ms dim and 6 ms bright give the same ratio} -body {
    set figures [adapt_figures [adapt_rows dim_step {150 0.009 4} bright_step {330 0.007 6}]]
    list [near [dict get $figures tau_dim_ms] 4 0.01] [near [dict get $figures tau_bright_ms] 6 0.01] \
        [near [dict get $figures light_ratio] 1.5 0.01]
} -result {1 1 1}

test photoreceptor-adapt-3 {6.1 ms against 3 ms lies past a ratio of 2} -body {
    set figures [adapt_figures [adapt_rows dim_step {150 0.009 6.1} bright_step {330 0.007 3}]]
    expr {[dict get $figures light_ratio] > 2}
} -result 1

test photoreceptor-adapt-3b {6.1 ms at 1 nA against 3 ms at 100 pA lies past a ratio of 2 too} -body {
    set figures [adapt_figures [adapt_rows dim_step {150 0.009 3} bright_step {330 0.007 6.1}]]
    expr {[dict get $figures light_ratio] > 2}
} -result 1

test photoreceptor-adapt-4 {a slower step up sets the recovery: 10 ms up, 5 ms down} -body {
    set figures [adapt_figures [adapt_rows up {410 1.0 10} down {610 -1.0 5}]]
    set settle [expr {10 * log(100)}]
    list [near [dict get $figures recovery_ms] $settle 0.003] [near [dict get $figures recovery_up_ms] $settle 0.003] \
        [near [dict get $figures recovery_down_ms] [expr {$settle / 2}] 0.005]
} -result {1 1 1}

test photoreceptor-adapt-5 {a slower step down sets the recovery: 5 ms up, 10 ms down} -body {
    set figures [adapt_figures [adapt_rows up {410 1.0 5} down {610 -1.0 10}]]
    set settle [expr {10 * log(100)}]
    list [near [dict get $figures recovery_ms] $settle 0.003] [near [dict get $figures recovery_down_ms] $settle 0.003]
} -result {1 1}

test photoreceptor-adapt-6 {a step down that settles after 100.5 ms lies past 100 ms} -body {
    set figures [adapt_figures [adapt_rows down [list 610 -1.0 [expr {100.5 / log(100)}]]]]
    expr {[dict get $figures recovery_ms] > 100}
} -result 1

test photoreceptor-adapt-6b {a step up that settles after 100.5 ms lies past 100 ms} -body {
    set figures [adapt_figures [adapt_rows up [list 410 1.0 [expr {100.5 / log(100)}]]]]
    expr {[dict get $figures recovery_ms] > 100}
} -result 1

test photoreceptor-adapt-7 {the power-up settles within 10 mV after 8 ms ln 100} -body {
    near [dict get [adapt_figures [adapt_rows]] startup_ms] [expr {8 * log(100)}] 0.003
} -result 1

test photoreceptor-adapt-8 {a dim step that never decays fails} -body {
    adapt_figures [adapt_rows dim_step {150 0.009 held}]
} -returnCodes error -match glob -result {the dim step does not decay: *}

test photoreceptor-adapt-9 {a bright step that decays by only a half fails} -body {
    adapt_figures [adapt_rows bright_step {330 0.0035 4} bright_held {330 0.0035 held}]
} -returnCodes error -match glob -result {the bright step does not decay: *}

test photoreceptor-adapt-10 {a step up that decays with 60 ms is still moving when the step down comes, and fails} -body {
    adapt_figures [adapt_rows up {410 1.0 60}]
} -returnCodes error -result {the tenfold step up still moves by 14.1 mV over the last tenth of its window}

test photoreceptor-adapt-11 {a 50 mV glitch 10 ms before the step down fails} -body {
    adapt_figures [adapt_rows glitch {600 0.05 0.5}]
} -returnCodes error -result {the tenfold step up does not settle within 10 mV before 609.95 ms}

test photoreceptor-adapt-12 {a waveform that ends before the step down fails} -body {
    adapt_figures [lrange [adapt_rows] 0 9000]
} -returnCodes error -result {the waveform ends at 450 ms, before the step down}

test photoreceptor-adapt-13 {a dim step that decays with 25 ms still moves at the end of its 80 ms window, and fails} -body {
    adapt_figures [adapt_rows dim_step {150 0.009 25}]
} -returnCodes error -result {the dim step still moves by 1.61% of its peak over the last tenth of its window}

# FILES AND SCHEDULE

test photoreceptor-adapt-file-1 {a missing waveform fails} -body {
    ::retina::post::waveform [file join [temporaryDirectory] nowave.txt]
} -returnCodes error -match glob -result {*nowave.txt: no waveform}

test photoreceptor-adapt-file-2 {a value written as nan fails} -body {
    ::retina::post::waveform [file join $::root tests cases photoreceptor_adapt_nan.txt]
} -returnCodes error -match glob -result {*photoreceptor_adapt_nan.txt: 'nan' is not a number}

test photoreceptor-adapt-file-3 {a line without its value fails} -body {
    ::retina::post::waveform [file join $::root tests cases photoreceptor_adapt_short_line.txt]
} -returnCodes error -match glob -result {*photoreceptor_adapt_short_line.txt: the line '*' does not hold a time and a value}

test photoreceptor-adapt-file-4 {times that go back fail} -body {
    ::retina::post::waveform [makeFile "0 0\n2e-5 1e-3\n1e-5 2e-3\n" backwards.txt]
} -returnCodes error -match glob -result {*backwards.txt: time 1e-05 does not follow 2e-05}

test photoreceptor-adapt-schedule-1 {the schedule in the log is read in seconds} -body {
    ::retina::post::adapt_schedule $::adapt_log
} -result {dim_step 0.15 move 0.23 bright_step 0.33 up 0.41 down 0.61}

test photoreceptor-adapt-schedule-2 {a log without down_ms fails} -body {
    ::retina::post::adapt_schedule [string map {"down_ms = 610\n" ""} $::adapt_log]
} -returnCodes error -result {the log prints 0 values of down_ms, not 1}

test photoreceptor-adapt-schedule-3 {a step up before the bright step fails} -body {
    ::retina::post::adapt_schedule [string map {"up_ms = 410" "up_ms = 300"} $::adapt_log]
} -returnCodes error -result {up_ms is 300, not after the event before it at 330 ms}

# COMMAND

proc write_waveform {rows folder} {
    set lines {}
    foreach row $rows {
        lappend lines [format " %.10e  %.10e " {*}$row]
    }
    makeFile [join $lines \n] photoreceptor_adapt.txt $folder
}

proc run_adapt {folder} {
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt tclsh $::retina post photoreceptor_adapt 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code $output
}

test photoreceptor-adapt-command-1 {a run folder with its log and waveform gives the seven figures} -body {
    set folder [makeDirectory photoreceptor_adapt]
    makeFile $::adapt_log run.log $folder
    write_waveform [adapt_rows] $folder
    lassign [run_adapt $folder] code output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = } $line -> name]} {
            lappend names $name
        }
    }
    list $code $names $output
} -match glob -result {0 {tau_dim_ms tau_bright_ms light_ratio recovery_up_ms recovery_down_ms recovery_ms startup_ms} *}

test photoreceptor-adapt-command-2 {a run folder without the waveform exits 1} -body {
    set folder [makeDirectory photoreceptor_adapt_nowave]
    makeFile $::adapt_log run.log $folder
    lassign [run_adapt $folder] code output
    list $code [string match {*photoreceptor_adapt_nowave/photoreceptor_adapt.txt: no waveform} $output]
} -result {1 1}

test photoreceptor-adapt-command-3 {a garbled waveform exits 1} -body {
    set folder [makeDirectory photoreceptor_adapt_garbled]
    makeFile $::adapt_log run.log $folder
    file copy -force [file join $::root tests cases photoreceptor_adapt_nan.txt] [file join $folder photoreceptor_adapt.txt]
    lassign [run_adapt $folder] code output
    list $code [string match {*'nan' is not a number} $output]
} -result {1 1}

test photoreceptor-adapt-command-4 {a run folder without run.log exits 1} -body {
    set folder [makeDirectory photoreceptor_adapt_nolog]
    write_waveform [adapt_rows] $folder
    lassign [run_adapt $folder] code output
    list $code [string match {*photoreceptor_adapt_nolog/run.log: no run log} $output]
} -result {1 1}
