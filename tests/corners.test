package require tcltest 2
namespace import -force ::tcltest::*
source [file join $::root tool lib corners.tcl]

set cases [file join $::root tests cases]
set locked [file join $::root signoff ab_pair.limits.toml]
set cold_first [file join $cases limits_cold_first.toml]
set cold_last [file join $cases limits_cold_last.toml]

# Writes the cold-first case with one edit and reads it back.
proc read_edited {name from to} {
    read_case_edited limits_cold_first.toml $name $from $to
}

proc read_case_edited {case name from to} {
    set channel [open [file join $::root tests cases $case]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "test setup: '$from' is not in $case"
    }
    ::retina::corners::read [makeFile [string map [list $from $to] $text] $name.toml]
}

# Puts a python3 stand-in with the given shell body ahead on PATH.
set real_python [lindex [auto_execok python3] 0]
proc stand_in {name body} {
    set folder [makeDirectory $name]
    set path [file join $folder python3]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $path -permissions 0755
    set ::env(PATH) $folder:$::env(PATH)
}

# the ss_low corner of the cold-first case, as written there
set ss_low "name = \"ss_low\"\nprocess = \"ss\"\nvdd = 1.62\ntemp = 27\nres = \"high\"\ncap = \"high\""

# LOCKED LIMITS

test corners-locked-1 {the locked limits give five corners in file order} -body {
    dict keys [::retina::corners::read $locked]
} -result {tt ss ff hot cold}

test corners-locked-2 {ss is at 1.62 V with high res and cap} -body {
    dict get [::retina::corners::read $locked] ss
} -result {process ss vdd 1.62 temp 27 res high cap high}

test corners-locked-3 {a corner without passives takes typ} -body {
    dict get [::retina::corners::read $locked] cold
} -result {process tt vdd 1.8 temp -40 res typ cap typ}

test corners-locked-4 {every locked corner has the five keys} -body {
    lsort -unique [lmap {name corner} [::retina::corners::read $locked] {dict keys $corner}]
} -result {{process vdd temp res cap}}

# SLOW-AND-COLD CROSSING

test corners-crossing-1 {the locked crossing is ss at 1.62 V and -40 C} -body {
    ::retina::corners::crossing [::retina::corners::read $locked]
} -result {slow_cold {process ss vdd 1.62 temp -40 res high cap high}}

test corners-crossing-2 {cold first, lower ss first} -body {
    ::retina::corners::crossing [::retina::corners::read $cold_first]
} -result {slow_cold {process ss vdd 1.62 temp -40 res high cap high}}

test corners-crossing-3 {cold last, lower ss last} -body {
    ::retina::corners::crossing [::retina::corners::read $cold_last]
} -result {slow_cold {process ss vdd 1.62 temp -40 res high cap high}}

test corners-crossing-4 {the two cases hold the corners in opposite order} -body {
    list [dict keys [::retina::corners::read $cold_first]] [dict keys [::retina::corners::read $cold_last]]
} -result {{cold ss_low ss_high tt hot} {hot tt ss_high ss_low cold}}

test corners-crossing-5 {no ss corner fails} -body {
    ::retina::corners::crossing [dict remove [::retina::corners::read $locked] ss]
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {no corner has process ss, so the slow-and-cold crossing cannot be built (corners: tt ff hot cold)}

test corners-crossing-6 {two ss corners at the lowest vdd with other passives fail} -body {
    ::retina::corners::crossing [read_edited limits_tie "vdd = 1.7\n" "vdd = 1.62\n"]
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {ss corners ss_high ss_low share the lowest vdd 1.62 but differ in res and cap, so the slow-and-cold crossing is ambiguous}

test corners-crossing-7 {two ss corners at the lowest vdd with equal passives agree} -body {
    ::retina::corners::crossing [read_edited limits_twin "vdd = 1.7\ntemp = -20\nres = \"low\"\ncap = \"low\"" "vdd = 1.62\ntemp = -20\nres = \"high\"\ncap = \"high\""]
} -result {slow_cold {process ss vdd 1.62 temp -40 res high cap high}}

test corners-crossing-8 {two ss corners at the lowest vdd with equal passives, colder first} -body {
    ::retina::corners::crossing [::retina::corners::read [file join $cases weak_limits_twin_first.toml]]
} -result {slow_cold {process ss vdd 1.62 temp -40 res high cap high}}

test corners-crossing-9 {the same two ss corners, colder last} -body {
    ::retina::corners::crossing [::retina::corners::read [file join $cases weak_limits_twin_last.toml]]
} -result {slow_cold {process ss vdd 1.62 temp -40 res high cap high}}

test corners-crossing-10 {an ss corner 1 mV above the lowest with other passives leaves the pick to the lowest} -body {
    list [::retina::corners::crossing [read_edited limits_above_first "vdd = 1.7\n" "vdd = 1.621\n"]] \
        [::retina::corners::crossing [read_case_edited limits_cold_last.toml limits_above_last "vdd = 1.7\n" "vdd = 1.621\n"]]
} -result {{slow_cold {process ss vdd 1.62 temp -40 res high cap high}} {slow_cold {process ss vdd 1.62 temp -40 res high cap high}}}

test corners-crossing-11 {an ss corner 1 mV below the lowest takes the pick with its passives} -body {
    list [::retina::corners::crossing [read_edited limits_below_first "vdd = 1.7\n" "vdd = 1.619\n"]] \
        [::retina::corners::crossing [read_case_edited limits_cold_last.toml limits_below_last "vdd = 1.7\n" "vdd = 1.619\n"]]
} -result {{slow_cold {process ss vdd 1.619 temp -40 res low cap low}} {slow_cold {process ss vdd 1.619 temp -40 res low cap low}}}

test corners-crossing-12 {no corners at all fail} -body {
    ::retina::corners::crossing {}
} -returnCodes error -errorCode {RETINA CORNERS} -result {no corner has process ss, so the slow-and-cold crossing cannot be built (corners: )}

# MISSING AND GARBLED FILES

test corners-missing-1 {a missing file fails naming the file} -body {
    ::retina::corners::read [file join $cases no_such_limits.toml]
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*no_such_limits.toml: cannot read the limits file}

test corners-garbled-1 {garbled TOML fails with python's last line} -body {
    ::retina::corners::read [file join $cases limits_garbled.toml]
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_garbled.toml: python3 cannot convert the TOML (tomllib.TOMLDecodeError: Illegal character*line 7*)}

test corners-garbled-2 {an inf supply that JSON cannot carry fails} -body {
    read_edited limits_inf "vdd = 1.62\n" "vdd = inf\n"
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_inf.toml: the JSON from python3 does not parse*}

test corners-garbled-3 {python3 that cannot be run fails naming the file} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [makeDirectory no_tools]
} -body {
    ::retina::corners::read $locked
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result "$locked: python3 cannot convert the TOML (couldn't execute \"python3\"*)"

test corners-garbled-4 {a file without corners fails} -body {
    ::retina::corners::read [makeFile "kind = \"analog\"\nkit = \"sky130\"\n" limits_nocorner.toml]
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_nocorner.toml: no \[\[corner\]\] table}

test corners-garbled-5 {a corner that is not a table fails} -body {
    ::retina::corners::read [makeFile "corner = \[\"tt\"\]\n" limits_flat.toml]
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_flat.toml: corner 1 is not a table}

# PYTHON STDERR

test corners-python-1 {a warning on stderr with exit status 0 reads the locked limits} -setup {
    set saved $::env(PATH)
    stand_in python_warning "echo 'warning: stand-in python3' >&2\nexec '$real_python' \"\$@\""
} -body {
    list [dict keys [::retina::corners::read $locked]] [dict exists [::retina::corners::load $locked] corner]
} -cleanup {
    set ::env(PATH) $saved
} -result {{tt ss ff hot cold} 1} -errorOutput [string repeat "retina: python3 warned on $locked: warning: stand-in python3\n" 2]

test corners-python-2 {a warning ahead of a TOML error fails with python's last line} -setup {
    set saved $::env(PATH)
    stand_in python_warning "echo 'warning: stand-in python3' >&2\nexec '$real_python' \"\$@\""
} -body {
    ::retina::corners::read [file join $cases limits_garbled.toml]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_garbled.toml: python3 cannot convert the TOML (tomllib.TOMLDecodeError: Illegal character*line 7*)}

test corners-python-3 {a non-zero exit after a lone stderr line fails quoting it} -setup {
    set saved $::env(PATH)
    stand_in python_exit "echo 'first line' >&2\necho 'last line' >&2\nexit 3"
} -body {
    ::retina::corners::read $locked
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -errorCode {RETINA CORNERS} -result "$locked: python3 cannot convert the TOML (last line)"

test corners-python-4 {a non-zero exit with nothing on stderr fails} -setup {
    set saved $::env(PATH)
    stand_in python_silent "exit 3"
} -body {
    ::retina::corners::read $locked
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -errorCode {RETINA CORNERS} -result "$locked: python3 cannot convert the TOML (child process exited abnormally)"

test corners-python-5 {exit status 0 with a warning and no JSON fails} -setup {
    set saved $::env(PATH)
    stand_in python_empty "echo 'warning: stand-in python3' >&2"
} -body {
    ::retina::corners::read $locked
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result "$locked: the JSON from python3 does not parse*" \
    -errorOutput "retina: python3 warned on $locked: warning: stand-in python3\n"

# Runs retina corners on the pixel's spec and the locked limits, and
# returns its exit status, what it printed and what it wrote to stderr.
proc corners_command {name} {
    set errors [file join [temporaryDirectory] $name.stderr]
    set status [catch {exec tclsh [file join $::root tool retina] corners \
        [file join $::root spec ab_pixel.spec] $::locked 2> $errors} printed]
    set channel [open $errors]
    set written [read $channel]
    close $channel
    list $status $printed $written
}

test corners-python-6 {each stderr line of a successful python3 run reaches the tool's stderr, and the corners are printed} -setup {
    set saved $::env(PATH)
    stand_in python_warning_twice "echo 'warning: stand-in python3' >&2\necho '  second line' >&2\nexec '$real_python' \"\$@\""
} -body {
    corners_command warning_twice
} -cleanup {
    set ::env(PATH) $saved
} -result [list 0 {tt ss ff hot cold slow_cold} \
    "retina: python3 warned on $locked: warning: stand-in python3\nretina: python3 warned on $locked:   second line\n"]

test corners-python-7 {a python3 run that writes nothing to stderr leaves the tool's stderr empty} -setup {
    set saved $::env(PATH)
    stand_in python_quiet "exec '$real_python' \"\$@\""
} -body {
    corners_command quiet
} -cleanup {
    set ::env(PATH) $saved
} -result {0 {tt ss ff hot cold slow_cold} {}}

# KEYS

test corners-key-1 {a corner without vdd fails} -body {
    read_edited limits_key1 "vdd = 1.62\n" ""
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_key1.toml: corner ss_low: missing key vdd}

test corners-key-2 {a corner without name fails with its position} -body {
    read_edited limits_key2 "name = \"ss_low\"\n" ""
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_key2.toml: corner 2: missing key name}

test corners-key-3 {a corner without process fails} -body {
    read_edited limits_key3 "name = \"ss_low\"\nprocess = \"ss\"\n" "name = \"ss_low\"\n"
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_key3.toml: corner ss_low: missing key process}

test corners-key-4 {a corner without temp fails} -body {
    read_edited limits_key4 "temp = -40\n" ""
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_key4.toml: corner cold: missing key temp}

test corners-key-5 {a corner key the tool does not read fails} -body {
    read_edited limits_key5 "temp = -40\n" "temp = -40\nparams = {vddio = 3.0}\n"
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_key5.toml: corner cold: key params is not read by the tool*}

test corners-key-6 {a name defined twice fails} -body {
    read_edited limits_key6 "name = \"ss_high\"" "name = \"ss_low\""
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_key6.toml: corner ss_low: corner ss_low is defined twice}

# VALUES

test corners-value-1 {a process outside tt ss ff sf fs fails} -body {
    read_edited limits_value1 "process = \"ss\"\nvdd = 1.62" "process = \"nokit\"\nvdd = 1.62"
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_value1.toml: corner ss_low: key process: 'nokit' is not one of tt ss ff sf fs}

test corners-value-2 {a vdd that is not a number fails} -body {
    read_edited limits_value2 "vdd = 1.62\n" "vdd = \"high\"\n"
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_value2.toml: corner ss_low: key vdd: 'high' is not a number}

test corners-value-3 {a temp that is not a number fails} -body {
    read_edited limits_value3 "temp = -40\n" "temp = \"cold\"\n"
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_value3.toml: corner cold: key temp: 'cold' is not a number}

test corners-value-4 {res without cap fails} -body {
    read_edited limits_value4 $ss_low [string map [list "\ncap = \"high\"" ""] $ss_low]
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_value4.toml: corner ss_low: key res is high but key cap is typ (both typ or both set)}

test corners-value-5 {cap without res fails} -body {
    read_edited limits_value5 $ss_low [string map [list "\nres = \"high\"" ""] $ss_low]
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_value5.toml: corner ss_low: key res is typ but key cap is high (both typ or both set)}

test corners-value-6 {a res level outside typ low high fails} -body {
    read_edited limits_value6 "res = \"high\"" "res = \"medium\""
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_value6.toml: corner ss_low: key res: 'medium' is not one of typ low high}

test corners-value-7 {res and cap written as typ read as typ} -body {
    dict get [read_edited limits_value7 "temp = 85\n" "temp = 85\nres = \"typ\"\ncap = \"typ\"\n"] hot
} -result {process tt vdd 1.8 temp 85 res typ cap typ}

test corners-value-8 {res and cap at different set levels are taken} -body {
    dict get [read_edited limits_value8 "cap = \"high\"" "cap = \"low\""] ss_low
} -result {process ss vdd 1.62 temp 27 res high cap low}

test corners-value-9 {a vdd written as a quoted number fails} -body {
    read_edited limits_value9 "vdd = 1.62\n" "vdd = \"1.62\"\n"
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_value9.toml: corner ss_low: key vdd: '1.62' is a TOML string, not a number}

test corners-value-10 {a temp written as a quoted number fails} -body {
    read_edited limits_value10 "temp = -40\n" "temp = \"-40\"\n"
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_value10.toml: corner cold: key temp: '-40' is a TOML string, not a number}

test corners-value-11 {a vdd of one number in an array fails} -body {
    read_edited limits_value11 "vdd = 1.62\n" "vdd = \[1.62\]\n"
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_value11.toml: corner ss_low: key vdd: '1.62' is a TOML array, not a number}

test corners-value-12 {a boolean temp fails} -body {
    read_edited limits_value12 "temp = -40\n" "temp = true\n"
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_value12.toml: corner cold: key temp: 'true' is not a number}

test corners-value-13 {an integer vdd and a float temp are numbers} -body {
    dict get [read_edited limits_value13 "vdd = 1.62\ntemp = 27\n" "vdd = 2\ntemp = 27.0\n"] ss_low
} -result {process ss vdd 2 temp 27.0 res high cap high}

test corners-value-14 {a quoted number in a later corner names that corner} -body {
    read_edited limits_value14 "vdd = 1.8\ntemp = 85\n" "vdd = \"1.8\"\ntemp = 85\n"
} -returnCodes error -errorCode {RETINA CORNERS} -match glob -result {*limits_value14.toml: corner hot: key vdd: '1.8' is a TOML string, not a number}
