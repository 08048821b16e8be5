package require tcltest 2
namespace import -force ::tcltest::*
source [file join $::root tool lib fit.tcl]
source [file join $::root tool lib plan.tcl]
source [file join $::root tool lib sized.tcl]
source [file join $::root tool lib devices.tcl]

# EKV curve I = Ispec S ln^2(1 + exp(kappa (V - V0) / 2 UT)) from -0.3 V to 1.2 V in 5 mV
set ekv {kappa 0.7 ut 0.02585 ispec 1e-7 squares 0.1 v0 0.4 step 0.005}

proc ekv_sweep {} {
    dict with ::ekv {}
    set volts {}
    set amps {}
    for {set k 0} {$k <= 300} {incr k} {
        set v [expr {-0.3 + $step * $k}]
        lappend volts $v
        lappend amps [expr {$ispec * $squares * log(1.0 + exp($kappa * ($v - $v0) / (2.0 * $ut))) ** 2}]
    }
    list $volts $amps
}

# Lowers one point so that the 5 mV step above it has the given gm/ID.
proc with_spike {amps index ratio} {
    lset amps $index [expr {[lindex $amps $index+1] * exp(-$ratio * [dict get $::ekv step])}]
    return $amps
}

proc within {value target tolerance} {
    expr {abs($value - $target) <= $tolerance * abs($target)}
}

lassign [ekv_sweep] volts amps
set found_ispec [::retina::fit::specific_current $volts $amps 0.1 ekv]

# Least-squares slope of ln I against V over the curve's own points between
# IC 1e-4 and 3e-3, taken with the curve's true Ispec, times UT.
proc window_kappa {volts amps} {
    dict with ::ekv {}
    lassign $::retina::fit::window low high
    set xs {}
    set ys {}
    foreach v $volts i $amps {
        set ic [expr {$i / $squares / $ispec}]
        if {$ic >= $low && $ic <= $high} {
            lappend xs $v
            lappend ys [expr {log($i)}]
        }
    }
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach x $xs y $ys {
        set covariance [expr {$covariance + ($x - $mean_x) * ($y - $mean_y)}]
        set variance [expr {$variance + ($x - $mean_x) ** 2}]
    }
    expr {$ut * $covariance / $variance}
}

set window_kappa [window_kappa $volts $amps]

# SYNTHETIC EKV CURVE

# The fit's kappa is compared with the slope the curve itself has over the
# window (0.691), not with the 0.7 of the formula. The EKV form already bends
# there, so it lies 1.3% under kappa/UT, more than the 1% allowed here.
test fit-ekv-1 {weak_inversion finds kappa within 1% of the curve's own slope over the window} -body {
    lassign [::retina::fit::weak_inversion $volts $amps 0.1 $found_ispec 0.02585 ekv] kappa
    within $kappa $window_kappa 0.01
} -result 1

# Along the curve d ln I / dV is kappa/UT sigma(x) / ln(1 + e^x), where
# IC = ln^2(1 + e^x) and x runs linearly with V.
test fit-ekv-5 {the window slope agrees with the analytic kappa(IC) averaged over the window within 0.2%} -body {
    dict with ::ekv {}
    lassign $::retina::fit::window low high
    set x_low [expr {log(exp(sqrt($low)) - 1.0)}]
    set x_high [expr {log(exp(sqrt($high)) - 1.0)}]
    set total 0.0
    for {set k 0} {$k < 1000} {incr k} {
        set x [expr {$x_low + ($x_high - $x_low) * ($k + 0.5) / 1000}]
        set total [expr {$total + $kappa / (1.0 + exp(-$x)) / log(1.0 + exp($x))}]
    }
    within $window_kappa [expr {$total / 1000}] 0.002
} -result 1

test fit-ekv-2 {specific_current lands within a factor 1.5 of the curve's Ispec} -body {
    expr {$found_ispec > 1e-7 / 1.5 && $found_ispec < 1e-7 * 1.5}
} -result 1

# EKV itself sits 1.6% below kappa/UT at IC 0.001.
test fit-ekv-3 {gm_table at IC 0.001 lies within 2% of kappa/UT} -body {
    set gm_grid [::retina::fit::gm_table $volts $amps 0.1 $found_ispec ekv]
    within [dict get $gm_grid 0.001] [expr {0.7 / 0.02585}] 0.02
} -result 1

test fit-ekv-4 {gm_table falls at every step of IC} -body {
    set gm_grid [::retina::fit::gm_table $volts $amps 0.1 $found_ispec ekv]
    set rising {}
    set values [dict values $gm_grid]
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        if {$high >= $low} { lappend rising $high }
    }
    list [dict size $gm_grid] $rising
} -result {11 {}}

# SWEEP CHECKS

test fit-check-1 {seven points are too few} -body {
    ::retina::fit::check_sweep {0 0.1 0.2 0.3 0.4 0.5 0.6} {1 2 3 4 5 6 7} seven
} -returnCodes error -result {seven: 7 points, too few to fit}

test fit-check-2 {eight points pass} -body {
    ::retina::fit::check_sweep {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7} {1 2 3 4 5 6 7 8} eight
} -result {}

test fit-check-3 {a falling voltage fails} -body {
    ::retina::fit::check_sweep {0 0.1 0.2 0.3 0.25 0.5 0.6 0.7} {1 2 3 4 5 6 7 8} falling
} -returnCodes error -result {falling: voltages do not rise at 0.25 V}

test fit-check-4 {a zero current fails} -body {
    ::retina::fit::check_sweep {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7} {1 2 3 0 5 6 7 8} zero
} -returnCodes error -result {zero: current 0 at 0.3 V is not above zero}

test fit-check-5 {a value that is no number fails} -body {
    ::retina::fit::check_sweep {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7} {1 2 3 4 5n 6 7 8} word
} -returnCodes error -result {word: '0.4 5n' is not a pair of numbers}

test fit-check-6 {a NaN current fails} -body {
    ::retina::fit::check_sweep {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7} {1 2 3 4 NaN 6 7 8} nan
} -returnCodes error -result {nan: '0.4 NaN' is not a pair of numbers}

test fit-check-7 {more voltages than currents fail} -body {
    ::retina::fit::check_sweep {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8} {1 2 3 4 5 6 7 8} long
} -returnCodes error -result {long: 9 voltages against 8 currents}

test fit-check-8 {more currents than voltages fail} -body {
    ::retina::fit::check_sweep {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7} {1 2 3 4 5 6 7 8 9} short
} -returnCodes error -result {short: 8 voltages against 9 currents}

# WEAK-INVERSION WINDOW

test fit-window-1 {two points inside IC 0.0001 to 0.003 are too few} -body {
    ::retina::fit::weak_inversion {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7} \
        {1e-6 1e-5 0.0002 0.002 0.1 0.2 0.4 0.8} 1 1 0.02585 two
} -returnCodes error -result {two: 2 points between IC 0.0001 and 0.003, too few for the weak-inversion fit}

test fit-window-2 {three points inside the window give a fit of three points} -body {
    lindex [::retina::fit::weak_inversion {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7} \
        {1e-6 0.00015 0.0005 0.002 0.1 0.2 0.4 0.8} 1 1 0.02585 three] 2
} -result 3

# GM TABLE RANGE

proc cut_below {volts amps ic} {
    set kept_volts {}
    set kept_amps {}
    foreach v $volts i $amps {
        if {$i / 0.1 / 1e-7 > $ic} break
        lappend kept_volts $v
        lappend kept_amps $i
    }
    list $kept_volts $kept_amps
}

test fit-table-1 {a sweep that stops short of IC 3 fails} -body {
    lassign [cut_below $volts $amps 2] short_volts short_amps
    ::retina::fit::gm_table $short_volts $short_amps 0.1 1e-7 short
} -returnCodes error -result {short: the sweep does not reach IC 3}

test fit-table-2 {the same sweep passes when only IC 0.01 to 1 is needed} -body {
    lassign [cut_below $volts $amps 2] short_volts short_amps
    lindex [::retina::fit::gm_table $short_volts $short_amps 0.1 1e-7 short {0.01 1}] end-1
} -result 1

# TABLE LOOKUP

set lookup_table {0.001 26.0 0.01 25.0 0.1 22.0}

test fit-lookup-1 {the low end of the table gives its value} -body {
    ::retina::fit::lookup_log $lookup_table 0.001 lookup
} -result 26.0

test fit-lookup-2 {the high end of the table gives its value} -body {
    ::retina::fit::lookup_log $lookup_table 0.1 lookup
} -result 22.0

test fit-lookup-3 {halfway in ln x gives the mean of the neighbours} -body {
    within [::retina::fit::lookup_log $lookup_table [expr {sqrt(0.001 * 0.01)}] lookup] 25.5 1e-12
} -result 1

test fit-lookup-4 {just below the table fails} -body {
    ::retina::fit::lookup_log $lookup_table 0.000999 lookup
} -returnCodes error -result {lookup: 0.000999 lies outside the table (0.001 to 0.1)}

test fit-lookup-5 {just above the table fails} -body {
    ::retina::fit::lookup_log $lookup_table 0.1001 lookup
} -returnCodes error -result {lookup: 0.1 lies outside the table (0.001 to 0.1)}

test fit-lookup-6 {zero fails} -body {
    ::retina::fit::lookup_log $lookup_table 0 lookup
} -returnCodes error -result {lookup: '0' is not a positive number}

test fit-lookup-7 {a negative x fails} -body {
    ::retina::fit::lookup_log $lookup_table -0.01 lookup
} -returnCodes error -result {lookup: '-0.01' is not a positive number}

test fit-lookup-8 {a falling table fails} -body {
    ::retina::fit::lookup_log {0.1 22.0 0.01 25.0 0.001 26.0} 0.01 falling
} -returnCodes error -result {falling: the table keys do not rise at 0.01 (after 0.1)}

test fit-lookup-9 {a table that falls after its first step fails} -body {
    ::retina::fit::lookup_log {0.001 26.0 0.1 22.0 0.01 25.0} 0.05 turned
} -returnCodes error -result {turned: the table keys do not rise at 0.01 (after 0.1)}

test fit-lookup-10 {a repeated key fails} -body {
    ::retina::fit::lookup_log {0.001 26.0 0.01 25.0 0.01 24.0 0.1 22.0} 0.05 repeated
} -returnCodes error -result {repeated: the table keys do not rise at 0.01 (after 0.01)}

test fit-lookup-11 {a key equal in value but written otherwise fails} -body {
    ::retina::fit::lookup_log {0.001 26.0 0.01 25.0 1e-2 24.0 0.1 22.0} 0.05 written
} -returnCodes error -result {written: the table keys do not rise at 1e-2 (after 0.01)}

test fit-lookup-12 {keys one part in a billion apart pass} -body {
    ::retina::fit::lookup_log {0.001 26.0 0.01 25.0 0.01000000001 24.0 0.1 22.0} 0.001 close
} -result 26.0

test fit-lookup-13 {a table of one row fails} -body {
    ::retina::fit::lookup_log {0.001 26.0} 0.001 single
} -returnCodes error -result {single: the table is not two or more rows of x and y}

test fit-lookup-14 {a table of two rows passes} -body {
    ::retina::fit::lookup_log {0.001 26.0 0.01 25.0} 0.01 pair
} -result 25.0

test fit-lookup-15 {a table with a key and no value fails} -body {
    ::retina::fit::lookup_log {0.001 26.0 0.01 25.0 0.1} 0.01 odd
} -returnCodes error -result {odd: the table is not two or more rows of x and y}

test fit-lookup-16 {an empty table fails} -body {
    ::retina::fit::lookup_log {} 0.01 empty
} -returnCodes error -result {empty: the table is not two or more rows of x and y}

test fit-lookup-17 {a key that is no number fails} -body {
    ::retina::fit::lookup_log {0.001 26.0 low 25.0 0.1 22.0} 0.01 word
} -returnCodes error -result {word: table row 'low 25.0' is not a positive x and a number}

test fit-lookup-18 {a key of zero fails} -body {
    ::retina::fit::lookup_log {0 26.0 0.01 25.0 0.1 22.0} 0.01 zero
} -returnCodes error -result {zero: table row '0 26.0' is not a positive x and a number}

test fit-lookup-19 {a NaN value fails} -body {
    ::retina::fit::lookup_log {0.001 26.0 0.01 NaN 0.1 22.0} 0.01 nan
} -returnCodes error -result {nan: table row '0.01 NaN' is not a positive x and a number}

test fit-lookup-20 {a table that is no list fails} -body {
    ::retina::fit::lookup_log "0.001 26.0 \{0.01 25.0" 0.01 unclosed
} -returnCodes error -result {unclosed: the table is not two or more rows of x and y}

# GATE VOLTAGE AT A CURRENT

set steps_volts {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7}
set steps_amps {1e-12 1e-11 1e-10 1e-9 1e-8 1e-7 1e-6 1e-5}

test fit-voltage-1 {a current inside the sweep lies between its neighbours} -body {
    set v [::retina::fit::voltage_at $steps_volts $steps_amps 3e-10 inside]
    expr {$v > 0.2 && $v < 0.3}
} -result 1

test fit-voltage-2 {just under the lowest current fails} -body {
    ::retina::fit::voltage_at $steps_volts $steps_amps 0.99e-12 under
} -returnCodes error -result {under: 9.9e-13 A lies outside the sweep}

test fit-voltage-3 {just over the highest current fails} -body {
    ::retina::fit::voltage_at $steps_volts $steps_amps 1.01e-5 over
} -returnCodes error -result {over: 1.01e-05 A lies outside the sweep}

# A flat step is tried at the bottom of the sweep, where it is the first
# segment to match, and further up, where the segment below it already ends
# on the flat current.
test fit-voltage-4 {a current exactly on a flat step at the bottom of the sweep fails naming it} -body {
    ::retina::fit::voltage_at $steps_volts [lreplace $steps_amps 0 1 1e-11 1e-11] 1e-11 flat
} -returnCodes error -result {flat: the sweep is flat at 1e-11 A from 0 to 0.1 V, so no single voltage carries it}

test fit-voltage-5 {a current on a flat stretch inside the sweep fails naming all of it} -body {
    ::retina::fit::voltage_at $steps_volts [lreplace $steps_amps 2 4 1e-10 1e-10 1e-10] 1e-10 flat
} -returnCodes error -result {flat: the sweep is flat at 1e-10 A from 0.2 to 0.4 V, so no single voltage carries it}

test fit-voltage-6 {a current off the flat stretch still finds its voltage} -body {
    set v [::retina::fit::voltage_at $steps_volts [lreplace $steps_amps 2 4 1e-10 1e-10 1e-10] 3e-12 off]
    expr {$v > 0 && $v < 0.1}
} -result 1

test fit-voltage-7 {neighbours one part in a million apart give a voltage between them} -body {
    set amps_close [lreplace $steps_amps 3 3 1.000001e-10]
    set v [::retina::fit::voltage_at $steps_volts $amps_close 1.0000005e-10 close]
    expr {$v > 0.2 && $v < 0.3}
} -result 1

test fit-voltage-8 {a sweep of one point fails} -body {
    ::retina::fit::voltage_at {0.1} {1e-9} 1e-9 single
} -returnCodes error -result {single: 1 voltages against 1 currents, not a sweep}

test fit-voltage-9 {a sweep of two points passes} -body {
    ::retina::fit::voltage_at {0.1 0.2} {1e-9 1e-8} 1e-8 pair
} -result 0.2

test fit-voltage-10 {fewer currents than voltages fail} -body {
    ::retina::fit::voltage_at $steps_volts [lrange $steps_amps 0 end-1] 1e-9 short
} -returnCodes error -result {short: 8 voltages against 7 currents, not a sweep}

test fit-voltage-11 {a current in the sweep that is no number fails} -body {
    ::retina::fit::voltage_at $steps_volts [lreplace $steps_amps 3 3 1n] 1e-9 word
} -returnCodes error -result {word: '0.3 1n' is not a voltage and a current above zero}

test fit-voltage-12 {a zero current in the sweep fails} -body {
    ::retina::fit::voltage_at $steps_volts [lreplace $steps_amps 0 0 0] 1e-9 zero
} -returnCodes error -result {zero: '0 0' is not a voltage and a current above zero}

# SEVERAL CROSSINGS
# The dip sweeps rise to a top, fall to a bottom and rise again: in the
# middle (top 4e-10 A at 0.3 V, bottom 2e-10 A at 0.4 V), at the start (the
# sweep opens at 2e-12 A and falls to 1e-12 A) and near the end (top 1e-6 A
# at 0.5 V, bottom 5e-7 A at 0.6 V).
set dip_amps {1e-12 1e-11 1e-10 4e-10 2e-10 1e-9 1e-8 1e-7}
set dip_start_amps {2e-12 1e-12 1e-11 1e-10 1e-9 1e-8 1e-7 1e-6}
set dip_end_amps {1e-12 1e-11 1e-10 1e-9 1e-8 1e-6 5e-7 1e-5}

test fit-voltage-13 {a current that a dip crosses three times fails naming the voltages} -body {
    ::retina::fit::voltage_at $steps_volts $dip_amps 3e-10 dip
} -returnCodes error -result {dip: the sweep carries 3e-10 A at 0.2792, 0.3415 and 0.4252 V, so no single voltage carries it}

test fit-voltage-14 {1% above the dip's top is crossed once and finds its voltage} -body {
    set v [::retina::fit::voltage_at $steps_volts $dip_amps 4.04e-10 above]
    format %.4f $v
} -result 0.4437

test fit-voltage-15 {1% below the dip's top fails} -body {
    ::retina::fit::voltage_at $steps_volts $dip_amps 3.96e-10 below
} -returnCodes error -result {below: the sweep carries 3.96e-10 A at 0.2993, 0.3014 and 0.4424 V, so no single voltage carries it}

test fit-voltage-16 {exactly the dip's top or its bottom fails with the sample's own voltage} -body {
    list [catch {::retina::fit::voltage_at $steps_volts $dip_amps 4e-10 top} top] $top \
        [catch {::retina::fit::voltage_at $steps_volts $dip_amps 2e-10 bottom} bottom] $bottom
} -result {1 {top: the sweep carries 4e-10 A at 0.3 and 0.4431 V, so no single voltage carries it} 1 {bottom: the sweep carries 2e-10 A at 0.25 and 0.4 V, so no single voltage carries it}}

test fit-voltage-17 {a current under the dip, on the clean part of the sweep, gives the clean sweep's voltage} -body {
    expr {[::retina::fit::voltage_at $steps_volts $dip_amps 3e-12 away]
        == [::retina::fit::voltage_at $steps_volts $steps_amps 3e-12 clean]}
} -result 1

test fit-voltage-18 {a dip at the start of the sweep fails a current it crosses twice} -body {
    ::retina::fit::voltage_at $steps_volts $dip_start_amps 1.5e-12 start
} -returnCodes error -result {start: the sweep carries 1.5e-12 A at 0.0415 and 0.1176 V, so no single voltage carries it}

test fit-voltage-19 {1% above the sweep's opening current passes, 1% below it fails} -body {
    set v [::retina::fit::voltage_at $steps_volts $dip_start_amps 2.02e-12 above]
    list [expr {$v > 0.1 && $v < 0.2}] \
        [catch {::retina::fit::voltage_at $steps_volts $dip_start_amps 1.98e-12 below} message] $message
} -result {1 1 {below: the sweep carries 1.98e-12 A at 0.00145 and 0.1297 V, so no single voltage carries it}}

test fit-voltage-20 {a dip near the end of the sweep fails a current it crosses three times} -body {
    ::retina::fit::voltage_at $steps_volts $dip_end_amps 7e-7 end
} -returnCodes error -result {end: the sweep carries 7e-07 A at 0.4923, 0.5515 and 0.6112 V, so no single voltage carries it}

test fit-voltage-21 {1% above the top near the end passes, 1% below it fails} -body {
    set v [::retina::fit::voltage_at $steps_volts $dip_end_amps 1.01e-6 above]
    list [expr {$v > 0.6 && $v < 0.7}] \
        [catch {::retina::fit::voltage_at $steps_volts $dip_end_amps 0.99e-6 below} message] $message
} -result {1 1 {below: the sweep carries 9.9e-07 A at 0.4998, 0.5014 and 0.6228 V, so no single voltage carries it}}

test fit-voltage-22 {a sweep that falls at its last step fails a current it crosses twice} -body {
    ::retina::fit::voltage_at $steps_volts [lreplace $steps_amps end-1 end 1e-5 5e-6] 7e-6 last
} -returnCodes error -result {last: the sweep carries 7e-06 A at 0.5923 and 0.6515 V, so no single voltage carries it}

test fit-voltage-23 {a sweep that falls as a whole fails, though it crosses the current once} -body {
    ::retina::fit::voltage_at $steps_volts [lreverse $steps_amps] 3e-10 falling
} -returnCodes error -result {falling: the current falls through 3e-10 A at 0.4523 V, where a gate sweep must rise}

# USABLE PART OF A SWEEP

test fit-usable-1 {points at 99 times the floor are cut and 101 times are kept} -body {
    ::retina::fit::usable {0 0.1 0.2 0.3 0.4 0.5} {5e-12 9.9e-12 1.01e-11 2e-11 4e-11 8e-11} \
        {1e-13 1e-13 1e-13 1e-13 1e-13 1e-13}
} -result {{0.2 0.3 0.4 0.5} {1.01e-11 2e-11 4e-11 8e-11}}

test fit-usable-2 {a point above its upper neighbour cuts everything below it} -body {
    ::retina::fit::usable {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7} {1e-9 2e-9 3e-9 4e-9 6e-9 5e-9 7e-9 8e-9} \
        {1e-13 1e-13 1e-13 1e-13 1e-13 1e-13 1e-13 1e-13}
} -result {{0.5 0.6 0.7} {5e-9 7e-9 8e-9}}

test fit-usable-3 {two equal currents count as not rising} -body {
    ::retina::fit::usable {0 0.1 0.2 0.3 0.4 0.5} {1e-9 2e-9 3e-9 3e-9 7e-9 8e-9} \
        {1e-13 1e-13 1e-13 1e-13 1e-13 1e-13}
} -result {{0.3 0.4 0.5} {3e-9 7e-9 8e-9}}

# PEAK OF GM/ID

# The clean curve peaks in its first step. Step 40 (-0.1 V) lies well after
# that and well before moderate inversion.
test fit-peak-1 {30 per V at the start or after the true peak gives one specific current} -body {
    set first [::retina::fit::specific_current $volts [with_spike $amps 0 30] 0.1 start]
    set later [::retina::fit::specific_current $volts [with_spike $amps 40 30] 0.1 later]
    within $first $later 1e-9
} -result 1

test fit-peak-2 {a lone 30 per V step in either place leaves Ispec within 10% of the clean curve's} -body {
    set first [::retina::fit::specific_current $volts [with_spike $amps 0 30] 0.1 start]
    set later [::retina::fit::specific_current $volts [with_spike $amps 40 30] 0.1 later]
    list [within $first $found_ispec 0.1] [within $later $found_ispec 0.1]
} -result {1 1}

test fit-peak-6 {with UT given, a step above 1 / UT fails the sweep} -body {
    ::retina::fit::specific_current $volts [with_spike $amps 40 60] 0.1 later 0.02585
} -returnCodes error -match glob -result {later: gm/ID of 60 per V * is above 1 / UT}

# 60 per V lies above 1/UT, which no MOSFET reaches.
test fit-peak-3 {60 per V at the start or after the true peak gives one specific current} -body {
    set first [::retina::fit::specific_current $volts [with_spike $amps 0 60] 0.1 start]
    set later [::retina::fit::specific_current $volts [with_spike $amps 40 60] 0.1 later]
    within $first $later 1e-9
} -result 1

test fit-peak-4 {60 per V at the start fails or leaves Ispec within a factor 1.5} -body {
    set status [catch {::retina::fit::specific_current $volts [with_spike $amps 0 60] 0.1 start} value]
    expr {$status == 1 || ($value > 1e-7 / 1.5 && $value < 1e-7 * 1.5)}
} -result 1

test fit-peak-5 {60 per V after the true peak fails or leaves Ispec within a factor 1.5} -body {
    set status [catch {::retina::fit::specific_current $volts [with_spike $amps 40 60] 0.1 later} value]
    expr {$status == 1 || ($value > 1e-7 / 1.5 && $value < 1e-7 * 1.5)}
} -result 1

# THERMAL VOLTAGE

test fit-ut-1 {300 K gives 25.852 mV} -body {
    within [::retina::fit::thermal_voltage 26.85] 0.025852 [expr {1e-5 / 0.025852}]
} -result 1

test fit-ut-2 {27 C (300.15 K) gives 25.865 mV} -body {
    within [::retina::fit::thermal_voltage 27] 0.025865 [expr {1e-5 / 0.025865}]
} -result 1

test fit-ut-3 {a temperature that is no number fails} -body {
    ::retina::fit::thermal_voltage 27C
} -returnCodes error -result {temperature '27C' is not a temperature in C}

test fit-ut-4 {just under absolute zero fails} -body {
    ::retina::fit::thermal_voltage -273.16
} -returnCodes error -result {temperature '-273.16' is not a temperature in C}

# KAPPA FROM THE RAW TT SWEEP

# Column 1 is the nfet_01v8 at body 0 and column 2 its twin with drain on
# source. Half the twin's current is taken off, as characterise does.
test fit-real-1 {kappa between the ends of the tt weak-inversion window matches the device file within 3%} -body {
    set data [::retina::devices::load [file join $::root build devices tt.tcl]]
    set entry [dict get $data devices sky130_fd_pr__nfet_01v8]
    set squares [expr {2.0 / 20}]
    set channel [open [file join $::root build devices run-tt sweep.txt]]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set window {}
    foreach row $rows {
        set current [expr {abs([lindex $row 1] - [lindex $row 2] / 2.0)}]
        set ic [expr {$current / $squares / [dict get $entry ispec]}]
        if {$ic >= [lindex $::retina::fit::window 0] && $ic <= [lindex $::retina::fit::window 1]} {
            lappend window [list [lindex $row 0] $current]
        }
    }
    lassign [lindex $window 0] v1 i1
    lassign [lindex $window end] v2 i2
    set kappa [expr {[dict get $data ut] * log($i2 / $i1) / ($v2 - $v1)}]
    list [expr {[llength $window] >= 8}] [within $kappa [dict get $entry kappa] 0.03]
} -result {1 1}
