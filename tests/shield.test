package require tcltest 2
namespace import -force ::tcltest::*

set shield_writer [file join $::root tests cases shield_gds.py]

# Clear the cases of an earlier run, because tests/all.tcl keeps its tmpdir
# and shield_case reuses a case file that exists.
file delete -force [file join [temporaryDirectory] shield_gds]
set shield_layouts [makeDirectory shield_gds]
set shield_errors [makeFile {} shield_stderr.txt]

proc shield_python {} {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "test setup: PYTHON_EXE is not set"
    }
    return $::env(PYTHON_EXE)
}

# Writes a case of tests/cases/shield_gds.py once and gives back its path.
proc shield_case {name} {
    set path [file join $::shield_layouts $name.gds]
    if {![file exists $path]} {
        exec [shield_python] $::shield_writer $name $path
    }
    return $path
}

# Runs a check in tool/ and gives back the exit code, stdout and stderr.
proc shield_run {script args} {
    set python [shield_python]
    set status [catch {exec $python [file join $::root tool $script] {*}$args 2> $::shield_errors} output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "test setup: $script did not run: $output"
        }
        set code [lindex $errorcode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $::shield_errors]
    set message [string trim [read $channel]]
    close $channel
    list $code $output $message
}

proc shield_lines {output pattern} {
    lsearch -all -inline -regexp [split $output \n] $pattern
}

# Exit code, the output lines of one kind and the last line.
proc shield_check {script pattern args} {
    lassign [shield_run $script {*}$args] code output
    list $code {*}[shield_lines $output $pattern] [lindex [split $output \n] end]
}

proc shield_summary {output} {
    lindex [shield_lines $output {^coverage }] 0
}

# COVERAGE

test shield-cover-1 {diffusion, tap and well under the shield pass} -body {
    lassign [shield_run check_shield.py [shield_case covered] block] code output
    list $code [shield_summary $output] [lindex [split $output \n] end]
} -result {0 {coverage block: junction 18.000 um2 outside photodiodes, covered 18.000 um2, uncovered 0.000 um2 (100.000% covered), 0 photodiodes} {SHIELD PASS block}}

test shield-cover-2 {diffusion beside the shield fails} -body {
    shield_check check_shield.py {^uncovered } [shield_case uncovered_diff] block
} -result {1 {uncovered diff 12.000 2.000 13.000 3.000 1.000} {SHIELD FAIL block: 1 uncovered junction piece}}

test shield-cover-3 {diffusion ending on the shield's edge passes} -body {
    shield_check check_shield.py {^uncovered } [shield_case edge_inside] block
} -result {0 {SHIELD PASS block}}

test shield-cover-4 {diffusion one grid step past the shield's edge fails} -body {
    shield_check check_shield.py {^uncovered } [shield_case edge_outside] block
} -result {1 {uncovered diff 10.000 2.000 10.005 3.000 0.005} {SHIELD FAIL block: 1 uncovered junction piece}}

test shield-cover-5 {an nwell one grid step past the shield fails} -body {
    shield_check check_shield.py {^uncovered } [shield_case nwell_out] block
} -result {1 {uncovered nwell 10.000 1.000 10.005 4.000 0.015} {SHIELD FAIL block: 1 uncovered junction piece}}

test shield-cover-6 {tap half off the shield fails} -body {
    shield_check check_shield.py {^uncovered } [shield_case uncovered_tap] block
} -result {1 {uncovered tap 5.000 -0.500 6.000 0.000 0.500} {SHIELD FAIL block: 1 uncovered junction piece}}

test shield-cover-7 {diffusion two levels down the hierarchy is placed and found} -body {
    shield_check check_shield.py {^uncovered } [shield_case hierarchy] block
} -result {1 {uncovered diff 12.000 5.000 13.000 6.000 1.000} {SHIELD FAIL block: 1 uncovered junction piece}}

# Diffusion (8, 1, 12, 3) leaves x 10..12 of the shield (0, 0, 10, 10), so
# 2 x 2 = 4 um2, and diffusion (3, 9.5, 5.5, 11.25) leaves y 10..11.25, so
# 2.5 x 1.25 = 3.125 um2. Together 7.125 um2 are uncovered.
test shield-cover-8 {the uncovered area of two rectangles matches the hand sum} -body {
    lassign [shield_run check_shield.py [shield_case two_uncovered] block] code output
    regexp {uncovered ([0-9.]+) um2} [shield_summary $output] -> uncovered
    list $code [llength [shield_lines $output {^uncovered diff }]] [expr {abs($uncovered - 7.125) <= 0.001}]
} -result {1 2 1}

# INPUTS

test shield-input-1 {an empty cell cannot be checked} -body {
    shield_run check_shield.py [shield_case empty] block
} -match glob -result {2 {SHIELD FAIL block: cannot run} {check_shield.py: *empty.gds: cell block is empty}}

test shield-input-2 {a cell without met3 cannot be checked} -body {
    shield_run check_shield.py [shield_case no_met3] block
} -match glob -result {2 {SHIELD FAIL block: cannot run} {check_shield.py: *no_met3.gds: cell block holds no met3 shapes (70/20)}}

test shield-input-3 {a cell without diffusion cannot be checked} -body {
    shield_run check_shield.py [shield_case no_diff] block
} -match glob -result {2 {SHIELD FAIL block: cannot run} {check_shield.py: *no_diff.gds: cell block holds no diff shapes (65/20)}}

test shield-input-4 {a missing GDS cannot be checked} -body {
    shield_run check_shield.py [file join $shield_layouts none.gds] block
} -match glob -result {2 {SHIELD FAIL block: cannot run} {check_shield.py: *none.gds: no readable GDS file}}

test shield-input-5 {a text file cannot be checked} -setup {
    set shield_text [makeFile "not a layout" shield_text.gds]
} -body {
    shield_run check_shield.py $shield_text block
} -match glob -result {2 {SHIELD FAIL block: cannot run} {check_shield.py: *shield_text.gds: not a GDS file*}}

test shield-input-6 {a CIF file named .gds, which KLayout would read, cannot be checked} -setup {
    set shield_cif [makeFile "DS 1 1 1;\nL 65;\nB 10 10 5 5;\nDF;\nC 1;\nE" shield_cif.gds]
} -body {
    shield_run check_shield.py $shield_cif block
} -match glob -result {2 {SHIELD FAIL block: cannot run} {check_shield.py: *shield_cif.gds: not a GDS file, no HEADER record at its start}}

test shield-input-7 {an unknown cell cannot be checked} -body {
    shield_run check_shield.py [shield_case covered] amp
} -match glob -result {2 {SHIELD FAIL amp: cannot run} {check_shield.py: *covered.gds: no cell amp}}

test shield-input-8 {a GDS cut after its first records cannot be checked} -setup {
    set shield_channel [open [shield_case covered] rb]
    set shield_bytes [read $shield_channel 120]
    close $shield_channel
    set shield_cut [file join $shield_layouts cut.gds]
    set shield_channel [open $shield_cut wb]
    puts -nonewline $shield_channel $shield_bytes
    close $shield_channel
} -body {
    shield_run check_shield.py $shield_cut block
} -match glob -result {2 {SHIELD FAIL block: cannot run} {check_shield.py: *cut.gds: cannot read the GDS file: *}}

test shield-input-9 {a missing cell argument prints the usage and exits with 2} -body {
    lassign [shield_run check_shield.py [shield_case covered]] code output message
    list $code $output [string match "*usage: check_shield.py*" $message]
} -result {2 {} 1}

# A klayout package without its db module, found ahead of the real one.
proc shield_without_klayout {script args} {
    set folder [makeDirectory shield_no_klayout]
    makeDirectory klayout $folder
    makeFile {} __init__.py [file join $folder klayout]
    set saved [expr {[info exists ::env(PYTHONPATH)] ? $::env(PYTHONPATH) : ""}]
    set ::env(PYTHONPATH) $folder
    try {
        shield_run $script {*}$args
    } finally {
        if {$saved eq ""} {
            unset ::env(PYTHONPATH)
        } else {
            set ::env(PYTHONPATH) $saved
        }
    }
}

test shield-input-10 {a Python without klayout.db exits with 2} -body {
    shield_without_klayout check_shield.py [shield_case covered] block
} -match glob -result {2 {} {check_shield.py: cannot import klayout.db: *}}

# PHOTODIODES

test shield-photodiode-1 {a photodiode's own well and diffusion outside the shield pass} -body {
    lassign [shield_run check_shield.py [shield_case pd_open] pixel] code output
    list $code [shield_summary $output] [lindex [split $output \n] end]
} -result {0 {coverage pixel: junction 18.000 um2 outside photodiodes, covered 18.000 um2, uncovered 0.000 um2 (100.000% covered), 1 photodiode} {SHIELD PASS pixel}}

test shield-photodiode-2 {the parent's diffusion crossing the photodiode's edge fails} -body {
    shield_check check_shield.py {^(crossing|uncovered) } [shield_case pd_crossing] pixel
} -result {1 {crossing diff 11.500 1.000 13.000 2.000 1.500} {SHIELD FAIL pixel: 1 junction piece crossing a photodiode edge}}

test shield-photodiode-3 {met3 ending on the opening's edge passes} -body {
    shield_check check_shield.py {^opening } [shield_case pd_met3_edge] pixel
} -result {0 {SHIELD PASS pixel}}

test shield-photodiode-4 {met3 one grid step into the opening fails} -body {
    shield_check check_shield.py {^opening } [shield_case pd_met3_into] pixel
} -result {1 {opening met3 12.000 0.000 12.005 4.000 0.020} {SHIELD FAIL pixel: 1 metal piece over a photodiode opening}}

test shield-photodiode-5 {the cathode contact of a turned photodiode two levels down passes} -body {
    shield_check check_shield.py {^opening } [shield_case pd_cathode] pixel
} -result {0 {SHIELD PASS pixel}}

test shield-photodiode-6 {the photodiode's met1 away from its cuts fails} -body {
    shield_check check_shield.py {^opening } [shield_case pd_met1_away] pixel
} -result {1 {opening met1 14.000 2.000 15.000 3.000 1.000} {SHIELD FAIL pixel: 1 metal piece over a photodiode opening}}

test shield-photodiode-7 {the same met1 in a turned photodiode is found where it is placed} -body {
    shield_check check_shield.py {^opening } [shield_case pd_turned_met1] pixel
} -result {1 {opening met1 17.000 2.000 18.000 3.000 1.000} {SHIELD FAIL pixel: 1 metal piece over a photodiode opening}}

test shield-photodiode-8 {the parent's li1 over the cathode cuts is not the photodiode's own, so it fails} -body {
    shield_check check_shield.py {^opening } [shield_case pd_parent_li1] pixel
} -result {1 {opening li1 12.220 0.220 13.230 0.550 0.333} {SHIELD FAIL pixel: 1 metal piece over a photodiode opening}}

# SHIELD TIE

proc shield_tie {name args} {
    shield_check check_shield.py {^(untied|split|shield) } [shield_case $name] block {*}$args
}

test shield-tie-1 {a shield tied through via2, met2 and via1 to the met1 rail labelled VSS passes} -body {
    shield_tie tie_vss --net VSS
} -result {0 {shield block: 18.000 um2 of metal 3 over junctions, all on VSS} {SHIELD PASS block}}

test shield-tie-2 {the same shield without its via2 fails} -body {
    shield_tie tie_no_via2 --net VSS
} -result {1 {untied met3 0.000 0.000 10.000 10.000 100.000} {SHIELD FAIL block: 1 shield piece not on VSS}}

test shield-tie-3 {without --net the shield without its via2 passes as before} -body {
    shield_tie tie_no_via2
} -result {0 {SHIELD PASS block}}

test shield-tie-4 {a shield tied to a rail labelled OTHER fails while VSS is a rail of its own} -body {
    shield_tie tie_other --net VSS
} -result {1 {untied met3 0.000 0.000 10.000 10.000 100.000} {SHIELD FAIL block: 1 shield piece not on VSS}}

test shield-tie-5 {of two shield pieces only the untied one is reported, the tied one drawn first} -body {
    shield_tie tie_tied_first --net VSS
} -result {1 {untied met3 12.000 0.000 22.000 10.000 100.000} {SHIELD FAIL block: 1 shield piece not on VSS}}

test shield-tie-6 {of two shield pieces only the untied one is reported, the tied one drawn last} -body {
    shield_tie tie_tied_last --net VSS
} -result {1 {untied met3 12.000 0.000 22.000 10.000 100.000} {SHIELD FAIL block: 1 shield piece not on VSS}}

test shield-tie-7 {a VSS label on the shield's own metal 3 passes} -body {
    shield_tie tie_on_shield --net VSS
} -result {0 {shield block: 18.000 um2 of metal 3 over junctions, all on VSS} {SHIELD PASS block}}

test shield-tie-8 {a VSS text on the met3 pin purpose passes} -body {
    shield_tie tie_pin --net VSS
} -result {0 {shield block: 18.000 um2 of metal 3 over junctions, all on VSS} {SHIELD PASS block}}

# The rail's top edge is at y = 11.4.
test shield-tie-9 {a label on the rail's edge ties the rail} -body {
    shield_tie tie_label_edge --net VSS
} -result {0 {shield block: 18.000 um2 of metal 3 over junctions, all on VSS} {SHIELD PASS block}}

test shield-tie-10 {a label one grid step off the rail ties nothing} -body {
    shield_tie tie_label_off --net VSS
} -result {1 {untied met3 0.000 0.000 10.000 10.000 100.000} {SHIELD FAIL block: 1 shield piece not on VSS}}

test shield-tie-11 {a met1 label over the shield but off any met1 ties nothing} -body {
    shield_tie tie_label_layer --net VSS
} -result {1 {untied met3 0.000 0.000 10.000 10.000 100.000} {SHIELD FAIL block: 1 shield piece not on VSS}}

test shield-tie-12 {VSS on the shield and on a rail not joined to it fails} -body {
    shield_tie tie_split --net VSS
} -result {1 {split VSS met1 11.000 12.300} {split VSS met3 5.000 5.000} {SHIELD FAIL block: VSS on 2 separate nets}}

test shield-tie-13 {a tie and its label in a placed cell are found} -body {
    shield_tie tie_hierarchy --net VSS
} -result {0 {shield block: 18.000 um2 of metal 3 over junctions, all on VSS} {SHIELD PASS block}}

test shield-tie-14 {an uncovered diffusion and an untied shield are both in the verdict} -body {
    shield_check check_shield.py {^(uncovered|untied) } [shield_case tie_uncovered] block --net VSS
} -result {1 {uncovered diff 12.000 2.000 13.000 3.000 1.000} {untied met3 0.000 0.000 10.000 10.000 100.000} {SHIELD FAIL block: 1 uncovered junction piece, 1 shield piece not on VSS}}

test shield-tie-input-1 {--net VSS without any VSS label cannot be checked} -body {
    shield_run check_shield.py [shield_case covered] block --net VSS
} -match glob -result {2 {SHIELD FAIL block: cannot run} {check_shield.py: *covered.gds: cell block holds no label VSS (67/5, 68/5, 69/5, 70/5, 68/16, 69/16, 70/16)}}

test shield-tie-input-2 {--net without a name exits with 2} -body {
    lassign [shield_run check_shield.py [shield_case covered] block --net] code output message
    list $code $output [string match "*--net: expected one argument*" $message]
} -result {2 {} 1}

# CAPM.10

test capm10-1 {a capacitor over field passes} -body {
    shield_check check_capm10.py {^edge } [shield_case cap_field] cap --capm present
} -result {0 {CAPM10 PASS cap: 1 capacitor shapes, 0 edges under them}}

test capm10-2 {poly reaching under a capacitor fails with its three edges} -body {
    shield_check check_capm10.py {^edge } [shield_case cap_poly] cap --capm present
} -result {1 {edge poly 1.000 0.500 1.000 0.800} {edge poly 1.000 0.500 2.000 0.500} {edge poly 1.000 0.800 2.000 0.800} {CAPM10 FAIL cap: 3 edges under 1 capacitor shape}}

test capm10-3 {metal 2 under a capacitor passes} -body {
    shield_check check_capm10.py {^edge } [shield_case cap_met2] cap --capm present
} -result {0 {CAPM10 PASS cap: 1 capacitor shapes, 0 edges under them}}

test capm10-4 {an li1 edge on the capacitor's boundary fails} -body {
    shield_check check_capm10.py {^edge } [shield_case cap_li1_boundary] cap --capm present
} -result {1 {edge li1 2.000 0.500 2.000 0.800} {CAPM10 FAIL cap: 1 edge under 1 capacitor shape}}

test capm10-5 {an li1 edge one grid step outside the capacitor passes} -body {
    shield_check check_capm10.py {^edge } [shield_case cap_li1_outside] cap --capm present
} -result {0 {CAPM10 PASS cap: 1 capacitor shapes, 0 edges under them}}

test capm10-6 {an nwell around the whole capacitor passes} -body {
    shield_check check_capm10.py {^edge } [shield_case cap_nwell_around] cap --capm present
} -result {0 {CAPM10 PASS cap: 1 capacitor shapes, 0 edges under them}}

# The capacitor is (0, 0, 2, 2). li1 (0.5, 0.5, 1, 1) lies inside with 4
# edges, diff (1.5, 1.5, 3, 3) has its left and bottom edges under it (2),
# met1 (-1, 0.8, 3, 1.2) its bottom and top edges (2), and met2 counts none.
# So 4 + 2 + 2 = 8 edges.
test capm10-7 {the edges under a capacitor match the hand count} -body {
    lassign [shield_run check_capm10.py [shield_case cap_count] cap --capm present] code output
    list $code [llength [shield_lines $output {^edge }]] [lindex [split $output \n] end]
} -result {1 8 {CAPM10 FAIL cap: 8 edges under 1 capacitor shape}}

test capm10-8 {--capm present without a capacitor cannot be checked} -body {
    shield_run check_capm10.py [shield_case cap_none] cap --capm present
} -match glob -result {2 {CAPM10 FAIL cap: cannot run} {check_capm10.py: *cap_none.gds: cell cap holds no capm shapes (89/44), but --capm present was given}}

test capm10-9 {--capm absent with a capacitor fails} -body {
    shield_check check_capm10.py {^edge } [shield_case cap_field] cap --capm absent
} -result {1 {CAPM10 FAIL cap: 1 capacitor shape found, but --capm absent was given}}

test capm10-10 {--capm absent without a capacitor passes} -body {
    shield_check check_capm10.py {^edge } [shield_case cap_none] cap --capm absent
} -result {0 {CAPM10 PASS cap: no capacitor, as --capm absent expects}}

test capm10-input-1 {an empty cell cannot be checked} -body {
    shield_run check_capm10.py [shield_case empty] block --capm present
} -match glob -result {2 {CAPM10 FAIL block: cannot run} {check_capm10.py: *empty.gds: cell block is empty}}

test capm10-input-2 {a missing GDS cannot be checked} -body {
    shield_run check_capm10.py [file join $shield_layouts none.gds] cap --capm present
} -match glob -result {2 {CAPM10 FAIL cap: cannot run} {check_capm10.py: *none.gds: no readable GDS file}}

test capm10-input-3 {a text file cannot be checked} -setup {
    set shield_text [makeFile "not a layout" capm10_text.gds]
} -body {
    shield_run check_capm10.py $shield_text cap --capm present
} -match glob -result {2 {CAPM10 FAIL cap: cannot run} {check_capm10.py: *capm10_text.gds: not a GDS file*}}

test capm10-input-4 {an unknown cell cannot be checked} -body {
    shield_run check_capm10.py [shield_case cap_field] amp --capm present
} -match glob -result {2 {CAPM10 FAIL amp: cannot run} {check_capm10.py: *cap_field.gds: no cell amp}}

test capm10-input-5 {a --capm value other than present or absent exits with 2} -body {
    lassign [shield_run check_capm10.py [shield_case cap_field] cap --capm maybe] code output message
    list $code $output [string match "*invalid choice: 'maybe'*" $message]
} -result {2 {} 1}

test capm10-input-6 {a missing --capm exits with 2} -body {
    lassign [shield_run check_capm10.py [shield_case cap_field] cap] code output message
    list $code $output [string match "*required: --capm*" $message]
} -result {2 {} 1}

test capm10-input-7 {a Python without klayout.db exits with 2} -body {
    shield_without_klayout check_capm10.py [shield_case cap_field] cap --capm present
} -match glob -result {2 {} {check_capm10.py: cannot import klayout.db: *}}

# MAGIC'S DECK

# Runs Magic's DRC on a case and gives back the paint types it read and the
# rules it reports.
proc shield_magic {name} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "test setup: PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script [makeFile [string map [list @GDS@ [shield_case $name]] {
        gds read @GDS@
        load cap
        select top cell
        select area
        puts "paint: [lindex [what -list] 0]"
        drc style drc(full)
        drc check
        drc catchup
        foreach {rule boxes} [drc listall why] {
            puts "drc: $rule"
        }
        quit -noprompt
    }] shield_magic_$name.tcl]
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} output]
    set paint {}
    regexp -line {^paint: (.*)$} $output -> paint
    list $status [lsort $paint] [regexp -all -inline -line {^drc: .*$} $output]
}

test capm10-magic-1 {Magic reads the poly case and reports no capm.10, while check_capm10.py reports the edges} -body {
    lassign [shield_magic cap_poly] status paint rules
    lassign [shield_run check_capm10.py [shield_case cap_poly] cap --capm present] code output
    list $status $paint [llength [lsearch -all $rules *capm.10*]] $code [llength [shield_lines $output {^edge poly }]]
} -result {0 {metal3 mimcap poly} 0 1 3}

test capm10-magic-2 {Magic's DRC runs on a capacitor and reports its capm.1 width rule there} -body {
    lassign [shield_magic cap_narrow] status paint rules
    list $status $paint $rules
} -result {0 {metal3 mimcap poly} {{drc: MiM cap width < 1um (capm.1)}}}
