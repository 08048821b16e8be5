namespace eval ::retina::predict {
    # dc input level of the ota's gain bench
    variable bench_level 0.7
    # temporal frequencies of the tuning curve, in units of 1 / tau
    variable tuning_points {0.25 0.5 1 2 4 8}
}

proc ::retina::predict::fail {message} {
    return -code error -errorcode {RETINA PREDICT} $message
}

# gm of the ota at one pin current, as its gain bench sees it.
proc ::retina::predict::gm {device ota pin {junctions ""}} {
    variable bench_level
    dict get [::retina::size::ota_operating $device $ota $pin $bench_level $junctions] gm
}

# tau = C / gm of the follower at its photoreceptor level; with leakage
# the gm comes from the tail current that remains after node leakage.
proc ::retina::predict::tau {device ota units pin level {junctions ""}} {
    set c [expr {$units * [::retina::devices::unit_cap $device]}]
    set operating [::retina::size::ota_operating $device $ota $pin $level $junctions]
    expr {$c / [dict get $operating gm]}
}

proc ::retina::predict::tau_without_leakage {device ota units pin level {junctions ""}} {
    set clean $device
    dict for {model entry} [dict get $device devices] {
        dict set clean devices $model leak_per_um2 0
        dict set clean devices $model leak_per_um 0
    }
    tau $clean $ota $units $pin $level $junctions
}

# A.11 tuning at six temporal frequencies, normalised to its peak.
proc ::retina::predict::tuning {tau tau_a} {
    variable tuning_points
    set peak_omega [::retina::theory::peak ab $tau $tau_a]
    set peak [::retina::theory::tuning ab $peak_omega $tau $tau_a]
    set curve {}
    foreach x $tuning_points {
        set omega [expr {$x / $tau}]
        lappend curve [format %.4g [expr {$omega / (2 * acos(-1))}]] \
            [format %.4f [expr {[::retina::theory::tuning ab $omega $tau $tau_a] / $peak}]]
    }
    list [expr {$peak_omega / (2 * acos(-1))}] $curve
}

# The predictions of one corner; junctions as ota_operating takes them.
proc ::retina::predict::corner {device database {junctions ""}} {
    set ota [dict get $database ota]
    set units [dict get $database filter units]
    set settings [dict get $database bias ibtau]
    set photocurrent [dict get $database bias photocurrent]
    set level [lindex [::retina::size::photoreceptor_level $device $photocurrent] 1]

    set gm {}
    set tau {}
    set clean {}
    foreach pin $settings {
        lappend gm [gm $device $ota $pin $junctions]
        lappend tau [expr {1e3 * [tau $device $ota $units $pin $level $junctions]}]
        lappend clean [expr {1e3 * [tau_without_leakage $device $ota $units $pin $level $junctions]}]
    }
    set operating [::retina::size::ota_operating $device $ota [lindex $settings 0] $level $junctions]
    set remaining [expr {abs([dict get $operating tail_current] - [lindex $settings 0]) + abs([dict get $operating leak_out])}]
    set receptor [::retina::photoreceptor::corner $device $database]
    set tau_a [expr {[dict get $receptor tau_bright_ms] * 1e-3}]
    set leak_vfb [dict get $receptor leak_vfb]
    set nominal_tau [expr {[lindex $tau 1] * 1e-3}]
    lassign [tuning $nominal_tau $tau_a] peak_hz curve
    dict create settings $settings gm $gm tau_ms $tau tau_ms_without_leakage $clean \
        leak_share_low [expr {$remaining / [lindex $settings 0]}] \
        tau_a_ms [expr {1e3 * $tau_a}] leak_vfb $leak_vfb \
        tuning_peak_hz $peak_hz tuning $curve photoreceptor $receptor
}
