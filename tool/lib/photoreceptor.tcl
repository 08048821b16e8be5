namespace eval ::retina::photoreceptor {
    # Sizes found by simulation (doc/photoreceptor.md). The replica and the
    # element share one unit, and the IBADAPT copies one master unit, so
    # every ratio is set by count. The element is one unit: a series chain
    # would put the junctions of its inner nodes across it, which at 85 C
    # conduct as much as the element.
    variable parts {
        photodiode    {model sky130_fd_pr__diode_pw2nd_05v5 side 10}
        bias          {model sky130_fd_pr__pfet_01v8 w 1 l 2}
        cascode_upper {model sky130_fd_pr__nfet_01v8_lvt w 2 l 1}
        cascode_lower {model sky130_fd_pr__nfet_01v8_lvt w 8 l 0.5}
        cascode       {model sky130_fd_pr__nfet_01v8_lvt w 2 l 1}
        adapt_master  {model sky130_fd_pr__nfet_01v8 w 0.42 l 4 count 4}
        follower_sink {count 8}
        replica       {model sky130_fd_pr__pfet_01v8 w 0.42 l 1 count 4}
        element       {model sky130_fd_pr__pfet_01v8 w 0.42 l 1 count 1}
        follower      {model sky130_fd_pr__nfet_01v8 w 0.42 l 1}
        expansive     {model sky130_fd_pr__pfet_01v8 w 0.42 l 4}
    }
    # pair halves on each output in a row (case S4): Vfb feeds four
    # doubled-pair inputs, Vprout two and the filter's input
    variable halves_on_vfb 8
    variable halves_on_vprout 4
    # adaptation rows
    variable tau_a_least_ms 3
    variable light_ratio_most 2
    variable offset_most_mv 10
    # IBADAPT steps
    variable ibadapt_step 0.5e-12
    # linear input range of a pair and of the filter's ota, in units of UT
    # over the pair half's kappa
    variable linear_span 2.0
}

proc ::retina::photoreceptor::fail {message} {
    return -code error -errorcode {RETINA PHOTORECEPTOR} $message
}

# Every {model w l} of the photoreceptor that characterisation must sweep.
proc ::retina::photoreceptor::drawn {} {
    variable parts
    set sizes {}
    dict for {name part} $parts {
        if {![dict exists $part w]} continue
        lappend sizes [list [dict get $part model] [dict get $part w] [dict get $part l]]
    }
    return $sizes
}

# Drain current at a gate-source voltage, by bisection on the
# characterised Vgs curve, which rises with the current. Under the curve's
# lowest current the device counts as off and gives that current.
proc ::retina::photoreceptor::current_at {data model vgs w l vsb} {
    set low ""
    foreach candidate {1e-18 1e-17 1e-16 1e-15 1e-14 1e-13} {
        if {![catch {::retina::devices::vgs $data $model $candidate $w $l $vsb} bottom]} {
            set low $candidate
            break
        }
    }
    set high 1e-8
    if {$low eq "" || [catch {::retina::devices::vgs $data $model $high $w $l $vsb} top]} {
        fail "corner [dict get $data corner]: $model $w/$l has no characterised curve from 1e-13 to 1e-8 A"
    }
    if {$vgs <= $bottom} {
        return $low
    }
    if {$vgs >= $top} {
        fail "corner [dict get $data corner]: $model $w/$l at Vgs [format %.3f $vgs] V lies above the characterised currents"
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[::retina::devices::vgs $data $model $middle $w $l $vsb] < $vgs} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

# Junction current of the diffusions on one node: units drawn side by
# side share a drain, so count units make count / 2 of them, rounded up.
proc ::retina::photoreceptor::leak {data part {count 1}} {
    lassign [::retina::size::diffusion [dict get $part w]] area perimeter
    set diffusions [expr {($count + 1) / 2}]
    expr {$diffusions * [::retina::devices::saturation $data [dict get $part model] $area $perimeter]}
}

# Gate capacitance that the pixel hangs on each output, in F, from the
# characterised gates in weak inversion: pair halves on both, and the
# filter's input chain (two pair devices and the cascode) on Vprout.
proc ::retina::photoreceptor::loads {data database} {
    variable halves_on_vfb
    variable halves_on_vprout
    set half [dict get $database pair_half]
    set ota [dict get $database ota]
    set per_half [::retina::devices::gate_cap $data [dict get $half model] [dict get $half w] [dict get $half l]]
    set pair [dict get $ota pair]
    set casc [dict get $ota casc]
    set input [expr {2 * [::retina::devices::gate_cap $data [dict get $pair model] [dict get $pair w] [dict get $pair l]]
                     + [::retina::devices::gate_cap $data [dict get $casc model] [dict get $casc w] [dict get $casc l]]}]
    dict create vfb [expr {$halves_on_vfb * $per_half}] vprout [expr {$halves_on_vprout * $per_half + $input}]
}

# The element's current at zero bias: IBADAPT less the master's drain
# leakage, copied by one of the master's units onto the replica's node,
# whose junctions add and take, then shared by the replica's units and
# divided along the element's series units.
proc ::retina::photoreceptor::element_current {data section ibadapt} {
    set master [dict get $section adapt_master]
    set replica [dict get $section replica]
    set element [dict get $section element]
    set masters [dict get $master count]
    set unit [expr {($ibadapt - [leak $data $master $masters]) / $masters}]
    set feed [leak $data $replica [dict get $replica count]]
    set draw [leak $data $master]
    set through [expr {$unit + $draw - $feed}]
    if {$through <= 0} {
        fail "corner [dict get $data corner]: the replica's node leaks more than IBADAPT brings ([format %.3g $ibadapt] A)"
    }
    dict create copy $unit replica $through \
        element [expr {$through / ([dict get $replica count] * [dict get $element count])}]
}

# Current of the expansive device at zero bias: its gate sits one follower
# Vgs under Vfb, the follower carrying the sink's copies of a master unit.
proc ::retina::photoreceptor::expansive_current {data section copy level} {
    set follower [dict get $section follower]
    set expansive [dict get $section expansive]
    set sink [expr {$copy * [dict get $section follower_sink count]}]
    set vgs [::retina::devices::vgs $data [dict get $follower model] $sink \
        [dict get $follower w] [dict get $follower l] [expr {max(0.0, $level - 0.3)}]]
    current_at $data [dict get $expansive model] $vgs [dict get $expansive w] [dict get $expansive l] 0.0
}

# Gain of Vprout - Vfb per unit of ln(light). The coupling unit faces
# every capacitance from Vfb to ground; UT over kappa of the feedback
# device, with its source on PD, is Vfb's step per unit of ln. Each pair's
# tail follows the mean of its gates, so a half on Vfb couples half its
# gate-source capacitance to its partner: to Vprout for the pairs against
# Vprout, which adds to the coupling unit, and to the filter's output,
# which is still at a step, for the others. The photodiode's dark current
# dilutes the light, so the gain per unit of ln(light) falls by its share.
proc ::retina::photoreceptor::gain {data database} {
    variable halves_on_vfb
    variable halves_on_vprout
    set section [dict get $database photoreceptor]
    set ut [dict get $data ut]
    set unit [::retina::devices::unit_cap $data]
    set loads [loads $data $database]
    set half [dict get $database pair_half]
    set total [::retina::devices::gate_cap $data [dict get $half model] [dict get $half w] [dict get $half l]]
    set source [::retina::devices::gate_source_cap $data [dict get $half model] [dict get $half w] [dict get $half l]]
    set against_filter [expr {$halves_on_vfb - $halves_on_vprout}]
    set feedback [dict get $section feedback]
    set light [dict get $database bias photocurrent]
    set pd [lindex [::retina::size::photoreceptor_level $data $light] 0]
    set kappa [::retina::devices::kappa $data [dict get $feedback model] [dict get $feedback w] [dict get $feedback l] $pd]
    set couple [expr {[dict get $section couple_units] * $unit + $halves_on_vprout * $source / 2.0}]
    set ground [expr {[dict get $section ground_units] * $unit + $halves_on_vfb * ($total - $source)
                      + $against_filter * $source / 2.0}]
    set circuit [expr {$ground / $couple * $ut / $kappa}]
    set share [expr {$light / ($light + [::retina::devices::dark_current $data])}]
    dict create gain [expr {$circuit * $share}] circuit_gain $circuit light_share $share \
        couple $couple ground $ground kappa $kappa loads $loads
}

# Predictions of one corner for the photoreceptor section of a database.
proc ::retina::photoreceptor::corner {data database} {
    variable linear_span
    set section [dict get $database photoreceptor]
    set ut [dict get $data ut]
    set unit [::retina::devices::unit_cap $data]
    set figures [gain $data $database]
    dict with figures {}
    set contrast [dict get $database contrast]

    # ADAPTATION at both light levels
    set ibadapt [dict get $database bias ibadapt]
    set currents [element_current $data $section $ibadapt]
    # The element and the expansive device share one p+ diffusion on Vfb,
    # in the well on Vprout. At zero bias it conducts its saturation
    # current over UT both ways, beside the element. No junction joins Vfb
    # to a fixed level, so nothing leaks off Vfb at the adapted level.
    set junction [leak $data [dict get $section element]]
    set leak_vfb 0.0
    set adapt {}
    foreach photocurrent {1e-10 1e-9} name {dim bright} {
        set level [lindex [::retina::size::photoreceptor_level $data $photocurrent] 1]
        set expansive [expansive_current $data $section [dict get $currents copy] $level]
        set net [expr {[dict get $currents element] + $expansive + $junction - $leak_vfb}]
        if {$net <= 0} {
            fail "corner [dict get $data corner]: the leakage on Vfb ([format %.3g $leak_vfb] A) exceeds the element's current"
        }
        dict set adapt $name [dict create tau_ms [expr {1e3 * $couple * $ut / $net}] \
            expansive $expansive level $level]
    }
    set offset_mv [expr {1e3 * $ut * $leak_vfb / ([dict get $currents element] + $junction)}]

    # BANDWIDTH, amplifier-limited: the loop closes through the divider
    set amplifier [dict get $section amplifier]
    set gm [::retina::devices::gm $data [dict get $amplifier model] [dict get $section ibpr] \
        [dict get $amplifier w] [dict get $amplifier l] 0.0]
    set out [expr {[dict get $loads vprout] + $couple * $ground / ($couple + $ground)}]
    set bandwidth [expr {$gm * $kappa * $couple / ($couple + $ground) / $out / (2 * acos(-1))}]

    # LINEAR RANGE of the pairs and the filter against the swing
    set swing [expr {$gain * $contrast}]
    set half [dict get $database pair_half]
    set pair_kappa [::retina::devices::kappa $data [dict get $half model] [dict get $half w] [dict get $half l] 0.0]
    set linear [expr {$linear_span * $ut / $pair_kappa}]
    dict create gain $gain circuit_gain $circuit_gain light_share $light_share \
        swing_mv [expr {1e3 * $swing}] linear_mv [expr {1e3 * $linear}] \
        kappa_feedback $kappa c_couple $couple c_ground $ground c_vprout [dict get $loads vprout] \
        ibadapt $ibadapt copy [dict get $currents copy] element [dict get $currents element] \
        junction $junction leak_vfb $leak_vfb offset_mv $offset_mv \
        tau_dim_ms [dict get $adapt dim tau_ms] tau_bright_ms [dict get $adapt bright tau_ms] \
        expansive_dim [dict get $adapt dim expansive] expansive_bright [dict get $adapt bright expansive] \
        bandwidth_hz $bandwidth
}

# One IBADAPT for every corner: the largest whole step whose element
# current leaves tau_a at least margin times tau_a_least_ms at every
# corner, counting the coupling unit alone.
proc ::retina::photoreceptor::ibadapt {data_by_corner section margin} {
    variable tau_a_least_ms
    variable ibadapt_step
    set scale [expr {[dict get $section adapt_master count] * [dict get $section replica count] \
        * [dict get $section element count]}]
    set least 1.0
    dict for {name data} $data_by_corner {
        set value [expr {[::retina::devices::unit_cap $data] * [dict get $data ut]}]
        set least [expr {min($least, $value)}]
    }
    set element [expr {$least / ($margin * $tau_a_least_ms * 1e-3)}]
    expr {max(1, int(floor($element * $scale / $ibadapt_step + 1e-9))) * $ibadapt_step}
}

# The adaptation rows and the offset row against one corner's predictions;
# returns the failures, an empty list when all hold.
proc ::retina::photoreceptor::adapt_check {name prediction} {
    variable tau_a_least_ms
    variable light_ratio_most
    variable offset_most_mv
    set problems {}
    foreach key {tau_dim_ms tau_bright_ms offset_mv} {
        set value [dict get $prediction $key]
        if {![string is double -strict $value] || $value != $value} {
            lappend problems "corner $name: $key '$value' is not a number"
            return $problems
        }
    }
    set dim [dict get $prediction tau_dim_ms]
    set bright [dict get $prediction tau_bright_ms]
    foreach key {tau_dim_ms tau_bright_ms} value [list $dim $bright] {
        if {$value < $tau_a_least_ms} {
            lappend problems "corner $name: $key [format %.2f $value] ms is under $tau_a_least_ms ms"
        }
    }
    set ratio [expr {max($dim, $bright) / min($dim, $bright)}]
    if {$ratio > $light_ratio_most} {
        lappend problems "corner $name: light ratio [format %.2f $ratio] is over $light_ratio_most"
    }
    if {[dict get $prediction offset_mv] > $offset_most_mv} {
        lappend problems "corner $name: offset [format %.2f [dict get $prediction offset_mv]] mV is over $offset_most_mv mV"
    }
    return $problems
}
