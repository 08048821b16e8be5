namespace eval ::retina::fit {
    # EKV: gm/ID at IC = 1 is 2 / (1 + sqrt(5)) of its weak-inversion value
    variable ic_one_ratio [expr {2.0 / (1.0 + sqrt(5.0))}]
    # weak-inversion window for kappa and I0, in inversion coefficient
    variable window {0.0001 0.003}
    variable ic_grid {0.0001 0.0003 0.001 0.003 0.01 0.03 0.1 0.3 1 3 10}
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

proc ::retina::fit::fail {message} {
    return -code error -errorcode {RETINA FIT} $message
}

proc ::retina::fit::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    if {![string is double -strict $celsius] || $celsius < -273.15} {
        fail "temperature '$celsius' is not a temperature in C"
    }
    expr {$boltzmann * ($celsius + 273.15) / $charge}
}

# Checks a sweep of gate voltage against current: rising voltages, finite
# currents above zero.
proc ::retina::fit::check_sweep {volts amps what} {
    if {[llength $volts] != [llength $amps]} {
        fail "$what: [llength $volts] voltages against [llength $amps] currents"
    }
    if {[llength $volts] < 8} {
        fail "$what: [llength $volts] points, too few to fit"
    }
    set last ""
    foreach v $volts i $amps {
        if {![string is double -strict $v] || ![string is double -strict $i] || $i != $i} {
            fail "$what: '$v $i' is not a pair of numbers"
        }
        if {$i <= 0} {
            fail "$what: current $i at $v V is not above zero"
        }
        if {$last ne "" && $v <= $last} {
            fail "$what: voltages do not rise at $v V"
        }
        set last $v
    }
}

# The top of a sweep where the channel current stands at least 100 times
# above the junction floor and keeps rising; returns {volts amps}.
proc ::retina::fit::usable {volts amps floors} {
    set start [llength $amps]
    for {set k [expr {[llength $amps] - 1}]} {$k >= 0} {incr k -1} {
        set current [lindex $amps $k]
        if {$current <= 100.0 * [lindex $floors $k]} break
        if {$k < [llength $amps] - 1 && $current >= [lindex $amps $k+1]} break
        set start $k
    }
    list [lrange $volts $start end] [lrange $amps $start end]
}

# Local gm/ID at the midpoints of the sweep: pairs of {current gm_over_id}.
proc ::retina::fit::gm_over_id {volts amps} {
    set result {}
    foreach v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] \
            i0 [lrange $amps 0 end-1] i1 [lrange $amps 1 end] {
        lappend result [list [expr {sqrt($i0 * $i1)}] [expr {log($i1 / $i0) / ($v1 - $v0)}]]
    }
    return $result
}

# Running median of five, so that one stray step cannot set a peak.
proc ::retina::fit::median_of_five {values} {
    set result {}
    set count [llength $values]
    for {set k 0} {$k < $count} {incr k} {
        set window [lsort -real [lrange $values [expr {max(0, $k - 2)}] [expr {min($count - 1, $k + 2)}]]]
        lappend result [lindex $window [expr {[llength $window] / 2}]]
    }
    return $result
}

# Specific current per square: the current density where gm/ID has fallen
# to the EKV ratio of its peak, searched upward from the peak. With ut
# given, a gm/ID above 1 / UT, which no MOSFET reaches, fails the sweep.
proc ::retina::fit::specific_current {volts amps squares what {ut ""}} {
    variable ic_one_ratio
    set points [gm_over_id $volts $amps]
    set currents {}
    set ratios {}
    foreach point $points {
        lassign $point current ratio
        if {$ut ne "" && $ratio > 1.0 / $ut} {
            fail "$what: gm/ID of [format %.3g $ratio] per V at [format %.3g $current] A is above 1 / UT"
        }
        lappend currents $current
        lappend ratios $ratio
    }
    set smooth [median_of_five $ratios]
    set peak 0
    set peak_index 0
    set index 0
    foreach ratio $smooth {
        if {$ratio > $peak} {
            set peak $ratio
            set peak_index $index
        }
        incr index
    }
    if {$peak <= 0} {
        fail "$what: gm/ID never rises above zero"
    }
    set target [expr {$ic_one_ratio * $peak}]
    for {set k $peak_index} {$k < [llength $smooth] - 1} {incr k} {
        set ratio_a [lindex $smooth $k]
        set ratio_b [lindex $smooth $k+1]
        if {$ratio_a >= $target && $ratio_b < $target} {
            set current_a [lindex $currents $k]
            set current_b [lindex $currents $k+1]
            set fraction [expr {($ratio_a - $target) / ($ratio_a - $ratio_b)}]
            set current [expr {exp(log($current_a) + $fraction * (log($current_b) - log($current_a)))}]
            return [expr {$current / $squares}]
        }
    }
    fail "$what: the sweep ends before moderate inversion (gm/ID stays above [format %.3g $target] per V)"
}

# Least-squares line of ln(current) against voltage over the weak-inversion
# window; returns {kappa i0_per_square points}.
proc ::retina::fit::weak_inversion {volts amps squares ispec ut what} {
    variable window
    lassign $window low high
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
    if {$count < 3} {
        fail "$what: $count points between IC $low and $high, too few for the weak-inversion fit"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    if {$slope <= 0} {
        fail "$what: the current does not rise with gate voltage in weak inversion"
    }
    list [expr {$ut * $slope}] [expr {exp($intercept) / $squares}] $count
}

# gm/ID against inversion coefficient on a fixed grid, interpolated in ln IC.
# Grid points past the ends of the sweep are left out, but the needed range
# must be there.
proc ::retina::fit::gm_table {volts amps squares ispec what {needed {0.001 3}}} {
    variable ic_grid
    set points {}
    foreach point [gm_over_id $volts $amps] {
        lassign $point current ratio
        lappend points [list [expr {log($current / $squares / $ispec)}] $ratio]
    }
    set table {}
    foreach ic $ic_grid {
        set x [expr {log($ic)}]
        set found 0
        foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
            lassign $a xa ya
            lassign $b xb yb
            if {($x - $xa) * ($x - $xb) <= 0 && $xa != $xb} {
                lappend table $ic [expr {$ya + ($x - $xa) / ($xb - $xa) * ($yb - $ya)}]
                set found 1
                break
            }
        }
        if {!$found && $ic >= [lindex $needed 0] && $ic <= [lindex $needed 1]} {
            fail "$what: the sweep does not reach IC $ic"
        }
    }
    return $table
}

# Value of a rising table {x y x y ...} at x, linear in ln x; never extrapolates.
proc ::retina::fit::lookup_log {table x what} {
    if {![string is double -strict $x] || $x <= 0} {
        fail "$what: '$x' is not a positive number"
    }

    # TABLE CHECK
    # The rows are walked as a list, because a dict would merge a repeated
    # key and keep only its last value.
    if {[catch {llength $table} count] || $count < 4 || $count % 2} {
        fail "$what: the table is not two or more rows of x and y"
    }
    set last ""
    foreach {key value} $table {
        if {![string is double -strict $key] || ![string is double -strict $value]
                || !($key > 0) || $value != $value} {
            fail "$what: table row '$key $value' is not a positive x and a number"
        }
        if {$last ne "" && $key <= $last} {
            fail "$what: the table keys do not rise at $key (after $last)"
        }
        set last $key
    }

    set lx [expr {log($x)}]
    foreach {a ya} [lrange $table 0 end-2] {b yb} [lrange $table 2 end] {
        if {$x >= $a && $x <= $b} {
            return [expr {$ya + ($lx - log($a)) / (log($b) - log($a)) * ($yb - $ya)}]
        }
    }
    fail "$what: [format %.3g $x] lies outside the table ([lindex $table 0] to [lindex $table end-1])"
}

# Gate voltage at which the sweep carries a current, linear in ln current.
proc ::retina::fit::voltage_at {volts amps current what} {
    if {![string is double -strict $current] || $current <= 0} {
        fail "$what: '$current' is not a positive current"
    }

    # SWEEP CHECK
    if {[llength $volts] != [llength $amps] || [llength $volts] < 2} {
        fail "$what: [llength $volts] voltages against [llength $amps] currents, not a sweep"
    }
    foreach v $volts i $amps {
        if {![string is double -strict $v] || ![string is double -strict $i] || $v != $v || !($i > 0)} {
            fail "$what: '$v $i' is not a voltage and a current above zero"
        }
    }

    # FLAT STRETCH
    # Equal neighbours at the asked current leave the voltage open anywhere
    # along the stretch, so the lookup fails instead of taking one end.
    set count [llength $amps]
    for {set k 0} {$k < $count - 1} {incr k} {
        if {[lindex $amps $k] == $current && [lindex $amps $k+1] == $current} {
            set end [expr {$k + 1}]
            while {$end < $count - 1 && [lindex $amps $end+1] == $current} {
                incr end
            }
            fail "$what: the sweep is flat at [format %.3g $current] A from [lindex $volts $k] to [lindex $volts $end] V, so no single voltage carries it"
        }
    }

    # CROSSINGS
    # Every sample that carries the current and every step that passes
    # through it is collected. A dip lets more than one voltage carry the
    # same current, and a falling step is no gate sweep, so the lookup then
    # fails instead of taking the first crossing.
    set lc [expr {log($current)}]
    set voltages {}
    set falls 0
    for {set k 0} {$k < $count} {incr k} {
        set i0 [lindex $amps $k]
        set v0 [lindex $volts $k]
        if {$i0 == $current} {
            lappend voltages $v0
            if {($k > 0 && [lindex $amps $k-1] > $i0) || ($k < $count - 1 && [lindex $amps $k+1] < $i0)} {
                set falls 1
            }
            continue
        }
        if {$k == $count - 1} break
        set i1 [lindex $amps $k+1]
        set v1 [lindex $volts $k+1]
        if {($current - $i0) * ($current - $i1) < 0} {
            lappend voltages [expr {$v0 + ($lc - log($i0)) / (log($i1) - log($i0)) * ($v1 - $v0)}]
            if {$i1 < $i0} {
                set falls 1
            }
        }
    }

    set shown [lmap v $voltages {format %.4g $v}]
    if {[llength $voltages] > 1} {
        set listed "[join [lrange $shown 0 end-1] {, }] and [lindex $shown end]"
        fail "$what: the sweep carries [format %.3g $current] A at $listed V, so no single voltage carries it"
    }
    if {[llength $voltages] == 0} {
        fail "$what: [format %.3g $current] A lies outside the sweep"
    }
    if {$falls} {
        fail "$what: the current falls through [format %.3g $current] A at [lindex $shown 0] V, where a gate sweep must rise"
    }
    lindex $voltages 0
}
