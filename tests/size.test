package require tcltest 2
namespace import -force ::tcltest::*
foreach library {plan spec corners fit characterise devices theory size photoreceptor predict sized mismatch} {
    source [file join $::root tool lib $library.tcl]
}
source [file join $::root tests decks.tcl]

set cases [file join $::root tests cases]
set database [::retina::sized::load [file join $::root build sizing ab_pixel.tcl]]
foreach name {tt ss ff hot cold slow_cold} {
    set corner_data($name) [::retina::devices::load [file join $::root build devices $name.tcl]]
}
set tables {}
foreach model $::retina::characterise::always {
    dict set tables $model [::retina::mismatch::load [file join $::root build devices mismatch-$model.tcl]]
}
set pin [lindex [dict get $database bias ibtau] 1]

# Runs a script with size variables set to other values, and restores them.
proc with_sizes {settings script} {
    set saved {}
    foreach {name value} $settings {
        lappend saved $name [set ::retina::size::$name]
        set ::retina::size::$name $value
    }
    set status [catch {uplevel 1 $script} result]
    foreach {name value} $saved {
        set ::retina::size::$name $value
    }
    return -code $status $result
}

# A stored spread at a sampled current, read from the file's own lists.
proc stored_spread {model w l current} {
    foreach entry [dict get $::tables $model sizes] {
        if {[dict get $entry w] == $w && [dict get $entry l] == $l} {
            set index [lsearch -exact -real [dict get $entry currents] $current]
            if {$index < 0} { error "test setup: $model $w/$l has no sample at $current A" }
            return [lindex [dict get $entry spread] $index]
        }
    }
    error "test setup: $model $w/$l was not sampled"
}

proc headroom_row {ota pair limit} {
    dict create ota_mv $ota pair_mv $pair limit_mv $limit
}

# HEADROOM CHECK

test size-headroom-1 {a tail exactly at 4 UT + 50 mV passes} -body {
    ::retina::size::check_headroom [dict create tt [headroom_row 153.5 200 153.5]]
} -result {}

test size-headroom-2 {a tail 0.1 mV under the limit stops the sizing, naming corner and tail} -body {
    ::retina::size::check_headroom [dict create tt [headroom_row 300 200 200] cold [headroom_row 300 129.9 130]]
} -returnCodes error -match glob -result {corner cold: the pair tail keeps 129.9 mV *less than 4 UT + 50 mV = 130.0 mV}

test size-headroom-3 {the failing corner is found whether it comes first or last} -body {
    set bad [headroom_row 100 300 150]
    set good [headroom_row 300 300 150]
    list [catch {::retina::size::check_headroom [dict create a $bad b $good]} first] \
        [catch {::retina::size::check_headroom [dict create b $good a $bad]} last] \
        [string match "corner a: the ota tail*" $first] [string match "corner a: the ota tail*" $last]
} -result {1 1 1 1}

test size-headroom-4 {a row without its limit fails} -body {
    ::retina::size::check_headroom [dict create tt {ota_mv 300 pair_mv 300}]
} -returnCodes error -match glob -result {corner tt: the headroom table has no number for limit_mv}

test size-headroom-5 {an empty table fails} -body {
    ::retina::size::check_headroom {}
} -returnCodes error -result {the headroom table is empty}

test size-headroom-6 {the database's table holds the five corners and the slow-and-cold crossing} -body {
    lsort [dict keys [dict get $database headroom]]
} -result {cold ff hot slow_cold ss tt}

test size-headroom-7 {the tool's tail voltage at tt, 1.0 V agrees with the dc bench's within 10%} -body {
    set nominal [lindex [dict get $database bias ibtau] 1]
    set squares [::retina::size::chain_squares [dict get $database ota]]
    set tail [::retina::size::tail_voltage $corner_data(tt) sky130_fd_pr__pfet_01v8_lvt \
        [expr {$nominal / 2}] 1 [expr {1.0 / $squares}] 1.0]
    set predicted [expr {(1.8 - $tail) * 1e3}]
    set bench [dict get [run_deck [file join $::root benches ota_dc.sp] 27 common_mode=1.0] tail_headroom_mv]
    list [within $predicted $bench 0.1] [format %.0f $predicted] [format %.0f $bench]
} -match glob -result {1 *}

# BIAS RANGE PICKS

test size-extremes-1 {the highest and lowest needs are picked whatever the corner order} -body {
    set a {high 9e-11 low 7e-12}
    set b {high 8e-11 low 6e-12}
    list [::retina::size::extremes [dict create a $a b $b]] [::retina::size::extremes [dict create b $b a $a]]
} -result {{9e-11 a 6e-12 b} {9e-11 a 6e-12 b}}

test size-extremes-2 {a need that is not a current fails} -body {
    ::retina::size::extremes {tt {high 9e-11 low nan}}
} -returnCodes error -match glob -result {corner tt: the low end needs 'nan'*}

test size-extremes-3 {no corner fails} -body {
    ::retina::size::extremes {}
} -returnCodes error -result {no corner to size the bias range at}

test size-range-1 {the range covers the short end at the hardest corner with the margin} -body {
    lassign [dict get $database bias ibtau] low nominal high
    set needs [dict get $database bias ibtau_needed]
    lassign [::retina::size::extremes $needs] most - least -
    list [expr {$high >= 1.4 * $most}] [expr {$low <= $least / 1.1}] [expr {$low < $nominal && $nominal < $high}]
} -result {1 1 1}

test size-range-2 {the predicted tau meets both ends of the spec's range at every corner} -body {
    set fails {}
    dict for {name entry} [dict get $database predictions] {
        lassign [dict get $entry tau_ms] long nominal short
        if {$short > 1.0 || $long < 10.0} {
            lappend fails $name
        }
    }
    set fails
} -result {}

# CONTRAST FROM THE LOCKED ROWS

test size-contrast-1 {the largest contrast is found in either order} -body {
    list [::retina::size::largest_contrast [file join $cases limits_contrast_rising.toml]] \
        [::retina::size::largest_contrast [file join $cases limits_contrast_falling.toml]]
} -result {0.2 0.2}

test size-contrast-2 {the pair's locked rows give 10%} -body {
    ::retina::size::largest_contrast [file join $::root signoff ab_pair.limits.toml]
} -result 0.1

test size-contrast-3 {limits without a contrast fail} -body {
    ::retina::size::largest_contrast [file join $cases limits_contrast_none.toml]
} -returnCodes error -match glob -result {*limits_contrast_none.toml: no row gives a contrast*}

test size-contrast-4 {a contrast of 1.5 fails} -body {
    ::retina::size::largest_contrast [file join $cases limits_contrast_over.toml]
} -returnCodes error -match glob -result {*contrast '1.5' is not a number between 0 and 1}

# OTA FROM THE MISMATCH DATA

test size-ota-1 {the chosen lengths hold the offset 3 sigma within its target at the nominal pin current} -body {
    set ota [::retina::size::ota_devices $corner_data(tt) $tables $pin]
    list [expr {[dict get $ota offset_3sigma_mv] <= [dict get $ota offset_target_mv]}] \
        [dict get $ota mirror_bottom segments] [dict get $ota offset_target_mv]
} -result {1 2 7.0}

test size-ota-2 {no candidate of less gate area holds the target} -body {
    set ota [::retina::size::ota_devices $corner_data(tt) $tables $pin]
    set area [::retina::size::ota_gate_area $ota]
    set cheaper {}
    foreach pair $::retina::size::pair_lengths {
        foreach mirror $::retina::size::mirror_lengths {
            set other [::retina::size::ota_at $pair $mirror [dict get $ota master l]]
            if {[::retina::size::ota_gate_area $other] < $area - 1e-9
                && [::retina::size::offset_prediction $corner_data(tt) $tables $other $pin] <= 7.0} {
                lappend cheaper $pair/$mirror
            }
        }
    }
    set cheaper
} -result {}

test size-ota-3 {the candidate lengths in reverse order give the same pick} -body {
    set forward [::retina::size::ota_devices $corner_data(tt) $tables $pin]
    set reverse [with_sizes [list pair_lengths [lreverse $::retina::size::pair_lengths] \
            mirror_lengths [lreverse $::retina::size::mirror_lengths]] {
        ::retina::size::ota_devices $corner_data(tt) $tables $pin
    }]
    expr {[dict get $forward pair] eq [dict get $reverse pair] && [dict get $forward mirror_bottom] eq [dict get $reverse mirror_bottom]}
} -result 1

test size-ota-4 {a share just under the chosen figure moves to a pick of more gate area} -body {
    set ota [::retina::size::ota_devices $corner_data(tt) $tables $pin]
    set share [expr {[dict get $ota offset_3sigma_mv] / 10.0 - 1e-6}]
    set other [with_sizes [list offset_share $share] {
        ::retina::size::ota_devices $corner_data(tt) $tables $pin
    }]
    list [expr {[::retina::size::ota_gate_area $other] > [::retina::size::ota_gate_area $ota]}] \
        [expr {[dict get $other offset_3sigma_mv] <= 10.0 * $share}]
} -result {1 1}

test size-ota-5 {a share that no length meets fails} -body {
    with_sizes {offset_share 0.1} {
        ::retina::size::ota_devices $corner_data(tt) $tables $pin
    }
} -returnCodes error -match glob -result {ota: no pair and mirror length up to 20 and 20 um holds the offset 3 sigma within 1.00 mV}

# The row figure from the stored pair spreads by hand: each chain's segments
# weighted by their share of the chain's squares, the two chains added in
# quadrature and referred to the input by the pair segment's gm/ID. The
# stored spreads are of a pair's current ratio already, so no sqrt 2 enters.
test size-ota-6 {the offset prediction derived from the stored device figures by hand} -body {
    set ota [dict get $database ota]
    set nominal [lindex [dict get $database bias ibtau] 1]
    set half [expr {$nominal / 2.0}]
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8
    set pair_l [dict get $ota pair l]
    set mirror_l [dict get $ota mirror_bottom l]
    # log interpolation between the two sampled currents around half the pin
    set low 3.162e-11
    set high 1e-10
    set fraction [expr {log($half / $low) / log($high / $low)}]
    foreach {name model w l} [list pair $lvt 2 $pair_l casc $lvt 4 1 bottom $nfet 1 $mirror_l top $nfet 1 1] {
        set a [stored_spread $model $w $l $low]
        set b [stored_spread $model $w $l $high]
        set hand_spread($name) [expr {$a + $fraction * ($b - $a)}]
    }
    set pair_squares [expr {2.0 * $pair_l / 2 + 1.0 / 4}]
    set input [expr {sqrt(2 * ($pair_l / 2.0 / $pair_squares * $hand_spread(pair)) ** 2 + (0.25 / $pair_squares * $hand_spread(casc)) ** 2)}]
    set mirror_squares [expr {2.0 * $mirror_l + 1}]
    set mirror [expr {sqrt(2 * ($mirror_l / $mirror_squares * $hand_spread(bottom)) ** 2 + (1.0 / $mirror_squares * $hand_spread(top)) ** 2)}]
    set gm_over_id [::retina::devices::gm_over_id $corner_data(tt) $lvt $half 2 $pair_l 0]
    set hand [expr {3e3 * sqrt($input ** 2 + $mirror ** 2) / $gm_over_id}]
    list [expr {abs($hand - [dict get $database mismatch ota offset_mc]) < 1e-6 * $hand}] \
        [expr {$hand > 4 && $hand <= 7}]
} -result {1 1}

# MASTER AND TAIL

test size-master-1 {master and tail are the shortest whose spread at the pin current holds 3.75%} -body {
    set ota [::retina::size::ota_devices $corner_data(tt) $tables $pin]
    set longer {}
    set shortest ""
    foreach length $::retina::size::bias_lengths {
        set spread [::retina::mismatch::spread $tables sky130_fd_pr__pfet_01v8 2 $length $pin]
        if {$spread <= 0.0375 && $shortest eq ""} { set shortest $length }
    }
    list [expr {[dict get $ota master l] == $shortest}] [expr {[dict get $ota tail l] == $shortest}] \
        [expr {[dict get $ota tail_spread] <= 0.0375}] [dict get $ota dummy model] [dict get $ota dummy w]
} -result {1 1 1 sky130_fd_pr__pfet_01v8_lvt 2}

test size-master-2 {a share just under the chosen spread moves to a longer master} -body {
    set ota [::retina::size::ota_devices $corner_data(tt) $tables $pin]
    set share [expr {[dict get $ota tail_spread] / 0.05 - 1e-6}]
    set other [with_sizes [list tau_matching_share $share] {
        ::retina::size::ota_devices $corner_data(tt) $tables $pin
    }]
    expr {[dict get $other master l] > [dict get $ota master l]}
} -result 1

test size-master-3 {a share no length meets fails} -body {
    with_sizes {tau_matching_share 0.2} {
        ::retina::size::ota_devices $corner_data(tt) $tables $pin
    }
} -returnCodes error -result {ota: no master length up to 20 um holds the tail current spread within 1.00%}

test size-master-4 {the tau spread prediction is the stored 2/L spread at the pin current, by hand} -body {
    set ota [dict get $database ota]
    set nominal [lindex [dict get $database bias ibtau] 1]
    set length [dict get $ota master l]
    set low 3.162e-11
    set high 1e-10
    set fraction [expr {log($nominal / $low) / log($high / $low)}]
    set a [stored_spread sky130_fd_pr__pfet_01v8 2 $length $low]
    set b [stored_spread sky130_fd_pr__pfet_01v8 2 $length $high]
    set hand [expr {$a + $fraction * ($b - $a)}]
    expr {abs($hand - [dict get $database mismatch lpf tau_matching]) < 1e-9}
} -result 1

test size-pin-1 {the ota is sized at the nominal pin current that its own gm gives} -body {
    expr {[dict get $database ota sized_at] == [lindex [dict get $database bias ibtau] 1]}
} -result 1

# DRAWN SIZES

test size-drawn-1 {every size that the database holds was characterised at its own size} -body {
    set drawn [::retina::size::drawn]
    set missing {}
    foreach section {ota rectifier} {
        dict for {part device} [dict get $database $section] {
            if {[catch {dict get $device model}]} continue
            set size [list [dict get $device model] [dict get $device w] [dict get $device l]]
            set found 0
            foreach entry $drawn {
                if {[lindex $entry 0] eq [lindex $size 0] && [lindex $entry 1] == [lindex $size 1] && [lindex $entry 2] == [lindex $size 2]} {
                    set found 1
                }
            }
            if {!$found} { lappend missing $section.$part }
            set view [::retina::devices::view $corner_data(tt) {*}$size]
            if {[dict get $view size] eq "reference" && !([lindex $size 1] == 2 && [lindex $size 2] == 20)} {
                lappend missing $section.$part:data
            }
        }
    }
    set missing
} -result {}

test size-drawn-2 {the lists hold no size twice} -body {
    set drawn [::retina::size::drawn]
    expr {[llength $drawn] == [llength [lsort -unique $drawn]]}
} -result 1

# MIM UNIT AND FILTER

test size-mim-1 {the high-C corner's unit is about 40 fF and the low-C corner's about 29 fF} -body {
    list [format %.1f [expr {[::retina::devices::unit_cap $corner_data(ss)] * 1e15}]] \
        [format %.1f [expr {[::retina::devices::unit_cap $corner_data(ff)] * 1e15}]] \
        [format %.1f [expr {[::retina::devices::unit_cap $corner_data(tt)] * 1e15}]]
} -result {40.2 29.3 34.4}

foreach corner {ss ff} {
    test size-mim-$corner {the characterised unit agrees with a signoff sim run of the unit bench within 1%} -body {
        set status [catch {exec signoff sim [file join $::root signoff ota.toml] mim_unit --corner $corner --schematic 2>@1} output]
        if {![regexp {unit_ff\s*=\s*([-+0-9.eE]+)} $output -> simulated]} {
            error "no unit_ff in the signoff sim output (status $status): [string range $output end-400 end]"
        }
        set characterised [expr {[::retina::devices::unit_cap $corner_data($corner)] * 1e15}]
        list [within $characterised $simulated 0.01] $characterised $simulated
    } -match glob -result {1 *}
}

test size-filter-1 {29 units make the spec's 1 pF at tt} -body {
    dict get $database filter units
} -result 29

# LEAKAGE SHARE

test size-leak-1 {the worst leakage share is picked in either order} -body {
    set a {leak_share_low 0.5}
    set b {leak_share_low 0.1}
    list [::retina::size::leak_check [dict create a $a b $b]] [::retina::size::leak_check [dict create b $b a $a]]
} -result {{a 0.5 0} {a 0.5 0}}

test size-leak-2 {a share exactly at 20% is met and just past it is not} -body {
    list [lindex [::retina::size::leak_check {tt {leak_share_low 0.2}}] 2] \
        [lindex [::retina::size::leak_check {tt {leak_share_low 0.2001}}] 2]
} -result {1 0}

test size-leak-3 {a prediction without its share fails} -body {
    ::retina::size::leak_check {tt {}}
} -returnCodes error -result {corner tt: no leakage share in the predictions}

# COMMAND

test size-command-1 {a spec with an unknown corner stops the sizing and writes nothing} -body {
    regsub -line {^corners\s.*$} [exec cat [file join $::root spec ab_pixel.spec]] {corners {tt nocorner}} text
    set spec [makeFile $text nocorner.spec]
    set output [file join [temporaryDirectory] nocorner.tcl]
    file delete $output
    set status [catch {exec tclsh [file join $::root tool retina] size $spec \
        [file join $::root signoff ab_pair.limits.toml] [file join $::root build devices] $output 2>@1} message]
    list $status [file exists $output] [string match "*corner nocorner is not defined*" $message]
} -result {1 0 1}

test size-command-2 {a missing corner's device data stops the sizing} -body {
    set folder [makeDirectory nodevices]
    file copy -force [file join $::root build devices tt.tcl] $folder
    set output [file join [temporaryDirectory] nodevices.tcl]
    set status [catch {exec tclsh [file join $::root tool retina] size [file join $::root spec ab_pixel.spec] \
        [file join $::root signoff ab_pair.limits.toml] $folder $output 2>@1} message]
    list $status [file exists $output] [string match "*no device data*" $message]
} -result {1 0 1}

test size-command-3 {a missing mismatch file stops the sizing and names it} -body {
    set folder [makeDirectory nomismatch]
    foreach name {tt ss ff hot cold slow_cold} {
        file copy -force [file join $::root build devices $name.tcl] $folder
    }
    set output [file join [temporaryDirectory] nomismatch.tcl]
    set status [catch {exec tclsh [file join $::root tool retina] size [file join $::root spec ab_pixel.spec] \
        [file join $::root signoff ab_pair.limits.toml] $folder $output 2>@1} message]
    list $status [file exists $output] [string match "*mismatch-sky130_fd_pr__nfet_01v8.tcl: no mismatch data*" $message]
} -result {1 0 1}
