package require json

namespace eval ::retina::mc {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable least_ratio 0.75   ;# prediction over the report's figure
    variable warn_ratio 0.92    ;# prediction over the 300-sample figure
    variable samples 300
}

proc ::retina::mc::fail {message} {
    return -code error -errorcode {RETINA MC} $message
}

# Tcl reads nan, inf, 0x10 and 1e999 as doubles, so the text is matched
# first and the value bounded after.
proc ::retina::mc::finite {value} {
    if {![regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    expr {abs(double($value)) <= 1.7976931348623157e308}
}

proc ::retina::mc::paths {block} {
    variable root
    dict create \
        limits [file join $root signoff $block.limits.toml] \
        report [file join $root build signoff $block]
}

# ROWS

proc ::retina::mc::rows {limits} {
    set data [::retina::corners::load $limits]
    set found {}
    if {[dict exists $data spec]} {
        foreach row [dict get $data spec] {
            if {[dict exists $row samples]} {
                lappend found $row
            }
        }
    }
    if {[llength $found] == 0} {
        fail "$limits: no \[\[spec\]\] row has samples"
    }
    return $found
}

proc ::retina::mc::bench {row} {
    set figure [dict get $row figure]
    if {![regexp {^([A-Za-z0-9_]+)\.} $figure -> bench]} {
        fail "row [dict get $row name]: the figure '$figure' names no bench"
    }
    return $bench
}

# Words such as "at most 15", as signoff prints them
proc ::retina::mc::limit_words {row} {
    set words {}
    if {[dict exists $row min]} {
        lappend words "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend words "at most [dict get $row max]"
    }
    join $words ", "
}

proc ::retina::mc::with_unit {value row} {
    if {[dict exists $row unit]} {
        return "$value [dict get $row unit]"
    }
    return $value
}

# PREDICTIONS

proc ::retina::mc::prediction {database path block name} {
    if {![dict exists $database mismatch]} {
        fail "$path: the design database has no mismatch section"
    }
    set section [dict get $database mismatch]
    if {[catch {dict exists $section $block $name} present] || !$present} {
        fail "$path: the mismatch section holds no prediction for $block row $name"
    }
    set value [dict get $section $block $name]
    if {![finite $value]} {
        fail "$path: the mismatch prediction '$value' for $block row $name is not a number"
    }
    return $value
}

proc ::retina::mc::ratio {predicted figure where} {
    if {$figure <= 0} {
        fail "$where: the figure $figure is not positive, so the prediction has no ratio to it"
    }
    expr {double($predicted) / $figure}
}

# PREDICTED AGAINST THE REPORT

proc ::retina::mc::report_figures {folder} {
    set path [file join $folder report.json]
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: no signoff report (signoff run writes it)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Python's json writes NaN and Infinity bare, which tcllib refuses
    if {[catch {::json::json2dict $text} report] || [catch {dict exists $report figures} present]} {
        fail "$path: the report does not parse as JSON"
    }
    if {!$present} {
        fail "$path: the report holds no figures"
    }
    return [dict get $report figures]
}

# Gives the printed lines and the names of the rows under the bound.
proc ::retina::mc::against_report {block rows database database_path figures report_path} {
    variable least_ratio
    set lines {}
    set under {}
    foreach row $rows {
        set name [dict get $row name]
        set predicted [prediction $database $database_path $block $name]
        if {[catch {dict exists $figures spec.$name} present] || !$present} {
            fail "$report_path: the report holds no figure spec.$name"
        }
        set figure [dict get $figures spec.$name]
        if {![finite $figure]} {
            fail "$report_path: the figure spec.$name is '$figure', not a number"
        }
        set ratio [ratio $predicted $figure "$report_path: spec.$name"]

        set line [format "%s %s: predicted %s against %s from %s samples, ratio %.4f (at least %s)" \
            $block $name [with_unit $predicted $row] [with_unit [format %.7g $figure] $row] \
            [dict get $row samples] $ratio $least_ratio]
        if {$ratio < $least_ratio} {
            append line ", under"
            lappend under $name
        }
        lappend lines $line
    }
    list $lines $under
}

proc ::retina::mc::predicted {database_path block {report ""} {limits ""}} {
    set defaults [paths $block]
    if {$report eq ""} {
        set report [dict get $defaults report]
    }
    if {$limits eq ""} {
        set limits [dict get $defaults limits]
    }
    set rows [rows $limits]
    set database [::retina::sized::load $database_path]
    set figures [report_figures $report]
    against_report $block $rows $database $database_path $figures [file join $report report.json]
}

# MISMATCH RUNS

proc ::retina::mc::sim_command {block row} {
    variable samples
    set command [list signoff sim signoff/$block.toml [bench $row] --samples $samples]
    if {[dict exists $row at]} {
        dict for {key values} [dict get $row at] {
            lappend command --at $key=[join $values ,]
        }
    }
    return $command
}

# The status and value of the row's own line in the output of signoff sim,
# such as "row symmetry_mc, met: 4.850982 % (at most 15) at tt input_na=1.0"
proc ::retina::mc::row_value {output name} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row status rest] && $row eq $name} {
            lappend found [list $status $rest]
        }
    }
    if {[llength $found] != 1} {
        fail "prints [llength $found] lines for row $name, not 1"
    }
    lassign [lindex $found 0] status rest

    # "not measured" is followed by the reason, which can begin with a count
    set value [lindex [split [string trim $rest]] 0]
    if {![regexp {^(met|missed|measured)( on the schematic)?$} $status] || ![finite $value]} {
        fail "prints '$status: $rest' for row $name, no figure"
    }
    list $status $value $rest
}

# Runs signoff from the project's root and keeps its output. Gives the exit
# code and the output.
proc ::retina::mc::run {command copy} {
    variable root
    set here [pwd]
    cd $root
    set status [catch {exec {*}$command 2>@1} output options]
    cd $here

    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            fail "cannot run [lindex $command 0]: $output"
        }
        set code [lindex $errorcode 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    ::retina::sized::write_text $copy "$output\n"
    list $code $output
}

# Gives the row's line, whether its ratio is under the warning bound, and
# why the run failed when it exits non-zero. A run without the row's figure
# is an error.
proc ::retina::mc::confirm {block row predicted output_folder} {
    variable samples
    variable warn_ratio
    set name [dict get $row name]
    set copy [file join $output_folder $block-$name.txt]
    lassign [run [sim_command $block $row] $copy] code output

    if {[catch {row_value $output $name} found]} {
        if {$code != 0} {
            fail "$block $name: signoff sim exits $code and $found (see $copy)"
        }
        fail "$block $name: signoff sim $found (see $copy)"
    }
    set figure [lindex $found 1]
    set ratio [ratio $predicted $figure "$block $name"]

    set within 1
    if {[dict exists $row min] && $figure < [dict get $row min]} {
        set within 0
    }
    if {[dict exists $row max] && $figure > [dict get $row max]} {
        set within 0
    }
    set line [format "%s %s: %s from %d samples (%s, %s), predicted %s, ratio %.4f" \
        $block $name [with_unit $figure $row] $samples [limit_words $row] \
        [expr {$within ? "met" : "missed"}] [with_unit $predicted $row] $ratio]
    set warned [expr {$ratio < $warn_ratio}]
    if {$warned} {
        append line " under $warn_ratio"
    }

    # A 3sigma figure is the mean plus 3 sigma; signoff's two values give
    # the lower side too, which a signed offset can reach first.
    if {[dict exists $row statistic] && [dict get $row statistic] eq "3sigma"
        && [regexp {values from (\S+) to (\S+)} [lindex $found 2] -> low high]} {
        append line " (mean less and plus 3 sigma: $low to $high)"
    }

    # signoff exits 1 when any row of the bench misses, so the figure is
    # still printed
    set failure ""
    if {$code != 0} {
        set failure "$block $name: signoff sim exits $code (see $copy)"
    }
    list $line $warned $failure
}

# Every prediction is read before the first run, so a gap in the database
# costs no simulation time.
proc ::retina::mc::plan {database_path blocks} {
    set database [::retina::sized::load $database_path]
    set work {}
    foreach block $blocks {
        foreach row [rows [dict get [paths $block] limits]] {
            lappend work [list $block $row [prediction $database $database_path $block [dict get $row name]]]
        }
    }
    return $work
}

# Splits --name value pairs from the other words; an unknown or unpaired
# option is an error.
proc ::retina::mc::options {words known} {
    set options {}
    set others {}
    while {[llength $words] > 0} {
        set words [lassign $words word]
        if {[string match --* $word]} {
            if {$word ni $known || [llength $words] == 0} {
                fail "unknown option or no value: $word"
            }
            set words [lassign $words value]
            dict set options $word $value
        } else {
            lappend others $word
        }
    }
    list $options $others
}
