package require tcltest 2
namespace import -force ::tcltest::*

source [file join $::root tests decks.tcl]
source [file join $::root tool lib plan.tcl]
source [file join $::root tool lib sized.tcl]
set database [file join $::root build sizing ab_pixel.tcl]

test bench-gm-1 {the gm bench at the nominal setting agrees with a two-point dc gm within 5%} -body {
    set bench [lindex [dict get [run_deck [file join $::root benches ota_gm.sp] 27 ""] gm_ns] 1]
    set direct [dict get [run_deck [file join $::root tests cases ota_gm_direct.sp] 27 ""] gm_ns]
    list [within $bench $direct 0.05] $bench $direct
} -match glob -result {1 *}

test bench-gm-2 {gm at the nominal setting lies within 30% of kappa I / (2 UT) with kappa 0.7} -body {
    set bench [lindex [dict get [run_deck [file join $::root benches ota_gm.sp] 27 ""] gm_ns] 1]
    set nominal [lindex [dict get [::retina::sized::load $::database] bias ibtau] 1]
    set hand [expr {0.7 * $nominal / (2 * 0.025852) * 1e9}]
    list [within $bench $hand 0.3] $bench $hand
} -match glob -result {1 *}

test bench-gm-3 {the three settings come out in rising order of bias} -body {
    set values [dict get [run_deck [file join $::root benches ota_gm.sp] 27 ""] gm_ns]
    expr {[llength $values] == 3 && [lindex $values 0] < [lindex $values 1] && [lindex $values 1] < [lindex $values 2]}
} -result 1

test bench-tail-1 {the offset bench's tail ratio at hot, 1.0 V agrees with the tail device's own current within 1%} -body {
    set bench [dict get [run_deck [file join $::root benches ota_dc.sp] 85 common_mode=1.0] tail_ratio]
    set direct [dict get [run_deck [file join $::root tests cases ota_tail_direct.sp] 85 common_mode=1.0] tail_ratio]
    list [within $bench $direct 0.01] $bench $direct
} -match glob -result {1 *}

test bench-offset-1 {the offset bench prints the signed offset and its magnitude alike} -body {
    set figures [run_deck [file join $::root benches ota_dc.sp] 27 common_mode=0.4]
    expr {abs(abs([dict get $figures offset_mv]) - [dict get $figures offset_abs_mv]) < 1e-9}
} -result 1

test bench-fail-1 {a deck without its common mode fails in ngspice} -body {
    run_deck [file join $::root benches ota_dc.sp] 27 ""
} -returnCodes error -match glob -result {ngspice failed on *}

# FILTER INPUT LEVEL

source [file join $::root tool lib fit.tcl]
source [file join $::root tool lib devices.tcl]
source [file join $::root tool lib size.tcl]

test bench-level-1 {the benches' level replica agrees with the tool's photoreceptor level within 10 mV, at 27 and 85 C} -body {
    set result {}
    foreach {temp corner} {27 tt 85 hot} {
        set figures [run_deck [file join $::root tests cases level_replica.sp] $temp ""]
        set data [::retina::devices::load [file join $::root build devices $corner.tcl]]
        lassign [::retina::size::photoreceptor_level $data 1e-9] pd level
        lappend result [expr {abs([dict get $figures level_v] - $level) < 0.01}] \
            [expr {abs([dict get $figures pd_v] - $pd) < 0.01}]
    }
    set result
} -result {1 1 1 1}

# DRAWN JUNCTIONS
# Second method for the drawn-junction prediction: the schematic ota at hot
# and 5 pA, with and without the drawn bias and tail junctions added as
# devices whose drain and source are both on the node, so that only the
# drain junction conducts. The pair's current moves by what the tail node's
# junctions feed it less what the bias node's take from the master.

source [file join $::root tool lib junctions.tcl]

proc junction_netlist {junctions} {
    set channel [open [file join $::root build cells ota.spice]]
    set text [read $channel]
    close $channel
    set lines {}
    set index 0
    foreach net {IBIAS TAIL} {
        foreach entry [dict get $junctions $net] {
            lassign $entry model area perimeter
            lappend lines "XJ[incr index] $net VDD $net VDD $model w=2 l=1 ad=$area pd=$perimeter as=0 ps=0"
        }
    }
    set text [string map [list ".ends ota" "[join $lines \n]\n.ends ota"] $text]
    makeFile $text ota_junctions.spice
}

test bench-drawn-1 {the pair's current at hot and 5 pA moves by the predicted junction current within 20%} -body {
    set plan [::retina::plan::read [file join $::root build plans ota.tcl]]
    set junctions [::retina::junctions::on_nets $plan \
        [::retina::junctions::read_ext [file join $::root build junctions ota.ext]] {IBIAS TAIL OUT}]
    set deck [makeFile [join {
        {ota pair current at the lowest setting}
        {.include $ROOT/build/sizing/ab_pixel.sp}
        {vsupply vdd 0 {vdd}}
        {vground vss 0 0}
        {ibias ibias vss {ibtau_low_value}}
        {vinput inp vss 0.7}
        {xdut vdd vss ibias inp out out ota}
        {.control}
        {set noaskquit}
        {op}
        {let pair_pa = (abs(@m.xdut.xmp1a.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xmp2a.msky130_fd_pr__pfet_01v8_lvt[id])) * 1e12}
        {echo "pair_pa = $&pair_pa"}
        {.endc}
        {.end}
    } \n] ota_pair_current.sp]
    set low [lindex [dict get [::retina::sized::load $::database] bias ibtau] 0]
    set saved $::netlist
    try {
        set bare [dict get [run_deck $deck 85 ibtau_low_value=$low] pair_pa]
        set ::netlist [junction_netlist $junctions]
        set drawn [dict get [run_deck $deck 85 ibtau_low_value=$low] pair_pa]
    } finally {
        set ::netlist $saved
    }
    set device [::retina::devices::load [file join $::root build devices hot.tcl]]
    set ota [dict get [::retina::sized::load $::database] ota]
    set operating [::retina::size::ota_operating $device $ota $low 0.7 $junctions]
    set predicted [expr {([dict get $operating tail_current] - $low) * 1e12}]
    set measured [expr {$drawn - $bare}]
    list [within $measured $predicted 0.2] [format %.3f $measured] [format %.3f $predicted]
} -match glob -result {1 *}

# TRANSIENT HOLDS

proc hold_case {name args} {
    set channel [open [file join $::root tests cases hold_step.sp]]
    set text [read $channel]
    close $channel
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "test setup: '$from' is not in the hold case"
        }
        set text [string map [list $from $to] $text]
    }
    makeFile $text $name.sp
}

test bench-holds-1 {every transient bench holds no node with more than 1 mF and states its largest step} -body {
    set transients 0
    set problems {}
    foreach deck [lsort [glob [file join $::root benches *.sp]]] {
        set channel [open $deck]
        set text [read $channel]
        close $channel
        if {[regexp -line {^\s*\.?tran\s} $text]} {
            incr transients
        }
        lappend problems {*}[transient_problems $deck]
    }
    list $transients $problems
} -result {5 {}}

test bench-holds-2 {the case with 1 uF and a stated step passes, and 1 mF exactly passes} -body {
    list [transient_problems [file join $::root tests cases hold_step.sp]] \
        [transient_problems [hold_case exact "cquiet level 0 1u" "cquiet level 0 1m"]]
} -result {{} {}}

test bench-holds-3 {1.001 mF fails, written in farads and with a suffix} -body {
    list [transient_problems [hold_case farads "cquiet level 0 1u" "cquiet level 0 1.001e-3"]] \
        [transient_problems [hold_case suffix "cquiet level 0 1u" "cquiet level 0 1.001m"]]
} -result {{{'cquiet level 0 1.001e-3' holds a node with more than 1 mF}} {{'cquiet level 0 1.001m' holds a node with more than 1 mF}}}

test bench-holds-4 {a 1 F hold fails, and 1meg is not read as milli} -body {
    transient_problems [hold_case farad "cquiet level 0 1u" "cquiet level 0 1\ncbig level 0 1meg"]
} -result {{'cquiet level 0 1' holds a node with more than 1 mF} {'cbig level 0 1meg' holds a node with more than 1 mF}}

test bench-holds-5 {a tran line without its largest step fails} -body {
    transient_problems [hold_case nostep "tran 10u 42m 0 10u" "tran 10u 42m"]
} -result {{'tran 10u 42m' states no largest step}}

test bench-holds-6 {a capacitor value that is no number fails} -body {
    transient_problems [hold_case garbled "cquiet level 0 1u" "cquiet level 0 one"]
} -returnCodes error -result {'one' is not a SPICE value}

test bench-holds-7 {a missing deck fails} -body {
    transient_problems [file join [temporaryDirectory] nodeck.sp]
} -returnCodes error -match glob -result {*nodeck.sp: cannot read the deck}

test bench-holds-8 {a deck without a transient is not judged, so its 1 F hold passes} -body {
    transient_problems [hold_case acdeck "tran 10u 42m 0 10u" "ac dec 5 0.1 10" "cquiet level 0 1u" "cquiet level 0 1"]
} -result {}

# ADAPTATION ELEMENT
# Second method for tau_a: the element with its bias chain, of the plan's
# sizes and with drawn source and drain areas, drives one coupling unit
# from a held Vprout. The corner of Vfb's response gives tau = C / g.

# One unit of a group that shares its drain diffusions two by two, as the
# tool counts them; the source keeps a diffusion of its own.
proc element_device {name drain gate source body part count {drain_diffusion 1}} {
    lassign [::retina::size::diffusion [dict get $part w]] area perimeter
    set share [expr {$drain_diffusion * (($count + 1) / 2) / double($count)}]
    format "%s %s %s %s %s %s w=%s l=%s ad=%.6g pd=%.6g as=%.6g ps=%.6g" $name $drain $gate $source $body \
        [dict get $part model] [dict get $part w] [dict get $part l] \
        [expr {$share * $area}] [expr {$share * $perimeter}] $area $perimeter
}

proc element_deck {database corner level} {
    set section [dict get $database photoreceptor]
    set master [dict get $section adapt_master]
    set replica [dict get $section replica]
    set sinks [dict get $section follower_sink count]
    set lines [list {adaptation element alone on one coupling unit} \
        {.include $ROOT/build/sizing/ab_pixel.sp} \
        {vsupply vdd 0 {vdd}} {vground vss 0 0} {iadapt vdd ibadapt {ibadapt}} \
        "vheld vprout vss dc $level ac 1" \
        "cunit vfb vss [dict get $database predictions $corner photoreceptor c_couple]"]
    for {set index 1} {$index <= [dict get $master count]} {incr index} {
        lappend lines [element_device xmaster$index ibadapt ibadapt vss vss $master [dict get $master count]]
    }
    lappend lines [element_device xcopy va ibadapt vss vss $master 1]
    for {set index 1} {$index <= $sinks} {incr index} {
        lappend lines [element_device xsink$index pf ibadapt vss vss $master $sinks]
    }
    for {set index 1} {$index <= [dict get $replica count]} {incr index} {
        lappend lines [element_device xreplica$index va va vprout vprout $replica [dict get $replica count]]
    }
    # the expansive device shares the element's diffusion on Vfb
    lappend lines [element_device xelement vfb va vprout vprout [dict get $section element] 1] \
        [element_device xfollower vdd vfb pf vss [dict get $section follower] 1] \
        [element_device xexpansive vfb pf vprout vprout [dict get $section expansive] 1 0] \
        .control {set noaskquit} {ac dec 50 0.01 100k} {let response = vdb(vfb)} \
        {let level = response[0] - 3.0103} {meas ac corner_hz when vdb(vfb)=$&level fall=1} \
        {let tau_ms = 1e3 / (2 * pi * corner_hz)} {echo "tau_ms = $&tau_ms"} .endc .end
    makeFile [join $lines \n] element_$corner.sp
}

# Simulated and predicted tau_a in ms at 1 nA, Vprout at the tool's level.
proc element_tau {corner temp} {
    set database [::retina::sized::load $::database]
    set data [::retina::devices::load [file join $::root build devices $corner.tcl]]
    set level [lindex [::retina::size::photoreceptor_level $data 1e-9] 1]
    set simulated [dict get [run_deck [element_deck $database $corner $level] $temp ""] tau_ms]
    list $simulated [dict get $database predictions $corner photoreceptor tau_bright_ms]
}

test bench-element-1 {the element alone at tt gives tau_a within 20% of the tool's tau_bright_ms} -body {
    lassign [element_tau tt 27] simulated predicted
    list [within $simulated $predicted 0.2] [format %.3f $simulated] [format %.3f $predicted]
} -match glob -result {1 *}

test bench-element-2 {the element alone at cold gives tau_a within 20% of the tool's tau_bright_ms} -body {
    lassign [element_tau cold -40] simulated predicted
    list [within $simulated $predicted 0.2] [format %.3f $simulated] [format %.3f $predicted]
} -match glob -result {1 *}

# At 85 C the replica's node and the junction on Vfb carry most of the
# current, and the tool counts them at their saturation currents; this
# case fails and is listed in tests/misses.
test bench-element-3 {the element alone at hot gives tau_a within 20% of the tool's tau_bright_ms} -body {
    lassign [element_tau hot 85] simulated predicted
    list [within $simulated $predicted 0.2] [format %.3f $simulated] [format %.3f $predicted]
} -match glob -result {1 *}

# PIXEL LOAD

# Devices of the bench parameters' pixel_load, as {name drain gate source body}.
proc pixel_load_lines {} {
    set channel [open [file join $::root build sizing ab_pixel.sp]]
    set text [read $channel]
    close $channel
    if {![regexp {\n\.subckt pixel_load vdd vss vprout vfb\n(.*?)\n\.ends pixel_load} $text -> body]} {
        error "build/sizing/ab_pixel.sp holds no pixel_load"
    }
    split $body \n
}

test bench-load-1 {the pixel load hangs 8 pair halves on VFB, 4 on VPROUT with the ota's three input devices, and 4 on the filter's output} -body {
    set gates {}
    foreach line [pixel_load_lines] {
        if {[string match x* $line]} {
            dict incr gates [lindex $line 2]
        }
    }
    lsort -stride 2 $gates
} -result {vfb 8 vprfilt 4 vprout 7}

test bench-load-2 {each pair's tail carries IBDIFF, the ota input half the nominal IBTAU, and the filter's output lags by 1 ms} -body {
    set bias [dict get [::retina::sized::load $::database] bias]
    set tails {}
    set ota ""
    set r ""
    set c ""
    foreach line [pixel_load_lines] {
        switch -glob -- $line {
            itail* {lappend tails [within [spice_value [lindex $line 3]] [dict get $bias ibdiff] 1e-6]}
            iota_input* {set ota [within [spice_value [lindex $line 3]] [expr {[lindex [dict get $bias ibtau] 1] / 2}] 1e-5]}
            rfilter* {set r [spice_value [lindex $line 3]]}
            cfilter* {set c [spice_value [lindex $line 3]]}
        }
    }
    list $tails $ota [within [expr {$r * $c}] 1e-3 1e-9]
} -result {{1 1 1 1} 1 1}

test bench-load-3 {the halves are the database's pair half, with their bodies on VDD} -body {
    set half [dict get [::retina::sized::load $::database] pair_half]
    set wanted "[dict get $half model] w=[dict get $half w] l=[dict get $half l]"
    set odd {}
    foreach line [pixel_load_lines] {
        if {[string match xpair* $line] && ([lindex $line 4] ne "vdd" || [lrange $line 5 end] ne $wanted)} {
            lappend odd $line
        }
    }
    set odd
} -result {}
