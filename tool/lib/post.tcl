namespace eval ::retina::post {}

proc ::retina::post::fail {message} {
    return -code error -errorcode {RETINA POST} $message
}

# Values printed under one name in an ngspice log, in order.
proc ::retina::post::printed {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                fail "the log prints '$value' for $name"
            }
            lappend values $value
        }
    }
    return $values
}

# |measured - predicted| / predicted for each bias setting, as figure lines.
proc ::retina::post::gm_lines {text database corner} {
    if {![dict exists $database predictions $corner gm]} {
        fail "the design database holds no gm prediction for corner '$corner'"
    }
    set predicted [dict get $database predictions $corner gm]
    set measured [printed $text gm_ns]
    if {[llength $measured] == 0} {
        fail "the log prints no gm_ns"
    }
    if {[llength $measured] != [llength $predicted]} {
        fail "the log prints [llength $measured] gm_ns values for [llength $predicted] predicted settings"
    }
    set lines {}
    foreach value $measured prediction $predicted {
        if {![string is double -strict $prediction] || $prediction <= 0} {
            fail "the gm prediction '$prediction' at corner $corner is not a positive number"
        }
        set nanosiemens [expr {$prediction * 1e9}]
        set error [expr {100.0 * ($value - $nanosiemens) / $nanosiemens}]
        lappend lines [format "predicted_ns = %.6g" $nanosiemens] \
            [format "signed_error_pct = %.6g" $error] [format "error_pct = %.6g" [expr {abs($error)}]]
    }
    return $lines
}

# The same for the filter's time constant at each end of the bias range and
# the nominal setting; the predictions are in setting order, lowest first.
proc ::retina::post::tau_lines {text database corner} {
    if {![dict exists $database predictions $corner tau_ms]} {
        fail "the design database holds no tau prediction for corner '$corner'"
    }
    set predicted [dict get $database predictions $corner tau_ms]
    if {[llength $predicted] != 3} {
        fail "the design database holds [llength $predicted] tau predictions for corner $corner, not 3"
    }
    set lines {}
    foreach name {long_ms nominal_ms short_ms} prediction $predicted {
        set measured [printed $text $name]
        if {[llength $measured] != 1} {
            fail "the log prints [llength $measured] values of $name, not 1"
        }
        if {![string is double -strict $prediction] || $prediction <= 0} {
            fail "the tau prediction '$prediction' at corner $corner is not a positive number"
        }
        set error [expr {100.0 * ([lindex $measured 0] - $prediction) / $prediction}]
        lappend lines [format "predicted_%s = %.6g" $name $prediction] \
            [format "signed_error_pct = %.6g" $error] [format "error_pct = %.6g" [expr {abs($error)}]]
    }
    return $lines
}

proc ::retina::post::run_log {} {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set (the post script runs under signoff)"
        }
    }
    set log [file join $::env(SIGNOFF_DIR) run.log]
    if {![file readable $log]} {
        fail "$log: no run log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

proc ::retina::post::figures {kind {database_path ""}} {
    set text [run_log]
    switch -- $kind {
        gm - tau {
            set database [::retina::sized::load $database_path]
            ${kind}_lines $text $database $::env(SIGNOFF_CORNER)
        }
        photoreceptor_swing {
            set database [::retina::sized::load $database_path]
            photoreceptor_swing_lines $text $database $::env(SIGNOFF_CORNER)
        }
        photoreceptor_adapt {
            photoreceptor_adapt_lines [waveform [file join $::env(SIGNOFF_DIR) photoreceptor_adapt.txt]] \
                [adapt_schedule $text]
        }
        rectifier_dc {rectifier_dc_lines $text}
        rectifier_tran {
            rectifier_tran_lines [samples [file join $::env(SIGNOFF_DIR) rectifier_tran.txt]] \
                [single $text frequency_hz]
        }
        default {fail "no post script '$kind' (gm, tau, rectifier_dc, rectifier_tran, photoreceptor_swing or photoreceptor_adapt)"}
    }
}

# The one value printed under a name.
proc ::retina::post::single {text name} {
    set values [printed $text $name]
    if {[llength $values] != 1} {
        fail "the log prints [llength $values] values of $name, not 1"
    }
    lindex $values 0
}

# RECTIFIER

# Gain error at the run's sign of input_na, and the symmetry of the two
# signs, from the dc bench's currents in nA. The trimmed inputs must be
# the run's magnitude, or the figures would belong to another current.
proc ::retina::post::rectifier_dc_lines {text} {
    foreach name {input_na input_positive_na output_positive_na input_negative_na output_negative_na} {
        set $name [single $text $name]
    }
    if {$input_na == 0} {
        fail "input_na is 0, so no gain error can be formed"
    }
    set magnitude [expr {abs($input_na)}]
    foreach {name value} [list input_positive_na $input_positive_na input_negative_na [expr {-$input_negative_na}]] {
        if {abs($value - $magnitude) > 0.01 * $magnitude} {
            fail "$name is [format %.6g [expr {$name eq "input_positive_na" ? $value : -$value}]] nA, not [expr {$name eq "input_positive_na" ? "" : "-"}]$magnitude nA"
        }
    }
    set mean [expr {($output_positive_na + $output_negative_na) / 2.0}]
    if {$mean <= 0} {
        fail "the outputs [format %.6g $output_positive_na] and [format %.6g $output_negative_na] nA have no positive mean"
    }
    set positive [expr {100.0 * ($output_positive_na - $input_positive_na) / $input_positive_na}]
    set negative [expr {100.0 * ($output_negative_na + $input_negative_na) / -$input_negative_na}]
    set gain [expr {$input_na > 0 ? abs($positive) : abs($negative)}]
    set asymmetry [expr {100.0 * ($output_positive_na - $output_negative_na) / $mean}]
    list [format "gain_error_pct = %.6g" $gain] \
        [format "positive_error_pct = %.6g" $positive] [format "negative_error_pct = %.6g" $negative] \
        [format "asymmetry_pct = %.6g" $asymmetry] [format "symmetry_pct = %.6g" [expr {abs($asymmetry)}]]
}

# Rows of time and values from a file that ngspice's wrdata wrote: a time
# and a value for each vector on every line, all times equal. The words
# describe a line's fields for the message.
proc ::retina::post::wrdata {path vectors words} {
    if {![file readable $path]} {
        fail "$path: no waveform"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set previous ""
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2 * $vectors} {
            fail "$path: the line '$line' does not hold $words"
        }
        foreach value $fields {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
                fail "$path: '$value' is not a number"
            }
        }
        set time [lindex $fields 0]
        set row [list $time]
        foreach {again value} $fields {
            if {$again != $time} {
                fail "$path: the output's time [format %.6g $again] is not the input's [format %.6g $time]"
            }
            lappend row $value
        }
        if {$previous ne "" && $time <= $previous} {
            fail "$path: time [format %.6g $time] does not follow [format %.6g $previous]"
        }
        set previous $time
        lappend rows $row
    }
    if {[llength $rows] < 3} {
        fail "$path: [llength $rows] samples are too few"
    }
    return $rows
}

# The transient bench's waveform: time, input and output.
proc ::retina::post::samples {path} {
    wrdata $path 2 "time, input, time and output"
}

# Mean output over whole periods after the first, against 2/pi of the
# input's amplitude. The amplitude is the input's fundamental, by its two
# quadratures. The dead time is how long, each period, the output stays
# under half the input's magnitude while that exceeds a tenth of the
# amplitude. Sums are trapezoids between samples.
proc ::retina::post::rectifier_tran_lines {rows frequency} {
    if {![string is double -strict $frequency] || !($frequency > 0)} {
        fail "the frequency '$frequency' is not a positive number"
    }
    set period [expr {1.0 / $frequency}]
    set start [expr {[lindex $rows 0 0] + $period}]
    set count [expr {int(floor(([lindex $rows end 0] - $start) / $period + 1e-9))}]
    if {$count < 1} {
        fail "the waveform holds no whole period after the first ([format %.6g [expr {[lindex $rows end 0] - [lindex $rows 0 0]}]] s at [format %.6g $frequency] Hz)"
    }
    set stop [expr {$start + $count * $period}]
    set omega [expr {2.0 * acos(-1) * $frequency}]

    set output 0.0
    set input 0.0
    set sine 0.0
    set cosine 0.0
    foreach previous [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        lassign $previous t0 i0 o0
        lassign $next t1 i1 o1
        if {$t1 <= $start || $t0 >= $stop} continue
        set low [expr {max($t0, $start)}]
        set high [expr {min($t1, $stop)}]
        set ia [expr {$i0 + ($i1 - $i0) * ($low - $t0) / ($t1 - $t0)}]
        set ib [expr {$i0 + ($i1 - $i0) * ($high - $t0) / ($t1 - $t0)}]
        set oa [expr {$o0 + ($o1 - $o0) * ($low - $t0) / ($t1 - $t0)}]
        set ob [expr {$o0 + ($o1 - $o0) * ($high - $t0) / ($t1 - $t0)}]
        set dt [expr {$high - $low}]
        set output [expr {$output + ($oa + $ob) / 2.0 * $dt}]
        set input [expr {$input + ($ia + $ib) / 2.0 * $dt}]
        set sine [expr {$sine + ($ia * sin($omega * $low) + $ib * sin($omega * $high)) / 2.0 * $dt}]
        set cosine [expr {$cosine + ($ia * cos($omega * $low) + $ib * cos($omega * $high)) / 2.0 * $dt}]
    }
    set span [expr {$stop - $start}]
    set amplitude [expr {2.0 / $span * hypot($sine, $cosine)}]
    if {$amplitude <= 0} {
        fail "the input has no component at [format %.6g $frequency] Hz"
    }
    set mean [expr {$output / $span}]
    set ideal [expr {2.0 * $amplitude / acos(-1)}]
    set error [expr {100.0 * ($mean - $ideal) / $ideal}]

    set dead 0.0
    foreach previous [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        lassign $previous t0 i0 o0
        lassign $next t1 i1 o1
        if {$t0 < $start || $t1 > $stop} continue
        set magnitude [expr {abs($i0)}]
        if {$magnitude >= 0.1 * $amplitude && $o0 < $magnitude / 2.0} {
            set dead [expr {$dead + $t1 - $t0}]
        }
    }
    set dead [expr {$dead / $count}]
    list [format "mean_error_pct = %.6g" [expr {abs($error)}]] [format "signed_mean_error_pct = %.6g" $error] \
        [format "amplitude_na = %.6g" [expr {$amplitude * 1e9}]] [format "mean_na = %.6g" [expr {$mean * 1e9}]] \
        [format "input_mean_pa = %.6g" [expr {$input / $span * 1e12}]] \
        [format "dead_us = %.6g" [expr {$dead * 1e6}]] [format "dead_pct = %.6g" [expr {100.0 * $dead / $period}]]
}

# PHOTORECEPTOR

# Transient gain of Vprout - Vfb against the database's prediction. The
# amplitude of ln(photocurrent) for I0 (1 + c sin) is atanh(c), half its
# peak-to-peak, as the bench takes half the peak-to-peak of the output.
proc ::retina::post::photoreceptor_swing_lines {text database corner} {
    if {![dict exists $database predictions $corner photoreceptor gain]} {
        fail "the design database holds no photoreceptor gain prediction for corner '$corner'"
    }
    set predicted [dict get $database predictions $corner photoreceptor gain]
    if {![string is double -strict $predicted] || !($predicted > 0) || $predicted > 1e30} {
        fail "the gain prediction '$predicted' at corner $corner is not a positive number"
    }
    set contrast [single $text contrast]
    set amplitude [single $text amplitude_mv]
    if {!($contrast > 0 && $contrast < 1)} {
        fail "the contrast $contrast does not lie between 0 and 1"
    }
    if {!($amplitude > 0)} {
        fail "the amplitude $amplitude mV is not positive"
    }
    set gain [expr {$amplitude * 1e-3 / (0.5 * log((1.0 + $contrast) / (1.0 - $contrast)))}]
    set error [expr {100.0 * ($gain - $predicted) / $predicted}]
    list [format "measured_gain = %.6g" $gain] [format "predicted_gain = %.6g" $predicted] \
        [format "signed_gain_error_pct = %.6g" $error] [format "gain_error_pct = %.6g" [expr {abs($error)}]]
}

# Times of the adaptation bench's events in s, from the step times that the
# deck prints in ms; they must follow one another.
proc ::retina::post::adapt_schedule {text} {
    set schedule {}
    set previous 0.0
    foreach name {dim_step move bright_step up down} {
        set value [single $text ${name}_ms]
        if {!($value > $previous)} {
            fail "${name}_ms is $value, not after the event before it at $previous ms"
        }
        dict set schedule $name [expr {$value / 1000.0}]
        set previous $value
    }
    return $schedule
}

# Time and one vector on each line, as wrdata writes a single vector.
proc ::retina::post::waveform {path} {
    wrdata $path 1 "a time and a value"
}

proc ::retina::post::window {rows from to} {
    set inside {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $from && $time < $to} {
            lappend inside $row
        }
    }
    if {[llength $inside] < 10} {
        fail "the waveform holds [llength $inside] samples from [format %.6g [expr {$from * 1e3}]] to [format %.6g [expr {$to * 1e3}]] ms"
    }
    return $inside
}

# Level a window ends on: the time-weighted mean of its last tenth.
proc ::retina::post::final_level {inside} {
    set from [lindex $inside 0 0]
    set to [lindex $inside end 0]
    set start [expr {$to - 0.1 * ($to - $from)}]
    set sum 0.0
    set span 0.0
    foreach previous [lrange $inside 0 end-1] next [lrange $inside 1 end] {
        lassign $previous t0 v0
        lassign $next t1 v1
        if {$t0 < $start} continue
        set sum [expr {$sum + ($v0 + $v1) / 2.0 * ($t1 - $t0)}]
        set span [expr {$span + $t1 - $t0}]
    }
    if {$span <= 0} {
        fail "the window ending at [format %.6g [expr {$to * 1e3}]] ms has no samples in its last tenth"
    }
    expr {$sum / $span}
}

# Spread of the window's last tenth, which must be small for its mean to
# stand for the level the waveform settles to.
proc ::retina::post::tail_drift {inside} {
    set from [lindex $inside 0 0]
    set to [lindex $inside end 0]
    set start [expr {$to - 0.1 * ($to - $from)}]
    set values {}
    foreach row $inside {
        if {[lindex $row 0] >= $start} {
            lappend values [lindex $row 1]
        }
    }
    expr {[::tcl::mathfunc::max {*}$values] - [::tcl::mathfunc::min {*}$values]}
}

# Time in ms from the start of a window until the waveform stays within
# band of its final level. The last excursion must come before the
# window's last tenth, or the level it is judged against has not settled.
proc ::retina::post::settle_ms {rows from to band what} {
    set inside [window $rows $from $to]
    set final [final_level $inside]
    set last ""
    foreach row $inside {
        lassign $row time value
        if {abs($value - $final) > $band} {
            set last $time
        }
    }
    if {$last eq ""} {
        fail "$what never moves Vprout - Vfb by more than [format %.6g [expr {$band * 1e3}]] mV"
    }
    set end [lindex $inside end 0]
    if {$last >= $end - 0.1 * ($end - $from)} {
        fail "$what does not settle within [format %.6g [expr {$band * 1e3}]] mV before [format %.6g [expr {$end * 1e3}]] ms"
    }
    set drift [tail_drift $inside]
    if {$drift > $band / 5.0} {
        fail "$what still moves by [format %.3g [expr {$drift * 1e3}]] mV over the last tenth of its window"
    }
    expr {($last - $from) * 1e3}
}

# Decay time constant in ms after a small step at from: a least-squares
# line through ln|v - final| while the deviation falls from 0.6 to 0.2 of
# its peak. The start skips the edge, which the amplifier's bandwidth
# shapes, and the end keeps clear of the final level's own error. The
# window must end within a fifth of the jump from the level before the
# step, and its last tenth must be flat to 1% of the peak.
proc ::retina::post::decay_ms {rows from to what} {
    set before ""
    foreach row $rows {
        if {[lindex $row 0] >= $from} break
        set before [lindex $row 1]
    }
    if {$before eq ""} {
        fail "the waveform holds no sample before $what"
    }
    set inside [window $rows $from $to]
    set final [final_level $inside]
    set peak_at 0
    set peak 0.0
    set index 0
    foreach row $inside {
        set deviation [expr {abs([lindex $row 1] - $final)}]
        if {$deviation > $peak} {
            set peak $deviation
            set peak_at $index
        }
        incr index
    }
    set jump [expr {abs([lindex $inside $peak_at 1] - $before)}]
    if {$jump <= 0 || abs($final - $before) > 0.2 * $jump} {
        fail "$what does not decay: Vprout - Vfb ends [format %.3g [expr {($final - $before) * 1e3}]] mV from its level before the step, after a peak of [format %.3g [expr {($jump) * 1e3}]] mV"
    }
    set drift [tail_drift $inside]
    if {$drift > 0.01 * $peak} {
        fail "$what still moves by [format %.3g [expr {100.0 * $drift / $peak}]]% of its peak over the last tenth of its window"
    }
    set times {}
    set logs {}
    set ended 0
    foreach row [lrange $inside $peak_at end] {
        lassign $row time value
        set deviation [expr {abs($value - $final)}]
        if {$deviation < 0.2 * $peak} {
            set ended 1
            break
        }
        if {$deviation <= 0.6 * $peak} {
            lappend times $time
            lappend logs [expr {log($deviation)}]
        }
    }
    if {!$ended || [llength $times] < 5} {
        fail "$what does not decay through 0.6 and 0.2 of its peak in enough samples ([llength $times])"
    }
    set count [llength $times]
    set mean_time [expr {[::tcl::mathop::+ {*}$times] / $count}]
    set mean_log [expr {[::tcl::mathop::+ {*}$logs] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach time $times value $logs {
        set covariance [expr {$covariance + ($time - $mean_time) * ($value - $mean_log)}]
        set variance [expr {$variance + ($time - $mean_time) ** 2}]
    }
    set slope [expr {$covariance / $variance}]
    if {!($slope < 0)} {
        fail "$what: the fitted deviation does not fall"
    }
    expr {-1e3 / $slope}
}

# Adaptation figures of the one run: tau_a after the small steps at both
# means, their ratio, the slower recovery of the tenfold steps, and the
# power-up's settling to the first mean.
proc ::retina::post::photoreceptor_adapt_lines {rows schedule} {
    set band 0.01
    set stop [expr {[lindex $rows end 0] + 1e-12}]
    dict with schedule {}
    if {!($stop > $down)} {
        fail "the waveform ends at [format %.6g [expr {[lindex $rows end 0] * 1e3}]] ms, before the step down"
    }
    set dim [decay_ms $rows $dim_step $move "the dim step"]
    set bright [decay_ms $rows $bright_step $up "the bright step"]
    set rise [settle_ms $rows $up $down $band "the tenfold step up"]
    set fall [settle_ms $rows $down $stop $band "the tenfold step down"]
    set startup [settle_ms $rows 0.0 $dim_step $band "the power-up"]
    list [format "tau_dim_ms = %.6g" $dim] [format "tau_bright_ms = %.6g" $bright] \
        [format "light_ratio = %.6g" [expr {max($dim, $bright) / min($dim, $bright)}]] \
        [format "recovery_up_ms = %.6g" $rise] [format "recovery_down_ms = %.6g" $fall] \
        [format "recovery_ms = %.6g" [expr {max($rise, $fall)}]] [format "startup_ms = %.6g" $startup]
}
