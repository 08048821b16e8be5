package require tcltest 2
namespace import -force ::tcltest::*
source [file join $::root tool lib spec.tcl]
source [file join $::root tool lib corners.tcl]

set cases [file join $::root tests cases]
set locked [file join $::root signoff ab_pair.limits.toml]

proc case_text {} {
    set channel [open [file join $::root tests cases spec_pair.spec]]
    set text [read $channel]
    close $channel
    return $text
}

# Writes the pair case with new values for some keys and reads it back.
# Further arguments go to the reader.
proc spec_with {name edits args} {
    set lines {}
    set pending $edits
    foreach line [split [case_text] \n] {
        set key [lindex [split [string trim $line]] 0]
        if {[regexp {^\w} $line] && [dict exists $edits $key]} {
            set line [list $key [dict get $edits $key]]
            dict unset pending $key
        }
        lappend lines $line
    }
    if {[dict size $pending] > 0} {
        error "test setup: [dict keys $pending] not in the pair case"
    }
    ::retina::spec::read [makeFile [join $lines \n] $name.spec] {*}$args
}

# Writes the pair case with one text edit and reads it back.
proc read_edited {name from to} {
    set text [case_text]
    if {[string first $from $text] < 0} {
        error "test setup: '$from' is not in the pair case"
    }
    ::retina::spec::read [makeFile [string map [list $from $to] $text] $name.spec]
}

# The value of one key, or the error code and the message without the
# temporary folder.
proc outcome {name edits key} {
    if {[catch {spec_with $name $edits} result options]} {
        set folder [file normalize [temporaryDirectory]]/
        return [list [dict get $options -errorcode] [string map [list $folder ""] $result]]
    }
    return [dict get $result $key]
}

# GOOD SPECS

test spec-good-1 {the pixel pair spec reads} -body {
    set spec [::retina::spec::read [file join $::root spec ab_pixel.spec]]
    lmap key {pitch_um tau_ms tau_range_ms cap_ratio output_scale_na photocurrent_pa filter_cap_pf corners} {
        dict get $spec $key
    }
} -result {60 1 {1 10} 15 2 1000 1.0 {tt ss ff hot cold}}

test spec-good-2 {the pixel pair spec names only corners of the locked limits} -body {
    set corners [::retina::corners::read $locked]
    dict get [::retina::spec::read [file join $::root spec ab_pixel.spec] $corners $locked] corners
} -result {tt ss ff hot cold}

test spec-good-3 {the pair case reads with every key} -body {
    lsort [dict keys [::retina::spec::read [file join $cases spec_pair.spec]]]
} -result {cap_ratio corners filter_cap_pf output_scale_na photocurrent_pa pitch_um tau_ms tau_range_ms}

# MISSING, EMPTY AND GARBLED SPECS

test spec-missing-1 {a missing file fails naming the file} -body {
    ::retina::spec::read [file join $cases no_such_spec.spec]
} -returnCodes error -errorCode {RETINA SPEC} -match glob -result {*no_such_spec.spec: cannot read the spec file}

test spec-missing-2 {a folder in place of the file fails} -body {
    ::retina::spec::read $cases
} -returnCodes error -errorCode {RETINA SPEC} -match glob -result {*tests/cases: cannot read the spec file}

test spec-empty-1 {a spec with comments only fails} -body {
    ::retina::spec::read [file join $cases spec_empty.spec]
} -returnCodes error -errorCode {RETINA SPEC} -match glob -result {*spec_empty.spec: the spec is empty}

test spec-empty-2 {a file without text fails} -body {
    ::retina::spec::read [makeFile "" spec_blank.spec]
} -returnCodes error -errorCode {RETINA SPEC} -match glob -result {*spec_blank.spec: the spec is empty}

test spec-garbled-1 {an unclosed brace fails naming the file} -body {
    ::retina::spec::read [file join $cases spec_garbled.spec]
} -returnCodes error -errorCode {RETINA SPEC} -match glob -result {*spec_garbled.spec: not a dict of keys and values (unmatched open brace in dict)}

test spec-garbled-2 {a key without its value fails} -body {
    read_edited spec_garbled2 "cap_ratio       15" "cap_ratio"
} -returnCodes error -errorCode {RETINA SPEC} -match glob -result {*spec_garbled2.spec: not a dict of keys and values (missing value to go with key)}

test spec-garbled-3 {a key given twice fails} -body {
    read_edited spec_garbled3 "tau_ms          1" "tau_ms 1\ntau_ms 2"
} -returnCodes error -errorCode {RETINA SPEC} -match glob -result {*spec_garbled3.spec: key tau_ms is given twice}

# KEYS

test spec-key-1 {an unknown key is named} -body {
    read_edited spec_key1 "pitch_um        60" "pitch_um 60\nsupply_v 1.8"
} -returnCodes error -errorCode {RETINA SPEC} -match glob -result {*spec_key1.spec: unknown key supply_v (allowed: pitch_um tau_ms *)}

test spec-key-2 {a missing key is named} -body {
    read_edited spec_key2 "filter_cap_pf   1.0" ""
} -returnCodes error -errorCode {RETINA SPEC} -match glob -result {*spec_key2.spec: missing key filter_cap_pf}

# NUMBERS

# value, and the message after the key
set numbers {
    NaN       {'NaN' is not a number (allowed: 20 to 200)}
    Inf       {'Inf' is not a number (allowed: 20 to 200)}
    1e        {'1e' is not a number (allowed: 20 to 200)}
    {}        {'' is not a number (allowed: 20 to 200)}
    {60 70}   {'60 70' is not a number (allowed: 20 to 200)}
    060       {'060' is not a number (allowed: 20 to 200)}
    0x3C      {'0x3C' is not a number (allowed: 20 to 200)}
    60um      {'60um' is not a number (allowed: 20 to 200)}
}
set index 0
foreach {value message} $numbers {
    incr index
    test spec-number-$index "pitch_um '$value' is not a number" -body {
        outcome spec_number$index [list pitch_um $value] pitch_um
    } -result [list {RETINA SPEC} "spec_number$index.spec: key pitch_um: $message"]
}

test spec-number-whole-1 {a cap_ratio with a fraction fails} -body {
    outcome spec_whole1 {cap_ratio 15.5} cap_ratio
} -result {{RETINA SPEC} {spec_whole1.spec: key cap_ratio: '15.5' is not a whole number (allowed: 2 to 50)}}

test spec-number-whole-2 {a cap_ratio written as a decimal fails} -body {
    outcome spec_whole2 {cap_ratio 15.0} cap_ratio
} -result {{RETINA SPEC} {spec_whole2.spec: key cap_ratio: '15.0' is not a whole number (allowed: 2 to 50)}}

test spec-number-span-1 {a tau_range_ms of one number fails} -body {
    outcome spec_span1 {tau_range_ms 1} tau_range_ms
} -result {{RETINA SPEC} {spec_span1.spec: key tau_range_ms: '1' is not two numbers (allowed: two numbers, each 0.1 to 1000, first below second)}}

test spec-number-span-2 {a tau_range_ms of three numbers fails} -body {
    outcome spec_span2 {tau_range_ms {1 10 100}} tau_range_ms
} -result {{RETINA SPEC} {spec_span2.spec: key tau_range_ms: '1 10 100' is not two numbers (allowed: two numbers, each 0.1 to 1000, first below second)}}

test spec-number-span-3 {a tau_range_ms end that is not a number fails} -body {
    outcome spec_span3 {tau_range_ms {1 NaN}} tau_range_ms
} -result {{RETINA SPEC} {spec_span3.spec: key tau_range_ms: 'NaN' is not a number (allowed: two numbers, each 0.1 to 1000, first below second)}}

# RANGES

# key, least, greatest, just under, just over, other keys the case needs
set ranges {
    pitch_um        20  200    19.99 200.01   {}
    tau_ms          0.1 100    0.099 100.1    {tau_range_ms {0.1 1000}}
    cap_ratio       2   50     1     51       {}
    output_scale_na 0.1 100    0.099 100.1    {}
    photocurrent_pa 10  100000 9.99  100000.1 {}
    filter_cap_pf   0.1 5      0.099 5.01     {}
}
foreach {key least greatest under over others} $ranges {
    test spec-range-$key "$key passes at $least and $greatest, fails at $under and $over" -body {
        set results {}
        foreach end {least greatest under over} {
            lappend results [outcome spec_range_${key}_$end [dict merge $others [list $key [set $end]]] $key]
        }
        set results
    } -result [list $least $greatest \
        [list {RETINA SPEC} "spec_range_${key}_under.spec: key $key: $under is outside $least to $greatest"] \
        [list {RETINA SPEC} "spec_range_${key}_over.spec: key $key: $over is outside $least to $greatest"]]
}

test spec-range-tau_range_ms {tau_range_ms passes at 0.1 and 1000, fails at 0.099 and 1000.1} -body {
    list \
        [outcome spec_range_span_least {tau_range_ms {0.1 10}} tau_range_ms] \
        [outcome spec_range_span_greatest {tau_range_ms {1 1000}} tau_range_ms] \
        [outcome spec_range_span_under {tau_range_ms {0.099 10}} tau_range_ms] \
        [outcome spec_range_span_over {tau_range_ms {1 1000.1}} tau_range_ms]
} -result {{0.1 10} {1 1000} {{RETINA SPEC} {spec_range_span_under.spec: key tau_range_ms: 0.099 is outside 0.1 to 1000}} {{RETINA SPEC} {spec_range_span_over.spec: key tau_range_ms: 1000.1 is outside 0.1 to 1000}}}

# TAU AGAINST ITS RANGE

test spec-tau-1 {tau_ms at either end of tau_range_ms passes} -body {
    list \
        [outcome spec_tau1_low {tau_ms 1 tau_range_ms {1 10}} tau_ms] \
        [outcome spec_tau1_high {tau_ms 10 tau_range_ms {1 10}} tau_ms]
} -result {1 10}

test spec-tau-2 {tau_ms below tau_range_ms fails naming both keys} -body {
    outcome spec_tau2 {tau_ms 0.99 tau_range_ms {1 10}} tau_ms
} -result {{RETINA SPEC} {spec_tau2.spec: key tau_ms: 0.99 is outside tau_range_ms 1 to 10}}

test spec-tau-3 {tau_ms above tau_range_ms fails naming both keys} -body {
    outcome spec_tau3 {tau_ms 10.1 tau_range_ms {1 10}} tau_ms
} -result {{RETINA SPEC} {spec_tau3.spec: key tau_ms: 10.1 is outside tau_range_ms 1 to 10}}

test spec-tau-4 {tau_range_ms in the wrong order fails} -body {
    outcome spec_tau4 {tau_range_ms {10 1}} tau_range_ms
} -result {{RETINA SPEC} {spec_tau4.spec: key tau_range_ms: 10 is not below 1 (allowed: two numbers, each 0.1 to 1000, first below second)}}

test spec-tau-5 {tau_range_ms with equal ends fails} -body {
    outcome spec_tau5 {tau_ms 5 tau_range_ms {5 5}} tau_range_ms
} -result {{RETINA SPEC} {spec_tau5.spec: key tau_range_ms: 5 is not below 5 (allowed: two numbers, each 0.1 to 1000, first below second)}}

# CORNERS

test spec-corner-1 {a corner the locked limits lack fails naming the limits file} -body {
    set corners [::retina::corners::read $locked]
    spec_with spec_corner1 {corners {tt nocorner}} $corners $locked
} -returnCodes error -errorCode {RETINA SPEC} -match glob -result "*spec_corner1.spec: key corners: corner nocorner is not defined in $locked (defined: tt ss ff hot cold)"

test spec-corner-2 {a corner named twice fails} -body {
    outcome spec_corner2 {corners {tt ss tt}} corners
} -result {{RETINA SPEC} {spec_corner2.spec: key corners: corner tt is named twice}}

test spec-corner-3 {an empty corner list fails} -body {
    outcome spec_corner3 {corners {}} corners
} -result {{RETINA SPEC} {spec_corner3.spec: key corners: '' is not a list of at least one corner name}}

test spec-corner-4 {the corner names are not checked without the corners} -body {
    outcome spec_corner4 {corners {tt nocorner}} corners
} -result {tt nocorner}

test spec-corner-5 {a spec corner list that is a subset of the limits passes} -body {
    set corners [::retina::corners::read $locked]
    dict get [spec_with spec_corner5 {corners {ss cold}} $corners $locked] corners
} -result {ss cold}

test spec-corner-6 {three arguments after the path fail} -body {
    ::retina::spec::read [file join $cases spec_pair.spec] {} {} {}
} -returnCodes error -errorCode {TCL WRONGARGS} -match glob -result {wrong # args*}
