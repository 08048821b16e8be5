namespace eval ::retina::size {
    variable lvt sky130_fd_pr__pfet_01v8_lvt
    variable pfet sky130_fd_pr__pfet_01v8
    variable nfet sky130_fd_pr__nfet_01v8

    # ota offset 3 sigma is sized to this share of its 10 mV row. A share
    # of 0.85 (2/8 segments) read 10.1 mV on the dense layout.
    variable offset_share 0.7
    variable offset_row_mv 10
    variable pair_width 2
    variable pair_lengths {4 6 8 10 12 15 20}
    variable casc {model sky130_fd_pr__pfet_01v8_lvt w 4 l 1}
    variable dummy {model sky130_fd_pr__pfet_01v8_lvt w 2 l 1}

    # Mirror devices stay narrow because at 85 C their n+ junctions leak
    # about 0.84 pA/um2 and 0.18 pA/um, as much as the lowest tail current.
    # The kit bins nfet_01v8 no longer than 20 um, so length comes in
    # series segments, and the templates are drawn for two of them.
    variable mirror_width 1
    variable mirror_lengths {4 5 6 8 10 12 15 20}
    variable mirror_top {model sky130_fd_pr__nfet_01v8 w 1 l 1}
    variable segments 2
    # tail and master share of the 5% tau matching row; at 0.85 (2/10) the
    # dense lpf read 5.2% over 40 samples
    variable tau_matching_share 0.75
    variable tau_matching_row 0.05
    variable bias_width 2
    variable bias_lengths {4 6 8 10 12 16 20}

    # drawn source and drain length of every leaf device
    variable sd_length 0.29
    variable unit_side 4

    # photoreceptor and pair operating point
    # the most that the pixel review allows, for the upper corner at 85 C
    variable ibpr 15e-9
    # low-threshold photoreceptor devices keep Vprout low enough for the
    # p-type tails at slow and cold
    variable amplifier {model sky130_fd_pr__nfet_01v8_lvt w 2 l 2}
    variable feedback {model sky130_fd_pr__nfet_01v8_lvt w 2 l 2}
    variable half_gate_um2 30
    variable half_aspect 2

    # bias range margins: the top of the range is raised and the bottom lowered
    variable high_margin 1.4
    variable low_margin 1.1
    variable high_step 5e-12
    variable low_step 0.5e-12

    variable leak_share 0.2
    variable tau_a_margin 1.5
    variable tau_a_least_ms 3

    # The rectifier's mirror chains carry the positive input and its copy,
    # so their mismatch is its asymmetry, sized against this share of the
    # 15% 3 sigma row at the row's 1 nA.
    variable asymmetry_share 0.8
    variable asymmetry_row_pct 15
    variable asymmetry_current 1e-9
    # The row's figure is the mean asymmetry plus 3 sigma, and the mean is
    # the copy error that the chains' unequal drain voltages leave. The tool
    # does not predict it, so the figure measured on the 1/6 chains stands
    # in: 1.71% mean over 300 samples, 1.88% without mismatch, both at tt
    # and 1 nA on the extracted block (doc/sizing.md). Longer chains copy
    # better, so it errs high for them.
    variable asymmetry_systematic_pct 1.88
    variable rectifier_width 1
    variable rectifier_lengths {4 5 6 8 10 12 15 20}
    # The other devices keep sizes found by simulation (doc/rectifier.md):
    # the sense device holds the input about 90 mV under the diode's level
    # at 0.1 nA, the switches and their inverter turn the chains off in the
    # negative half, and the enable load raises the switch gates in about
    # 20 us.
    variable rectifier_parts {
        mirror_top {model sky130_fd_pr__nfet_01v8 w 1 l 2}
        switch     {model sky130_fd_pr__nfet_01v8 w 1 l 1}
        sense      {model sky130_fd_pr__nfet_01v8 w 1 l 2}
        pass       {model sky130_fd_pr__nfet_01v8 w 0.5 l 1}
        inverter   {model sky130_fd_pr__nfet_01v8 w 1 l 1}
        load       {model sky130_fd_pr__pfet_01v8 w 0.5 l 20}
        enable     {model sky130_fd_pr__pfet_01v8 w 0.5 l 5}
        master     {model sky130_fd_pr__pfet_01v8 w 1 l 1}
    }
}

proc ::retina::size::fail {message} {
    return -code error -errorcode {RETINA SIZE} $message
}

proc ::retina::size::grid {value} {
    expr {round($value / 0.05) * 0.05}
}

proc ::retina::size::half_size {} {
    variable half_gate_um2
    variable half_aspect
    set w [grid [expr {sqrt($half_gate_um2 * $half_aspect)}]]
    list $w [grid [expr {$half_gate_um2 / $w}]]
}

# DRAWN SIZES
# Every {model w l} that the sizing can write into the database, so that
# characterisation measures each at its own size. The photoreceptor has no
# mismatch row, and its sizes are left out of the mismatch decks, whose
# fixed seed would otherwise draw every other device's samples anew.
proc ::retina::size::drawn {{photoreceptor 1}} {
    variable lvt
    variable pfet
    variable nfet
    variable pair_width
    variable pair_lengths
    variable casc
    variable dummy
    variable mirror_width
    variable mirror_lengths
    variable mirror_top
    variable bias_width
    variable bias_lengths
    variable rectifier_width
    variable rectifier_lengths
    variable rectifier_parts
    variable amplifier
    variable feedback

    set sizes {}
    foreach length $pair_lengths {
        lappend sizes [list $lvt $pair_width $length]
    }
    lappend sizes [list $lvt {*}[half_size]]
    foreach length $mirror_lengths {
        lappend sizes [list $nfet $mirror_width $length]
    }
    foreach length $rectifier_lengths {
        lappend sizes [list $nfet $rectifier_width $length]
    }
    foreach length $bias_lengths {
        lappend sizes [list $pfet $bias_width $length]
    }
    foreach device [concat [list $casc $dummy $mirror_top $amplifier $feedback] [dict values $rectifier_parts]] {
        lappend sizes [list [dict get $device model] [dict get $device w] [dict get $device l]]
    }
    if {$photoreceptor} {
        lappend sizes {*}[::retina::photoreceptor::drawn]
    }
    lsort -unique $sizes
}

# OTA DEVICES
# The ota's devices at chosen lengths of the pair segments, the mirror
# segments and the master and tail.
proc ::retina::size::ota_at {pair_length mirror_length bias_length} {
    variable lvt
    variable pfet
    variable nfet
    variable pair_width
    variable casc
    variable dummy
    variable mirror_width
    variable mirror_top
    variable segments
    variable bias_width
    dict create \
        pair [dict create model $lvt w $pair_width l $pair_length] \
        casc $casc \
        mirror_bottom [dict create model $nfet w $mirror_width l $mirror_length segments $segments] \
        mirror_top $mirror_top \
        master [dict create model $pfet w $bias_width l $bias_length] \
        tail [dict create model $pfet w $bias_width l $bias_length] \
        dummy $dummy
}

# Gate area in um2 of the given devices of an ota, each counted as drawn.
proc ::retina::size::ota_gate_area {ota} {
    set area 0.0
    foreach {part count} {pair 4 casc 2 mirror_bottom 4 mirror_top 2 master 1 tail 1 dummy 1} {
        set device [dict get $ota $part]
        set area [expr {$area + $count * [dict get $device w] * [dict get $device l]}]
    }
    return $area
}

# Follower offset 3 sigma in mV: the spreads of the input chains and of the
# mirror chains, each at half the pin current, referred to the input by the
# pair segment's gm/ID. The pair's source sits below its well in the block,
# which raises gm/ID, so gm/ID at zero body bias errs low and the offset high.
proc ::retina::size::offset_prediction {data tables ota pin} {
    set half [expr {$pin / 2.0}]
    set pair [dict get $ota pair]
    set bottom [dict remove [dict get $ota mirror_bottom] segments]
    set input [::retina::mismatch::chain $tables [list $pair $pair [dict get $ota casc]] $half]
    set mirror [::retina::mismatch::chain $tables [list $bottom $bottom [dict get $ota mirror_top]] $half]
    set gm_over_id [::retina::devices::gm_over_id $data [dict get $pair model] $half \
        [dict get $pair w] [dict get $pair l] 0]
    expr {3e3 * sqrt($input ** 2 + $mirror ** 2) / $gm_over_id}
}

# Spread of tau over mismatch, as sigma/mean: tau goes as 1 / gm, and gm as
# the tail current in weak inversion, so it is the spread of the tail's
# current against the master's at the pin current. The pair's offset moves
# gm only in second order and is left out.
proc ::retina::size::tau_spread_prediction {tables ota pin} {
    set master [dict get $ota master]
    ::retina::mismatch::spread $tables [dict get $master model] [dict get $master w] [dict get $master l] $pin
}

# The pair and mirror lengths of least gate area whose offset 3 sigma stays
# within its share of the row, and the shortest master and tail whose
# current spread stays within its share of the tau matching row, all at
# the nominal pin current.
proc ::retina::size::ota_devices {data tables pin} {
    variable offset_share
    variable offset_row_mv
    variable pair_lengths
    variable mirror_lengths
    variable bias_lengths
    variable tau_matching_share
    variable tau_matching_row

    set target [expr {$offset_share * $offset_row_mv}]
    set best ""
    foreach pair_length $pair_lengths {
        foreach mirror_length $mirror_lengths {
            set ota [ota_at $pair_length $mirror_length [lindex $bias_lengths end]]
            set offset [offset_prediction $data $tables $ota $pin]
            if {$offset > $target} continue
            # equal areas go to the smaller offset, whatever the list order
            set area [ota_gate_area $ota]
            if {$best eq "" || $area < $best_area - 1e-9
                || (abs($area - $best_area) <= 1e-9 && $offset < $best_offset)} {
                set best [list $pair_length $mirror_length]
                set best_area $area
                set best_offset $offset
            }
        }
    }
    if {$best eq ""} {
        fail "ota: no pair and mirror length up to [lindex $pair_lengths end] and [lindex $mirror_lengths end] um holds the offset 3 sigma within [format %.2f $target] mV"
    }
    lassign $best pair_length mirror_length

    set ratio_target [expr {$tau_matching_share * $tau_matching_row}]
    foreach bias_length $bias_lengths {
        set ota [ota_at $pair_length $mirror_length $bias_length]
        set spread [tau_spread_prediction $tables $ota $pin]
        if {$spread <= $ratio_target} break
    }
    if {$spread > $ratio_target} {
        fail "ota: no master length up to [lindex $bias_lengths end] um holds the tail current spread within [format %.2f [expr {100 * $ratio_target}]]%"
    }
    dict merge $ota [dict create \
        offset_3sigma_mv $best_offset offset_target_mv $target \
        tail_spread $spread tail_spread_target $ratio_target \
        sized_at $pin gate_um2 [ota_gate_area $ota]]
}

# Width over length of one input chain: two pair segments and a cascode in
# series behave as one device of the summed squares.
proc ::retina::size::chain_squares {ota} {
    set pair [dict get $ota pair]
    set casc [dict get $ota casc]
    expr {1.0 / (2.0 * [dict get $pair l] / [dict get $pair w] + double([dict get $casc l]) / [dict get $casc w])}
}

# Junction area and perimeter of one source or drain.
proc ::retina::size::diffusion {w} {
    variable sd_length
    list [expr {$sd_length * $w}] [expr {2.0 * ($w + $sd_length)}]
}

# RECTIFIER DEVICES
# Asymmetry in %, as the row takes it: the systematic copy error plus three
# times the spread of the copy chain's current against the diode chain's,
# each chain its bottom segments and top device on the input's gate, at the
# row's input current. The switch at the top of each chain is strongly on
# and only passes the current.
proc ::retina::size::asymmetry_prediction {tables rectifier current} {
    variable asymmetry_systematic_pct
    set bottom [dict remove [dict get $rectifier mirror_bottom] segments]
    set chain [lrepeat [dict get $rectifier mirror_bottom segments] $bottom]
    lappend chain [dict get $rectifier mirror_top]
    expr {$asymmetry_systematic_pct + 300.0 * [::retina::mismatch::chain $tables $chain $current]}
}

# The mirror runs in weak inversion, so its segments are the shortest whose
# asymmetry stays within its share of the row. The amplifier's load mirrors
# the IBDIFF master at the ratio of their squares.
proc ::retina::size::rectifier_devices {tables ibdiff} {
    variable nfet
    variable segments
    variable asymmetry_share
    variable asymmetry_row_pct
    variable asymmetry_current
    variable rectifier_width
    variable rectifier_lengths
    variable rectifier_parts

    if {![string is double -strict $ibdiff] || !($ibdiff > 0)} {
        fail "rectifier: '$ibdiff' is not a positive IBDIFF"
    }
    set target [expr {$asymmetry_share * $asymmetry_row_pct}]
    foreach length $rectifier_lengths {
        set rectifier [dict merge $rectifier_parts [dict create \
            mirror_bottom [dict create model $nfet w $rectifier_width l $length segments $segments]]]
        set spread [asymmetry_prediction $tables $rectifier $asymmetry_current]
        if {$spread <= $target} break
    }
    if {$spread > $target} {
        fail "rectifier: no segment length up to [lindex $rectifier_lengths end] um holds the asymmetry 3 sigma within [format %.1f $target]%"
    }
    set squares {}
    foreach part {load enable master} {
        set device [dict get $rectifier_parts $part]
        dict set squares $part [::retina::devices::squares [dict get $device w] [dict get $device l]]
    }
    dict merge $rectifier [dict create \
        amplifier_bias [expr {$ibdiff * [dict get $squares load] / [dict get $squares master]}] \
        enable_bias [expr {$ibdiff * [dict get $squares enable] / [dict get $squares master]}] \
        asymmetry_3sigma_pct $spread asymmetry_target_pct $target]
}

# Width over length of one mirror chain, its segments and top in series.
proc ::retina::size::rectifier_squares {rectifier} {
    set bottom [dict get $rectifier mirror_bottom]
    set top [dict get $rectifier mirror_top]
    expr {1.0 / ([dict get $bottom segments] * double([dict get $bottom l]) / [dict get $bottom w]
                 + double([dict get $top l]) / [dict get $top w])}
}

# Input range that drives the rectifier in the pixel: the single-ending
# mirror's output needs 4 UT, and the pair half needs 4 UT under its
# source, which sits lowest with the gates at vin. The rectifier's top
# level comes with it, from the diode chain at the pixel's largest term
# current, IBDIFF (both legs of a term at half their tail). Its low level
# is set by the 1 um sense device, which the 2/20 device data do not
# describe, so the bench measures that one.
proc ::retina::size::rectifier_range {data rectifier half vin ibdiff} {
    variable nfet
    set ut [dict get $data ut]
    set bias [dict get $rectifier amplifier_bias]
    set high [::retina::devices::vgs $data $nfet [expr {$ibdiff + $bias}] 1 \
        [expr {1.0 / [rectifier_squares $rectifier]}] 0]
    set source [tail_voltage $data [dict get $half model] [expr {$ibdiff / 2.0}] \
        [dict get $half w] [dict get $half l] $vin]
    dict create drive_low_mv [expr {4e3 * $ut}] drive_high_mv [expr {($source - 4.0 * $ut) * 1e3}] \
        input_high_mv [expr {$high * 1e3}]
}

# Stops at the first corner, in table order, whose drive range is empty or
# lies under the rectifier's top level.
proc ::retina::size::check_rectifier_range {ranges} {
    if {[dict size $ranges] == 0} {
        fail "the rectifier's range table is empty"
    }
    dict for {name row} $ranges {
        foreach key {drive_low_mv drive_high_mv input_high_mv} {
            if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
                fail "corner $name: the rectifier's range table has no number for $key"
            }
        }
        if {[dict get $row drive_high_mv] <= [dict get $row drive_low_mv]} {
            fail "corner $name: the pair half and the mirror leave no input range ([format %.1f [dict get $row drive_low_mv]] to [format %.1f [dict get $row drive_high_mv]] mV)"
        }
        if {[dict get $row input_high_mv] > [dict get $row drive_high_mv]} {
            fail "corner $name: the rectifier's input rises to [format %.1f [dict get $row input_high_mv]] mV, over the [format %.1f [dict get $row drive_high_mv]] mV the pair half can drive"
        }
    }
}

# LEVELS
proc ::retina::size::photoreceptor_level {data photocurrent} {
    variable ibpr
    variable amplifier
    variable feedback
    set pd [::retina::devices::vgs $data [dict get $amplifier model] $ibpr \
        [dict get $amplifier w] [dict get $amplifier l] 0]
    set vsb [expr {min($pd, [::retina::devices::top_offset $data [dict get $feedback model]])}]
    set fb [::retina::devices::vgs $data [dict get $feedback model] $photocurrent \
        [dict get $feedback w] [dict get $feedback l] $vsb]
    list $pd [expr {$pd + $fb}]
}

# Tail voltage of a p-type pair whose gate sits at vin, found by fixed-point
# iteration on the body bias (source to well at VDD), held at the highest
# characterised offset.
proc ::retina::size::tail_voltage {data model current w l vin} {
    set vdd [dict get $data vdd]
    set top [::retina::devices::top_offset $data $model]
    set vsb 0.4
    for {set k 0} {$k < 30} {incr k} {
        set tail [expr {$vin + [::retina::devices::vgs $data $model $current $w $l $vsb]}]
        set next [expr {min(max($vdd - $tail, 0.0), $top)}]
        if {abs($next - $vsb) < 1e-6} break
        set vsb $next
    }
    return $tail
}

proc ::retina::size::headroom_limit {data} {
    expr {4.0 * [dict get $data ut] + 0.05}
}

# Junction current into a node from its drawn sources and drains: a p+
# junction in its well feeds the node, an n+ junction in the substrate
# draws from it.
proc ::retina::size::node_leakage {data junctions net} {
    if {![dict exists $junctions $net]} {
        fail "corner [dict get $data corner]: the drawn junctions hold no node $net"
    }
    set total 0.0
    foreach entry [dict get $junctions $net] {
        if {[llength $entry] != 3} {
            fail "corner [dict get $data corner]: junction '$entry' on $net is not a model, an area and a perimeter"
        }
        lassign $entry model area perimeter
        switch -glob -- $model {
            *pfet* {set sign 1}
            *nfet* {set sign -1}
            default {fail "corner [dict get $data corner]: junction of $model on $net is neither p nor n type"}
        }
        set total [expr {$total + $sign * [::retina::devices::leakage $data $model $area $perimeter]}]
    }
    return $total
}

# gm and node leakage of the ota at a pin current and input level. Node
# leakage comes from the drawn junctions where they are given (a dict of
# IBIAS, TAIL and OUT, each a list of {model area perimeter}), and from one
# estimated source or drain per device otherwise.
proc ::retina::size::ota_operating {data ota pin vin {junctions ""}} {
    set squares [chain_squares $ota]
    set pair [dict get $ota pair]
    set master [dict get $ota master]
    set tail [dict get $ota tail]
    set casc [dict get $ota casc]
    set mirror [dict get $ota mirror_top]
    set bottom [dict get $ota mirror_bottom]

    if {$junctions ne ""} {
        set leak_master [node_leakage $data $junctions IBIAS]
        set leak_tail [node_leakage $data $junctions TAIL]
        set leak_out [node_leakage $data $junctions OUT]
    } else {
        # The master's drain and its tied-off dummy copy the tail node's
        # junctions, so their leakage starves the master as much as the tail
        # node's feeds the pair.
        lassign [diffusion [dict get $master w]] area perimeter
        set leak_master [::retina::devices::leakage $data [dict get $master model] $area $perimeter]
        if {[dict exists $ota dummy]} {
            set dummy [dict get $ota dummy]
            lassign [diffusion [dict get $dummy w]] area perimeter
            set leak_master [expr {$leak_master + 2 * [::retina::devices::leakage $data [dict get $dummy model] $area $perimeter]}]
        }
        lassign [diffusion [dict get $tail w]] area perimeter
        set leak_tail [::retina::devices::leakage $data [dict get $tail model] $area $perimeter]
        lassign [diffusion [dict get $pair w]] area perimeter
        set leak_tail [expr {$leak_tail + 2 * [::retina::devices::leakage $data [dict get $pair model] $area $perimeter]}]

        # output node: the p+ drain feeds it, the n+ drains draw from it
        lassign [diffusion [dict get $casc w]] area perimeter
        set feed [::retina::devices::leakage $data [dict get $casc model] $area $perimeter]
        lassign [diffusion [dict get $mirror w]] area perimeter
        set draw [::retina::devices::leakage $data [dict get $mirror model] $area $perimeter]
        set leak_out [expr {$feed - $draw}]
    }
    set ratio [expr {([dict get $tail w] / double([dict get $tail l])) / ([dict get $master w] / double([dict get $master l]))}]
    set current [expr {$ratio * ($pin - $leak_master) + $leak_tail}]
    if {$current <= 0} {
        fail "corner [dict get $data corner]: the ota's master leaks more than its [format %.3g $pin] A pin current"
    }

    set tail_node [tail_voltage $data [dict get $pair model] [expr {$current / 2.0}] 1 [expr {1.0 / $squares}] $vin]
    set vsb [expr {min(max([dict get $data vdd] - $tail_node, 0.0), [::retina::devices::top_offset $data [dict get $pair model]])}]
    set gm [::retina::devices::gm $data [dict get $pair model] [expr {$current / 2.0}] 1 [expr {1.0 / $squares}] $vsb]
    dict create tail_current $current gm $gm leak_master $leak_master leak_tail $leak_tail \
        leak_out $leak_out tail_node $tail_node
}

# Pin current whose tau is target seconds with capacitance c, by bisection
# in log current over a fixed count.
proc ::retina::size::pin_for_tau {data ota c target vin} {
    set low [expr {log(1e-12)}]
    set high [expr {log(1e-8)}]
    for {set k 0} {$k < 40} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        set gm [dict get [ota_operating $data $ota [expr {exp($middle)}] $vin] gm]
        if {$c / $gm > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {exp(($low + $high) / 2.0)}
}

# Highest pin current any corner needs for the short end of the range, and
# the lowest for the long end, with the corners that need them.
proc ::retina::size::extremes {needs} {
    set most ""
    set least ""
    dict for {name need} $needs {
        foreach key {high low} {
            set value [dict get $need $key]
            if {![string is double -strict $value] || $value != $value || $value <= 0} {
                fail "corner $name: the $key end needs '$value', not a current"
            }
        }
        if {$most eq "" || [dict get $need high] > $most} {
            set most [dict get $need high]
            set most_at $name
        }
        if {$least eq "" || [dict get $need low] < $least} {
            set least [dict get $need low]
            set least_at $name
        }
    }
    if {$most eq ""} {
        fail "no corner to size the bias range at"
    }
    list $most $most_at $least $least_at
}

# Stops at the first tail, in corner order, with less than 4 UT + 50 mV.
proc ::retina::size::check_headroom {headroom} {
    if {[dict size $headroom] == 0} {
        fail "the headroom table is empty"
    }
    dict for {name row} $headroom {
        foreach tail {ota pair} {
            foreach key [list ${tail}_mv limit_mv] {
                if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
                    fail "corner $name: the headroom table has no number for $key"
                }
            }
            if {[dict get $row ${tail}_mv] < [dict get $row limit_mv]} {
                fail "corner $name: the $tail tail keeps [format %.1f [dict get $row ${tail}_mv]] mV with the signal at its largest, less than 4 UT + 50 mV = [format %.1f [dict get $row limit_mv]] mV"
            }
        }
    }
}

# Largest contrast that any locked row's stimulus names.
proc ::retina::size::largest_contrast {limits} {
    set data [::retina::corners::load $limits]
    set largest ""
    if {[dict exists $data spec]} {
        foreach row [dict get $data spec] {
            if {![dict exists $row at contrast]} continue
            foreach value [dict get $row at contrast] {
                if {![string is double -strict $value] || $value <= 0 || $value >= 1} {
                    fail "$limits: contrast '$value' is not a number between 0 and 1"
                }
                if {$largest eq "" || $value > $largest} {
                    set largest $value
                }
            }
        }
    }
    if {$largest eq ""} {
        fail "$limits: no row gives a contrast in its at table"
    }
    return $largest
}

# Share of the lowest IBTAU that node leakage takes at each corner, against
# the 20% the filter allows; returns {worst_corner share met}.
proc ::retina::size::leak_check {predictions} {
    variable leak_share
    set worst ""
    dict for {name entry} $predictions {
        if {![dict exists $entry leak_share_low]} {
            fail "corner $name: no leakage share in the predictions"
        }
        set share [dict get $entry leak_share_low]
        if {$worst eq "" || $share > $worst} {
            set worst $share
            set worst_at $name
        }
    }
    if {$worst eq ""} {
        fail "no predictions to check the leakage of"
    }
    list $worst_at $worst [expr {$worst <= $leak_share}]
}

# DESIGN
# tt pin current whose tau is the spec's nominal, rounded to the pA.
proc ::retina::size::nominal_pin {device ota units tau_ms photocurrent} {
    set c [expr {$units * [::retina::devices::unit_cap $device]}]
    set vin [lindex [photoreceptor_level $device $photocurrent] 1]
    expr {round([pin_for_tau $device $ota $c [expr {$tau_ms * 1e-3}] $vin] * 1e12) * 1e-12}
}

proc ::retina::size::design {spec corners crossing data contrast tables} {
    variable unit_side
    variable half_gate_um2
    variable half_aspect
    variable high_margin
    variable low_margin
    variable high_step
    variable low_step
    variable lvt
    variable nfet
    variable leak_share
    variable tau_a_margin
    variable tau_a_least_ms
    variable sd_length

    foreach name [concat [dict get $spec corners] [dict keys $crossing]] {
        if {![dict exists $data $name]} {
            fail "no device data for corner $name"
        }
    }
    set tt_name [expr {"tt" in [dict get $spec corners] ? "tt" : [lindex [dict get $spec corners] 0]}]
    set tt_data [dict get $data $tt_name]
    set unit_tt [::retina::devices::unit_cap [dict get $data $tt_name]]
    set filter_units [expr {max(1, round([dict get $spec filter_cap_pf] * 1e-12 / $unit_tt))}]
    set ratio [dict get $spec cap_ratio]
    set photocurrent [expr {[dict get $spec photocurrent_pa] * 1e-12}]
    lassign [dict get $spec tau_range_ms] short_ms long_ms

    # OTA, sized for mismatch at the nominal pin current, which in turn
    # follows the ota's gm; a few rounds settle it
    variable pair_lengths
    variable mirror_lengths
    variable bias_lengths
    set ota [ota_at [lindex $pair_lengths end] [lindex $mirror_lengths end] [lindex $bias_lengths end]]
    set pin [nominal_pin $tt_data $ota $filter_units [dict get $spec tau_ms] $photocurrent]
    for {set round 0} {$round < 4} {incr round} {
        set ota [ota_devices $tt_data $tables $pin]
        set next [nominal_pin $tt_data $ota $filter_units [dict get $spec tau_ms] $photocurrent]
        if {$next == $pin} break
        set pin $next
    }
    if {$next != $pin} {
        fail "ota: the nominal pin current does not settle ([format %.3g $pin] A, then [format %.3g $next] A)"
    }

    lassign [half_size] half_w half_l
    set half [dict create model $lvt w $half_w l $half_l]
    set ibdiff [expr {[dict get $spec output_scale_na] * 1e-9}]
    set rectifier [rectifier_devices $tables $ibdiff]

    # BIAS RANGE
    set needs {}
    dict for {name device} $data {
        if {$name ni [dict get $spec corners]} continue
        set c [expr {$filter_units * [::retina::devices::unit_cap $device]}]
        set vin [lindex [photoreceptor_level $device $photocurrent] 1]
        dict set needs $name high [pin_for_tau $device $ota $c [expr {$short_ms * 1e-3}] $vin]
        dict set needs $name low [pin_for_tau $device $ota $c [expr {$long_ms * 1e-3}] $vin]
        dict set needs $name nominal [pin_for_tau $device $ota $c [expr {[dict get $spec tau_ms] * 1e-3}] $vin]
    }
    lassign [extremes $needs] most most_at least least_at
    set high [expr {ceil($high_margin * $most / $high_step) * $high_step}]
    set low [expr {floor($least / $low_margin / $low_step) * $low_step}]
    if {$low <= 0} {
        fail "the lowest bias rounds to zero ([format %.3g $least] A needed at $least_at)"
    }
    set nominal [expr {round([dict get $needs $tt_name nominal] * 1e12) * 1e-12}]
    if {!($low < $nominal && $nominal < $high)} {
        fail "the nominal bias [format %.3g $nominal] A lies outside the range [format %.3g $low] to [format %.3g $high] A"
    }
    set settings [list $low $nominal $high]

    # PHOTORECEPTOR, whose loaded gain sets the swing
    set receptor [dict merge [dict create couple_units 1 ground_units $ratio unit_side $unit_side \
        ibpr [set ::retina::size::ibpr] amplifier [set ::retina::size::amplifier] \
        feedback [set ::retina::size::feedback]] $::retina::photoreceptor::parts]
    set loaded [dict create photoreceptor $receptor pair_half $half ota $ota \
        bias [dict create photocurrent $photocurrent]]

    # HEADROOM, every corner and the crossing, signal at its largest; the
    # rectifier's input range with the pair's gates at their lowest
    set headroom {}
    set ranges {}
    dict for {name device} $data {
        set limit [headroom_limit $device]
        lassign [photoreceptor_level $device $photocurrent] pd level
        set figures [::retina::photoreceptor::gain $device $loaded]
        set swing [expr {[dict get $figures gain] * $contrast}]
        set top [expr {$level + $swing}]
        set vdd [dict get $device vdd]
        set ota_tail [tail_voltage $device $lvt [expr {$high / 2.0}] 1 [expr {1.0 / [chain_squares $ota]}] $top]
        set pair_tail [tail_voltage $device $lvt [expr {$ibdiff / 2.0}] $half_w $half_l $top]
        dict set headroom $name [dict create vprout $level vpd $pd swing $swing \
            gain [expr {[dict get $figures ground] / [dict get $figures couple]}] \
            ota_mv [expr {($vdd - $ota_tail) * 1e3}] pair_mv [expr {($vdd - $pair_tail) * 1e3}] \
            limit_mv [expr {$limit * 1e3}]]
        dict set ranges $name [rectifier_range $device $rectifier $half [expr {$level - $swing}] $ibdiff]
    }
    check_headroom $headroom
    check_rectifier_range $ranges

    # ADAPTATION: one IBADAPT for every corner, tau_a at least the margin
    # over its row
    set spec_data [dict filter $data script {name device} {expr {$name in [dict get $spec corners]}}]
    set ibadapt [::retina::photoreceptor::ibadapt $spec_data $receptor $tau_a_margin]

    dict create \
        spec_corners [dict get $spec corners] crossings [dict keys $crossing] \
        contrast $contrast sd_length $sd_length \
        ota $ota \
        filter [dict create units $filter_units unit_side $unit_side cap_tt [expr {$filter_units * $unit_tt}]] \
        photoreceptor $receptor \
        pair_half $half \
        rectifier $rectifier \
        rectifier_range $ranges \
        bias [dict create ibtau $settings ibtau_needed $needs ibtau_high_at $most_at ibtau_low_at $least_at \
            ibdiff $ibdiff ibadapt $ibadapt photocurrent $photocurrent] \
        headroom $headroom \
        mismatch [dict create \
            ota [dict create offset_mc [offset_prediction $tt_data $tables $ota $nominal]] \
            lpf [dict create tau_matching [tau_spread_prediction $tables $ota $nominal]] \
            rectifier [dict create symmetry_mc [dict get $rectifier asymmetry_3sigma_pct]]]
}
