# Runs every tests/*.test in one interpreter and prints the closing count.
# A failing test listed in tests/misses is reported as a miss and does not
# fail the run; every other failure does.
package require tcltest 2


set here [file dirname [file normalize [info script]]]
set ::root [file dirname $here]
::tcltest::configure -testdir $here -tmpdir [file join $::root build tests] -verbose {body error}
file mkdir [file join $::root build tests]

# names of failing tests, gathered as the files run
set ::failed {}
rename ::tcltest::test ::tcltest::test_counted
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_counted $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    }
}

foreach file [lsort [glob -directory $here *.test]] {
    puts "== [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "== [file tail $file] stopped: $message"
        lappend ::failed "[file tail $file] (stopped)"
        incr ::tcltest::numTests(Failed)
    }
}

# LISTED MISSES
set misses {}
set channel [open [file join $here misses]]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    lappend misses [lindex $line 0]
}
close $channel

set unlisted {}
foreach name $::failed {
    if {$name in $misses} {
        puts "miss: $name (listed in tests/misses)"
    } else {
        lappend unlisted $name
    }
}
foreach name $misses {
    if {$name ni $::failed} {
        puts "note: listed miss $name did not fail in this run"
    }
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "tests: $passed passed, $failed failed"
if {[llength $unlisted] > 0} {
    puts "failing and not listed: $unlisted"
    exit 1
}
if {$passed == 0} {
    puts "no test passed"
    exit 1
}
exit 0
