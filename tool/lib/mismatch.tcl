namespace eval ::retina::mismatch {
    variable pairs 200
    variable seed 1
    # currents in half decades from 10^-11.5 to 10^-8 A, as exponents of ten
    variable decades {-11.5 -11 -10.5 -10 -9.5 -9 -8.5 -8}
    # The vth0 term with gm/ID from the dc sweep at VDD/2 predicts a pair's
    # spread to first order. At tt the measured spreads run from 0.80 to
    # 1.19 of it (pfet_01v8_lvt about 9% under on average, a diode-connected
    # 0.5/1 nfet 19% over), so the bound takes this much on top of its three
    # standard errors. A slip of sqrt 2 still falls outside.
    variable allowance 0.1
    variable bound_sigmas 3
    variable top_inversion 3
}

proc ::retina::mismatch::fail {message} {
    return -code error -errorcode {RETINA MISMATCH} $message
}

# MODEL CARD
# The kit's model files that the typical section with mismatch loads: the
# global parameters, which hold sw_mm_vth0_MODEL, and the FET subcircuits.
proc ::retina::mismatch::kit_files {corner kit} {
    set lines [::retina::characterise::model_lines tt [dict merge $corner {process tt_mm}] $kit]
    set global ""
    set fets ""
    foreach line $lines {
        if {[regexp {^\.include\s+(\S+models_global\.spice)$} $line -> path]} { set global $path }
        if {[regexp {^\.include\s+(\S+models_fet\.spice)$} $line -> path]} { set fets $path }
        if {[regexp {^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)} $line -> value] && $value != 1} {
            fail "the kit's section tt_mm sets MC_MM_SWITCH to $value, so it samples no mismatch"
        }
    }
    if {$global eq "" || $fets eq ""} {
        fail "the kit's section tt_mm names no models_global.spice or models_fet.spice"
    }
    list $lines $global $fets
}

proc ::retina::mismatch::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Pelgrom figure of the model's threshold in V um, in the kit's pair
# convention (sigma of the difference of two devices is A sqrt(2 / WL)).
proc ::retina::mismatch::vth0_figure {model global_text} {
    if {![regexp -line "^\\+?\\s*sw_mm_vth0_${model}\\s*=\\s*(\[-+0-9.eE\]+)" $global_text -> value]
        || ![string is double -strict $value] || $value <= 0} {
        fail "the kit gives no vth0 mismatch figure for $model"
    }
    return $value
}

# Factor on the vth0 term at a size. Where the kit multiplies its whole
# threshold shift, mismatch included, by a size polynomial (nfet_01v8),
# that product is evaluated at W and L; elsewhere the term stands alone.
proc ::retina::mismatch::size_factor {model fet_text w l} {
    set start [string first ".subckt  $model " $fet_text]
    if {$start < 0} {
        set start [string first ".subckt $model " $fet_text]
    }
    if {$start < 0} {
        fail "the kit's FET models hold no subcircuit $model"
    }
    set end [string first ".ends" $fet_text $start]
    set body [string range $fet_text $start $end]
    if {![regexp -line {^\+\s*delvto\s*=\s*\{(.*)\}\s*$} $body -> delvto]} {
        fail "$model: the kit's subcircuit sets no delvto"
    }
    if {[string match "*sw_mm_vth0_$model*" $delvto]} {
        return 1.0
    }
    set start [string first "swx_vth*(" $delvto]
    if {![regexp -line "^\\+\\s*swx_vth\\s*=.*sw_mm_vth0_$model" $body] || $start < 0} {
        fail "$model: the kit's delvto carries no vth0 mismatch term that the tool can read"
    }
    set product [factors [string range $delvto [expr {$start + 8}] end]]
    set numeric [regsub -all {\ml\M} [regsub -all {\mw\M} $product "double($w)"] "double($l)"]
    set bare [regsub -all {[0-9.]+[eE][-+]?[0-9]+} [string map {double {}} $numeric] {}]
    if {[regexp {[A-Za-z_]} $bare]} {
        fail "$model: the size factor '$product' names more than W and L"
    }
    expr $numeric
}

# The leading product of parenthesised factors of a text, such as
# (a)*(b/(c*d))*(e) of "(a)*(b/(c*d))*(e)+f", parentheses nested.
proc ::retina::mismatch::factors {text} {
    set product ""
    set depth 0
    set index 0
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        if {$depth == 0 && $char ne "("} {
            if {$char eq "*" && [string index $text $index+1] eq "("} {
                append product $char
                incr index
                continue
            }
            break
        }
        if {$char eq "("} { incr depth }
        if {$char eq ")"} { incr depth -1 }
        append product $char
        incr index
    }
    if {$depth != 0 || $product eq ""} {
        fail "the size factor '$text' does not close its parentheses"
    }
    return $product
}

# Spread of ln(I2 / I1) for a pair at one size and current that the vth0
# term gives: gm/ID times A sqrt(2 / WL).
proc ::retina::mismatch::model_card {gm_over_id figure factor w l} {
    expr {$gm_over_id * $figure * $factor * sqrt(2.0 / ($w * $l))}
}

# Three standard errors of a spread from n pairs, plus the allowance.
proc ::retina::mismatch::bound {count} {
    variable allowance
    variable bound_sigmas
    if {![string is integer -strict $count] || $count < 2} {
        fail "$count pairs give no spread"
    }
    expr {$bound_sigmas / sqrt(2.0 * ($count - 1)) + $allowance}
}

# A measured spread must lie within its sampling bound of the model card's.
proc ::retina::mismatch::check_spread {what spread expected count} {
    foreach value [list $spread $expected] {
        if {![string is double -strict $value] || $value != $value || $value <= 0} {
            fail "$what: spread '$value' is not a number above zero"
        }
    }
    set limit [bound $count]
    set ratio [expr {$spread / $expected}]
    if {abs($ratio - 1.0) > $limit} {
        fail "$what: the spread [format %.4g $spread] is [format %.3f $ratio] of the model card's [format %.4g $expected], outside its sampling bound of [format %.3f $limit]"
    }
    return $ratio
}

# DECK
# Each pair is a mirror: the first device is diode-connected on a current
# exp(v(control)), the second shares its gate, and its drain copies the
# first's, so the ratio of their currents holds only mismatch. One dc sweep
# of the control voltage steps every pair through the currents.
proc ::retina::mismatch::deck {model corner kit sizes} {
    variable pairs
    variable seed
    variable decades

    lassign [kit_files $corner $kit] models
    set type [::retina::characterise::device_type tt $model]
    set lines [list "retina mismatch: $model at tt with mismatch" {*}$models]
    lappend lines ".option seed=$seed gmin=1e-15" ".temp [dict get $corner temp]" "vcontrol control 0 0"
    set index 0
    foreach size $sizes {
        lassign $size w l
        for {set k 0} {$k < $pairs} {incr k} {
            set tag s${index}p$k
            if {$type eq "n"} {
                lappend lines "b$tag 0 a$tag i = exp(v(control))"
            } else {
                lappend lines "b$tag a$tag 0 i = exp(v(control))"
            }
            lappend lines "xa$tag a$tag a$tag 0 0 $model w=$w l=$l" \
                "e$tag b$tag 0 a$tag 0 1" "v$tag b$tag c$tag 0" \
                "xb$tag c$tag a$tag 0 0 $model w=$w l=$l"
        }
        incr index
    }
    set step [expr {log(10) * ([lindex $decades 1] - [lindex $decades 0])}]
    set start [expr {log(10) * [lindex $decades 0]}]
    set stop [expr {log(10) * [lindex $decades end] + $step / 10.0}]
    lappend lines ".control" "set noaskquit" "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    lappend lines "dc vcontrol $start $stop $step"
    set index 0
    foreach size $sizes {
        set columns {}
        for {set k 0} {$k < $pairs} {incr k} {
            lappend columns "i(vs${index}p$k)"
        }
        lappend lines "wrdata size$index.txt [join $columns]"
        incr index
    }
    lappend lines {echo "done = 1"} ".endc" ".end"
    return "[join $lines \n]\n"
}

proc ::retina::mismatch::run {model corner kit sizes folder} {
    lassign [::retina::characterise::ngspice_run $folder [deck $model $corner $kit $sizes]] status message
    if {$status} {
        fail "$model: ngspice failed: [string range $message 0 300] (log in $folder/run.log)"
    }
}

# The ln ratio of every pair at every size and current, from the run's
# tables; a missing table, row or column, or a garbled value fails.
proc ::retina::mismatch::collect {model sizes folder} {
    variable pairs
    variable decades
    set log [file join $folder run.log]
    if {![file readable $log]} {
        fail "$model: ngspice wrote no run.log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation interrupted|timestep too small} $line]} {
            fail "$model: ngspice: [string trim $line]"
        }
    }
    if {![regexp -line {^done = 1\s*$} $text]} {
        fail "$model: the run log ends before the deck did"
    }

    set ratios {}
    set index 0
    foreach size $sizes {
        lassign $size w l
        set path [file join $folder size$index.txt]
        if {![file readable $path]} {
            fail "$model $w/$l: ngspice wrote no [file tail $path]"
        }
        set channel [open $path]
        set rows [split [string trim [read $channel]] \n]
        close $channel
        if {[llength [lindex $rows 0]] != $pairs + 1} {
            fail "$model $w/$l: [file tail $path] has [llength [lindex $rows 0]] columns, not [expr {$pairs + 1}]"
        }
        set rows [lrange $rows 1 end]
        if {[llength $rows] != [llength $decades]} {
            fail "$model $w/$l: [file tail $path] holds [llength $rows] currents, not [llength $decades]"
        }
        foreach row $rows decade $decades {
            if {[llength $row] != $pairs + 1} {
                fail "$model $w/$l: [file tail $path]: a row has [llength $row] columns, not [expr {$pairs + 1}]"
            }
            foreach value $row {
                if {![string is double -strict $value] || $value != $value} {
                    fail "$model $w/$l: [file tail $path]: '$value' is not a number"
                }
            }
            set current [expr {exp([lindex $row 0])}]
            if {abs(log10($current) - $decade) > 1e-6} {
                fail "$model $w/$l: [file tail $path]: a row at [format %.4g $current] A, not 1e$decade A"
            }
            set list {}
            foreach copy [lrange $row 1 end] {
                set copy [expr {abs($copy)}]
                if {$copy <= 0} {
                    fail "$model $w/$l: a pair carries no current at [format %.3g $current] A"
                }
                lappend list [expr {log($copy / $current)}]
            }
            dict set ratios $index [format %.4g $current] $list
        }
        incr index
    }
    return $ratios
}

proc ::retina::mismatch::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "$count values give no spread"
    }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    list $mean [expr {sqrt($squares / ($count - 1))}]
}

# Spread of each size at each current, checked against the model card with
# gm/ID from the typical corner's data at the device's own size.
proc ::retina::mismatch::reduce {model sizes ratios tt_data figure fet_text} {
    variable pairs
    variable top_inversion
    set entries {}
    set index 0
    foreach size $sizes {
        lassign $size w l
        set factor [size_factor $model $fet_text $w $l]
        set spreads {}
        set means {}
        set cards {}
        set kept {}
        foreach current [dict keys [dict get $ratios $index]] {
            # above the gm/ID table the model card has no figure to check against
            if {[::retina::devices::inversion $tt_data $model $current $w $l 0] > $top_inversion} continue
            lappend kept $current
            lassign [statistics [dict get $ratios $index $current]] mean spread
            set gm_over_id [::retina::devices::gm_over_id $tt_data $model $current $w $l 0]
            set card [model_card $gm_over_id $figure $factor $w $l]
            check_spread "$model $w/$l at [format %.3g $current] A" $spread $card $pairs
            lappend spreads $spread
            lappend means $mean
            lappend cards $card
        }
        if {[llength $kept] < 2} {
            fail "$model $w/$l: fewer than two of the sampled currents lie below IC $top_inversion"
        }
        lappend entries [dict create w $w l $l currents $kept spread $spreads mean $means \
            model_card $cards size_factor $factor]
        incr index
    }
    dict create model $model corner tt pairs $pairs vth0_figure $figure bound [bound $pairs] sizes $entries
}

proc ::retina::mismatch::write {data path source} {
    set lines [list "# written by tool/retina mismatch from $source; do not edit"]
    dict for {key value} $data {
        if {$key eq "sizes"} {
            lappend lines "sizes \{"
            foreach entry $value {
                lappend lines "    [list $entry]"
            }
            lappend lines "\}"
        } else {
            lappend lines [list $key $value]
        }
    }
    ::retina::sized::write_text $path "[join $lines \n]\n"
}

# COMMAND
proc ::retina::mismatch::characterise {model corners kit plans folder source} {
    if {![dict exists $corners tt]} {
        fail "the limits define no tt corner to sample mismatch at"
    }
    set output [file join $folder mismatch-$model.tcl]
    file delete -force $output
    set tt_data [::retina::devices::load [file join $folder tt.tcl]]
    set sizes {}
    foreach size [::retina::characterise::sizes_of $plans 0] {
        lassign $size name w l
        if {$name eq $model} {
            lappend sizes [list $w $l]
        }
    }
    lappend sizes [list $::retina::characterise::reference_w $::retina::characterise::reference_l]
    set sizes [lsort -unique $sizes]

    set corner [dict get $corners tt]
    lassign [kit_files $corner $kit] - global fets
    set figure [vth0_figure $model [read_text $global]]
    set fet_text [read_text $fets]
    set run_folder [file join $folder run-mismatch-$model]
    run $model $corner $kit $sizes $run_folder
    set ratios [collect $model $sizes $run_folder]
    write [reduce $model $sizes $ratios $tt_data $figure $fet_text] $output $source
}

# LOOKUPS
proc ::retina::mismatch::load {path} {
    if {[catch {::retina::sized::data_file $path \
            "no mismatch data (run retina mismatch for this device type)" "not a dict of mismatch data"} body]} {
        fail $body
    }
    foreach key {model pairs sizes} {
        if {![dict exists $body $key]} {
            fail "$path: missing key '$key'"
        }
    }

    set model [dict get $body model]
    set transistors [dict keys [dict filter $::retina::plan::models script {name entry} {
        expr {[dict get $entry type] in {n p}}
    }]]
    if {$model ni $transistors} {
        fail "$path: key model: '$model' is not one of the kit's transistors ($transistors)"
    }
    # retina mismatch names its output mismatch-MODEL.tcl, and retina size
    # picks a table by that name alone
    if {[regexp {^mismatch-(.+)\.tcl$} [file tail $path] -> named] && $named ne $model} {
        fail "$path: key model: '$model', but the file is named for $named"
    }

    set pairs [dict get $body pairs]
    if {![string is integer -strict $pairs] || $pairs < 2} {
        fail "$path: key pairs: '$pairs' is not a whole number of at least 2"
    }

    check_sizes $path $model [dict get $body sizes]
    dict set body source $path
    return $body
}

proc ::retina::mismatch::is_positive {value} {
    expr {[string is double -strict $value] && $value == $value && $value > 0}
}

# SIZES CHECK
# Every entry is checked here, because spread would meet a garbled list
# only in the middle of a lookup, with a bare Tcl error. Entries are walked
# as lists, since a dict would merge a repeated key or size without a word.
proc ::retina::mismatch::check_sizes {path model sizes} {
    if {[catch {llength $sizes} count]} {
        fail "$path: key sizes is not a list of entries"
    }
    if {$count == 0} {
        fail "$path: key sizes holds no entry"
    }
    set seen {}
    set number 0
    foreach entry $sizes {
        incr number
        set at "$path: $model sizes entry $number"
        if {[catch {llength $entry} length] || $length % 2} {
            fail "$at: not pairs of keys and values"
        }
        set keys {}
        foreach {key -} $entry {
            if {$key in $keys} {
                fail "$at: key '$key' is given twice"
            }
            lappend keys $key
        }
        foreach key {w l} {
            if {![dict exists $entry $key]} {
                fail "$at: missing key '$key'"
            }
            if {![is_positive [dict get $entry $key]]} {
                fail "$at: $key '[dict get $entry $key]' is not a number above zero"
            }
        }
        set w [dict get $entry w]
        set l [dict get $entry l]
        set at "$path: $model $w/$l"

        # same tolerance as the lookup, which takes the first size that matches
        foreach {other_number other_w other_l} $seen {
            if {abs($other_w - $w) <= 1e-9 && abs($other_l - $l) <= 1e-9} {
                fail "$at: the same size as sizes entry $other_number"
            }
        }
        lappend seen $number $w $l

        foreach key {currents spread} {
            if {![dict exists $entry $key]} {
                fail "$at: missing key '$key'"
            }
            set values [dict get $entry $key]
            if {[catch {llength $values}]} {
                fail "$at: $key '$values' is not a list"
            }
            foreach value $values {
                if {![is_positive $value]} {
                    fail "$at: [expr {$key eq "currents" ? "current" : $key}] '$value' is not a number above zero"
                }
            }
        }
        set currents [dict get $entry currents]
        set spreads [dict get $entry spread]
        if {[llength $currents] != [llength $spreads]} {
            fail "$at: [llength $currents] currents against [llength $spreads] spread values"
        }
        if {[llength $currents] < 2} {
            fail "$at: sampled at [expr {[llength $currents] ? "1 current" : "no current"}], too few to interpolate"
        }
        set sorted [lsort -real $currents]
        foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
            if {$low == $high} {
                fail "$at: current $high is given twice"
            }
        }
    }
}

# Pair spread of ln current at a size, linear in ln current between the
# measured currents; a size not measured or a current outside them fails.
proc ::retina::mismatch::spread {tables model w l current} {
    if {![dict exists $tables $model]} {
        fail "no mismatch data for $model"
    }
    set data [dict get $tables $model]
    if {![string is double -strict $current] || !($current > 0)} {
        fail "$model $w/$l: current '$current' is not above zero"
    }
    foreach entry [dict get $data sizes] {
        if {abs([dict get $entry w] - $w) > 1e-9 || abs([dict get $entry l] - $l) > 1e-9} continue
        set points {}
        foreach at [dict get $entry currents] value [dict get $entry spread] {
            lappend points [list $at $value]
        }
        set points [lsort -real -index 0 $points]
        foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
            lassign $low current_a spread_a
            lassign $high current_b spread_b
            if {$current >= $current_a * (1 - 1e-9) && $current <= $current_b * (1 + 1e-9)} {
                set fraction [expr {log($current / $current_a) / log($current_b / $current_a)}]
                return [expr {$spread_a + $fraction * ($spread_b - $spread_a)}]
            }
        }
        fail "[dict get $data source]: $model $w/$l at [format %.3g $current] A lies outside the measured currents"
    }
    fail "[dict get $data source]: $model was not sampled at $w/$l"
}

# Pair spread of a series chain on one gate: each segment's share of the
# chain's squares weighs its own spread, all at the chain's current.
proc ::retina::mismatch::chain {tables segments current} {
    set total 0.0
    foreach segment $segments {
        set total [expr {$total + [dict get $segment l] / double([dict get $segment w])}]
    }
    set sum 0.0
    foreach segment $segments {
        dict with segment {}
        set weight [expr {$l / double($w) / $total}]
        set value [spread $tables $model $w $l $current]
        set sum [expr {$sum + ($weight * $value) ** 2}]
    }
    expr {sqrt($sum)}
}
