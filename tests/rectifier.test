package require tcltest 2
namespace import -force ::tcltest::*
foreach library {plan spec corners fit characterise devices theory size photoreceptor predict sized post mismatch} {
    source [file join $::root tool lib $library.tcl]
}
source [file join $::root tests decks.tcl]

set retina [file join $::root tool retina]
set database [::retina::sized::load [file join $::root build sizing ab_pixel.tcl]]
foreach name {tt hot} {
    set corner_data($name) [::retina::devices::load [file join $::root build devices $name.tcl]]
}
set tables {}
foreach model $::retina::characterise::always {
    dict set tables $model [::retina::mismatch::load [file join $::root build devices mismatch-$model.tcl]]
}

# A dc bench log with the given currents in nA.
proc dc_log {signed positive_in positive_out negative_in negative_out} {
    return "input_na = $signed\ninput_positive_na = $positive_in\noutput_positive_na = $positive_out\ninput_negative_na = $negative_in\noutput_negative_na = $negative_out\n"
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    error "no $name in $lines"
}

# Rows of time, input and output over periods of a sine of amplitude
# (A) at frequency (Hz), steps samples a period; output_of maps time and
# input to the output.
proc sine_rows {periods steps amplitude frequency output_of {phase 0}} {
    set rows {}
    set period [expr {1.0 / $frequency}]
    for {set k 0} {$k <= $periods * $steps} {incr k} {
        set time [expr {$k * $period / $steps}]
        set input [expr {$amplitude * sin(2 * acos(-1) * $frequency * $time + $phase)}]
        lappend rows [list $time $input [{*}$output_of $time $input]]
    }
    return $rows
}

proc rectified {time input} {expr {abs($input)}}
proc half_wave {time input} {expr {max($input, 0.0)}}
proc scaled {time input} {expr {1.1 * abs($input)}}

# The output stays at 0 for 100 us after each zero crossing of a 320 Hz
# sine, then follows the input's magnitude.
proc late {time input} {
    set half [expr {1.0 / 640}]
    set since [expr {fmod($time, $half)}]
    expr {$since < 100e-6 ? 0.0 : abs($input)}
}

proc wrdata_file {name rows} {
    set lines {}
    foreach row $rows {
        lassign $row time input output
        lappend lines [format "%.10e %.10e %.10e %.10e" $time $input $time $output]
    }
    makeFile [join $lines \n] $name
}

# POST: DC

test rectifier-dc-1 {hand values at +0.1 nA: 5% gain error, asymmetry 0.007 over 0.1015} -body {
    set lines [::retina::post::rectifier_dc_lines [dc_log 0.1 0.1 0.105 -0.1 0.098]]
    list [figure $lines gain_error_pct] [figure $lines positive_error_pct] [figure $lines negative_error_pct] \
        [format %.4f [figure $lines asymmetry_pct]] [format %.4f [figure $lines symmetry_pct]]
} -result {5 5 -2 6.8966 6.8966}

test rectifier-dc-2 {the outputs in the other order flip the asymmetry's sign, and -0.1 nA takes the negative side} -body {
    set lines [::retina::post::rectifier_dc_lines [dc_log -0.1 0.1 0.098 -0.1 0.105]]
    list [figure $lines gain_error_pct] [format %.4f [figure $lines asymmetry_pct]] [format %.4f [figure $lines symmetry_pct]]
} -result {5 -6.8966 6.8966}

test rectifier-dc-3 {a trimmed input 0.99% off the magnitude is taken} -body {
    figure [::retina::post::rectifier_dc_lines [dc_log 1 1.0099 1.0099 -1 1]] gain_error_pct
} -result 0

test rectifier-dc-4 {a trimmed input 1.01% off the magnitude fails} -body {
    ::retina::post::rectifier_dc_lines [dc_log 1 1 1 -1.0101 1]
} -returnCodes error -result {input_negative_na is -1.0101 nA, not -1 nA}

test rectifier-dc-5 {a log without the negative run fails} -body {
    ::retina::post::rectifier_dc_lines "input_na = 1\ninput_positive_na = 1\noutput_positive_na = 1\n"
} -returnCodes error -result {the log prints 0 values of input_negative_na, not 1}

test rectifier-dc-6 {two positive runs in one log fail} -body {
    ::retina::post::rectifier_dc_lines "[dc_log 1 1 1 -1 1]output_positive_na = 1\n"
} -returnCodes error -result {the log prints 2 values of output_positive_na, not 1}

test rectifier-dc-7 {an output printed as nan fails} -body {
    ::retina::post::rectifier_dc_lines [dc_log 1 1 nan -1 1]
} -returnCodes error -result {the log prints 'nan' for output_positive_na}

test rectifier-dc-8 {an input_na of 0 fails} -body {
    ::retina::post::rectifier_dc_lines [dc_log 0 0 0 0 0]
} -returnCodes error -result {input_na is 0, so no gain error can be formed}

test rectifier-dc-9 {outputs without a positive mean fail} -body {
    ::retina::post::rectifier_dc_lines [dc_log 1 1 0 -1 0]
} -returnCodes error -result {the outputs 0 and 0 nA have no positive mean}

# POST: TRANSIENT

test rectifier-tran-1 {an ideal rectifier's mean is 2/pi of the amplitude within 0.01%} -body {
    set lines [::retina::post::rectifier_tran_lines [sine_rows 4 2000 0.5e-9 320 rectified] 320]
    list [expr {[figure $lines mean_error_pct] < 0.01}] [format %.4f [figure $lines amplitude_na]] \
        [expr {[figure $lines dead_us] == 0}]
} -result {1 0.5000 1}

test rectifier-tran-2 {a half-wave output gives A/pi, by hand 50% under 2A/pi} -body {
    set lines [::retina::post::rectifier_tran_lines [sine_rows 4 2000 0.5e-9 320 half_wave] 320]
    list [format %.2f [figure $lines signed_mean_error_pct]] [format %.2f [figure $lines mean_error_pct]] \
        [format %.4f [figure $lines mean_na]]
} -result {-50.00 50.00 0.1592}

test rectifier-tran-3 {an output 10% too large reads +10%} -body {
    format %.2f [figure [::retina::post::rectifier_tran_lines [sine_rows 4 2000 0.5e-9 320 scaled] 320] signed_mean_error_pct]
} -result 10.00

test rectifier-tran-4 {an output 100 us late after each crossing is dead for 2 (100 - 49.8) us a period, by hand} -body {
    set dead [figure [::retina::post::rectifier_tran_lines [sine_rows 4 5000 0.5e-9 320 late] 320] dead_us]
    set hand [expr {2 * (100e-6 - asin(0.1) / (2 * acos(-1) * 320)) * 1e6}]
    list [expr {abs($dead - $hand) < 2}] [format %.1f $hand]
} -result {1 100.4}

test rectifier-tran-5 {a cosine input keeps its amplitude} -body {
    format %.4f [figure [::retina::post::rectifier_tran_lines [sine_rows 4 2000 0.5e-9 320 rectified 1.0] 320] amplitude_na]
} -result 0.5000

test rectifier-tran-6 {a waveform of one period and a half holds no whole period after the first} -body {
    ::retina::post::rectifier_tran_lines [sine_rows 1.5 2000 0.5e-9 320 rectified] 320
} -returnCodes error -match glob -result {the waveform holds no whole period after the first*}

test rectifier-tran-7 {an input without the sine fails} -body {
    ::retina::post::rectifier_tran_lines [sine_rows 4 2000 0 320 rectified] 320
} -returnCodes error -result {the input has no component at 320 Hz}

test rectifier-tran-8 {a frequency of 0 fails} -body {
    ::retina::post::rectifier_tran_lines [sine_rows 4 2000 0.5e-9 320 rectified] 0
} -returnCodes error -result {the frequency '0' is not a positive number}

# WAVEFORM FILE

test rectifier-samples-1 {the wrdata file reads back its rows} -body {
    set path [wrdata_file samples_good.txt {{0 1e-10 2e-10} {1e-6 2e-10 3e-10} {2e-6 3e-10 4e-10}}]
    llength [::retina::post::samples $path]
} -result 3

test rectifier-samples-2 {a missing file fails} -body {
    ::retina::post::samples [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {*none.txt: no waveform}

test rectifier-samples-3 {a line of three columns fails} -body {
    ::retina::post::samples [makeFile "0 1 0 2\n1e-6 1 1e-6\n2e-6 1 2e-6 2\n" samples_three.txt]
} -returnCodes error -match glob -result {*does not hold time, input, time and output}

test rectifier-samples-4 {an output time that differs from the input's fails} -body {
    ::retina::post::samples [makeFile "0 1 0 2\n1e-6 1 2e-6 2\n2e-6 1 2e-6 2\n" samples_times.txt]
} -returnCodes error -match glob -result {*the output's time 2e-06 is not the input's 1e-06}

test rectifier-samples-5 {a time that goes back fails} -body {
    ::retina::post::samples [makeFile "0 1 0 2\n2e-6 1 2e-6 2\n1e-6 1 1e-6 2\n" samples_back.txt]
} -returnCodes error -match glob -result {*time 1e-06 does not follow 2e-06}

test rectifier-samples-6 {a word among the numbers fails} -body {
    ::retina::post::samples [makeFile "0 1 0 2\n1e-6 x 1e-6 2\n2e-6 1 2e-6 2\n" samples_word.txt]
} -returnCodes error -match glob -result {*'x' is not a number}

test rectifier-samples-7 {two samples are too few} -body {
    ::retina::post::samples [makeFile "0 1 0 2\n1e-6 1 1e-6 2\n" samples_two.txt]
} -returnCodes error -match glob -result {*2 samples are too few}

# POST COMMAND

proc run_rectifier_post {kind folder args} {
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt tclsh $::retina post $kind {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code $output
}

test rectifier-command-1 {the dc script on a run log prints the five figures} -body {
    set folder [file join [temporaryDirectory] rectifier_dc_run]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel [dc_log 1 1 1.02 -1 0.99]
    close $channel
    lassign [run_rectifier_post rectifier_dc $folder] code output
    list $code [llength [split [string trim $output] \n]] [lindex [split $output \n] 0]
} -result {0 5 {gain_error_pct = 2}}

test rectifier-command-2 {the transient script without its waveform exits 1} -body {
    set folder [file join [temporaryDirectory] rectifier_tran_run]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "frequency_hz = 320"
    close $channel
    lassign [run_rectifier_post rectifier_tran $folder] code output
    list $code [string match {*rectifier_tran.txt: no waveform*} $output]
} -result {1 1}

test rectifier-command-3 {the transient script on a waveform prints the mean error} -body {
    set folder [file join [temporaryDirectory] rectifier_tran_good]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "frequency_hz = 320"
    close $channel
    file copy -force [wrdata_file tran_good.txt [sine_rows 4 2000 0.5e-9 320 scaled]] [file join $folder rectifier_tran.txt]
    lassign [run_rectifier_post rectifier_tran $folder] code output
    regexp {^mean_error_pct = (\S+)} [lindex [split $output \n] 0] -> value
    list $code [format %.3f $value]
} -result {0 10.000}

test rectifier-command-4 {a database after the dc script is a usage error} -body {
    lindex [run_rectifier_post rectifier_dc [temporaryDirectory] build/sizing/ab_pixel.tcl] 0
} -result 2

# SIZING

# The 3 sigma part by hand from the stored pair spreads at 1 nA: two bottom
# segments and the top device on the input's gate, weighted by their share
# of the chain's squares; the stored figure is already a pair's.
proc hand_asymmetry {length} {
    foreach {name w l} [list bottom 1 $length top 1 2] {
        foreach entry [dict get $::tables sky130_fd_pr__nfet_01v8 sizes] {
            if {[dict get $entry w] == $w && [dict get $entry l] == $l} {
                set spread($name) [lindex [dict get $entry spread] [lsearch -exact -real [dict get $entry currents] 1e-9]]
            }
        }
    }
    set squares [expr {2.0 * $length + 2}]
    expr {300 * sqrt(2 * ($length / $squares * $spread(bottom)) ** 2 + (2 / $squares * $spread(top)) ** 2)}
}

test rectifier-size-1 {the chains' segments are the shortest that hold 12%, the figure derived by hand} -body {
    set rectifier [::retina::size::rectifier_devices $tables 2e-9]
    set length [dict get $rectifier mirror_bottom l]
    set shorter {}
    foreach other $::retina::size::rectifier_lengths {
        if {$other < $length && $::retina::size::asymmetry_systematic_pct + [hand_asymmetry $other] <= 12} { lappend shorter $other }
    }
    list [dict get $rectifier mirror_bottom segments] $shorter \
        [expr {abs([dict get $rectifier asymmetry_3sigma_pct] - $::retina::size::asymmetry_systematic_pct - [hand_asymmetry $length]) < 1e-9}] \
        [expr {[dict get $rectifier asymmetry_3sigma_pct] <= 12}]
} -result {2 {} 1 1}

test rectifier-size-2 {a share just under the chosen figure moves to longer segments} -body {
    set rectifier [::retina::size::rectifier_devices $tables 2e-9]
    set saved $::retina::size::asymmetry_share
    set ::retina::size::asymmetry_share [expr {[dict get $rectifier asymmetry_3sigma_pct] / 15.0 - 1e-6}]
    set status [catch {::retina::size::rectifier_devices $tables 2e-9} other]
    set ::retina::size::asymmetry_share $saved
    list $status [expr {[dict get $other mirror_bottom l] > [dict get $rectifier mirror_bottom l]}]
} -result {0 1}

test rectifier-size-3 {a share exactly at the chosen figure keeps it} -body {
    set rectifier [::retina::size::rectifier_devices $tables 2e-9]
    set saved $::retina::size::asymmetry_share
    set ::retina::size::asymmetry_share [expr {[dict get $rectifier asymmetry_3sigma_pct] / 15.0 * (1 + 1e-12)}]
    set status [catch {::retina::size::rectifier_devices $tables 2e-9} other]
    set ::retina::size::asymmetry_share $saved
    list $status [expr {[dict get $other mirror_bottom l] == [dict get $rectifier mirror_bottom l]}]
} -result {0 1}

test rectifier-size-4 {a share no length meets fails} -body {
    set saved $::retina::size::asymmetry_share
    set ::retina::size::asymmetry_share 0.1
    set status [catch {::retina::size::rectifier_devices $tables 2e-9} message]
    set ::retina::size::asymmetry_share $saved
    list $status $message
} -result {1 {rectifier: no segment length up to 20 um holds the asymmetry 3 sigma within 1.5%}}

test rectifier-size-5 {the load and enable currents are IBDIFF at their squares over the master's, by hand} -body {
    set rectifier [::retina::size::rectifier_devices $tables 2e-9]
    list [format %.4g [dict get $rectifier amplifier_bias]] [format %.4g [dict get $rectifier enable_bias]]
} -result {5e-11 2e-10}

test rectifier-size-6 {an IBDIFF of 0 fails} -body {
    ::retina::size::rectifier_devices $tables 0
} -returnCodes error -result {rectifier: '0' is not a positive IBDIFF}

test rectifier-size-7 {the database's prediction is the chosen chain's} -body {
    set rectifier [dict get $database rectifier]
    expr {abs([dict get $database mismatch rectifier symmetry_mc]
              - $::retina::size::asymmetry_systematic_pct - [hand_asymmetry [dict get $rectifier mirror_bottom l]]) < 1e-9}
} -result 1

# INPUT RANGE

proc range_row {low high top} {
    dict create drive_low_mv $low drive_high_mv $high input_high_mv $top
}

test rectifier-range-1 {a top level exactly at the drive's top passes} -body {
    ::retina::size::check_rectifier_range [dict create hot [range_row 123 470 470]]
} -result {}

test rectifier-range-2 {a top level 0.1 mV over the drive's top stops the sizing} -body {
    ::retina::size::check_rectifier_range [dict create hot [range_row 123 470 470.1]]
} -returnCodes error -result {corner hot: the rectifier's input rises to 470.1 mV, over the 470.0 mV the pair half can drive}

test rectifier-range-3 {an empty drive range fails, and 0.1 mV of range passes} -body {
    list [catch {::retina::size::check_rectifier_range [dict create cold [range_row 80 80 50]]} message] $message \
        [catch {::retina::size::check_rectifier_range [dict create cold [range_row 80 80.1 50]]}]
} -result {1 {corner cold: the pair half and the mirror leave no input range (80.0 to 80.0 mV)} 0}

test rectifier-range-4 {the failing corner is named whether it comes first or last} -body {
    set bad [range_row 123 440 450]
    set good [range_row 100 700 500]
    list [catch {::retina::size::check_rectifier_range [dict create tt $good hot $bad]} first] \
        [catch {::retina::size::check_rectifier_range [dict create hot $bad tt $good]} last] \
        [string match {corner hot:*} $first] [string match {corner hot:*} $last]
} -result {1 1 1 1}

test rectifier-range-5 {a row without its top level fails, and so does an empty table} -body {
    list [catch {::retina::size::check_rectifier_range [dict create tt {drive_low_mv 100 drive_high_mv 700}]} message] $message \
        [catch {::retina::size::check_rectifier_range {}} empty] $empty
} -result {1 {corner tt: the rectifier's range table has no number for input_high_mv} 1 {the rectifier's range table is empty}}

test rectifier-range-6 {the database's table holds the five corners and the slow-and-cold crossing} -body {
    lsort [dict keys [dict get $database rectifier_range]]
} -result {cold ff hot slow_cold ss tt}

# SECOND SIMULATION
# The tool's top level and pair source against plain ngspice runs of the
# same devices. A factor of 2 in current moves either by about 25 mV.

test rectifier-range-7 {the diode chain at IBDIFF sits within 15 mV of the tool's top level, at 27 and 85 C} -body {
    set rectifier [dict get $database rectifier]
    set bottom [dict get $rectifier mirror_bottom]
    set top [dict get $rectifier mirror_top]
    set switch [dict get $rectifier switch]
    set current [expr {[dict get $database bias ibdiff] + [dict get $rectifier amplifier_bias]}]
    set deck [makeFile [join [list "rectifier diode chain" \
        "iin vss x $current" \
        "xlow low x vss vss [dict get $bottom model] w=[dict get $bottom w] l=[dict get $bottom l]" \
        "xhigh high x low vss [dict get $bottom model] w=[dict get $bottom w] l=[dict get $bottom l]" \
        "xtop switched x high vss [dict get $top model] w=[dict get $top w] l=[dict get $top l]" \
        "xswitch x vdd switched vss [dict get $switch model] w=[dict get $switch w] l=[dict get $switch l]" \
        "vsupply vdd 0 {vdd}" "vground vss 0 0" \
        ".control" "op" "let level = v(x) * 1e3" {echo "level_mv = $&level"} ".endc" ".end"] \n] rectifier_chain.sp]
    set result {}
    foreach {temp corner} {27 tt 85 hot} {
        set level [dict get [run_deck $deck $temp ""] level_mv]
        set tool [dict get $database rectifier_range $corner input_high_mv]
        lappend result [expr {abs($level - $tool) < 15}]
    }
    set result
} -result {1 1}

test rectifier-range-8 {the pair half's source at IBDIFF/2 lies within 15 mV of the tool's, at 27 and 85 C} -body {
    set half [dict get $database pair_half]
    set result {}
    foreach {temp corner} {27 tt 85 hot} {
        set row [dict get $database headroom $corner]
        set gate [expr {[dict get $row vprout] - [dict get $row swing]}]
        set deck [makeFile [join [list "pair half source" \
            "vgate gate vss $gate" \
            "itail vdd source [expr {[dict get $database bias ibdiff] / 2.0}]" \
            "xhalf vss gate source vdd [dict get $half model] w=[dict get $half w] l=[dict get $half l]" \
            "vsupply vdd 0 {vdd}" "vground vss 0 0" \
            ".control" "op" "let level = v(source) * 1e3" {echo "source_mv = $&level"} ".endc" ".end"] \n] rectifier_source_$corner.sp]
        set source [dict get [run_deck $deck $temp ""] source_mv]
        set ut [dict get $corner_data($corner) ut]
        set tool [expr {[dict get $database rectifier_range $corner drive_high_mv] + 4e3 * $ut}]
        lappend result [expr {abs($source - $tool) < 15}]
    }
    set result
} -result {1 1}

# The sizing adds a systematic copy error that it does not predict: the
# figure measured on the 1/6 chains stands in for every length. This case
# asks that it follow the chosen chains, against the dc bench at tt and
# 1 nA on the schematic; asymmetry as the row defines it.
test rectifier-systematic-1 {the systematic asymmetry in the prediction lies within 10% of the dc bench's at tt and 1 nA} -body {
    set saved $::netlist
    set ::netlist [file join $::root build cells rectifier.spice]
    set status [catch {run_deck [file join $::root benches rectifier_dc.sp] 27 input_na=1.0} figures]
    set ::netlist $saved
    if {$status} { error $figures }
    set positive [dict get $figures output_positive_na]
    set negative [dict get $figures output_negative_na]
    set bench [expr {200.0 * ($positive - $negative) / ($positive + $negative)}]
    set tool $::retina::size::asymmetry_systematic_pct
    list [expr {abs($tool - $bench) <= 0.1 * $bench}] [format %.2f $bench] $tool
} -match glob -result {1 * *}

# CELL PLAN

test rectifier-plan-1 {the plan gives fourteen devices, the mirror segments at the database's size} -body {
    set plan [::retina::plan::read [file join $::root build plans rectifier.tcl]]
    set devices [dict get $plan devices]
    set bottom [dict get $database rectifier mirror_bottom]
    list [dict size $devices] [expr {[dict get $devices MOA w] == [dict get $bottom w]}] \
        [expr {[dict get $devices MOA l] == [dict get $bottom l]}] [dict get $devices MDS g]
} -result {14 1 1 ENABLE}

