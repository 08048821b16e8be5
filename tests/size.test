package require tcltest 2
namespace import -force ::tcltest::*
foreach library {plan spec corners fit devices theory size predict sized} {
    source [file join $::root tool lib $library.tcl]
}
source [file join $::root tests decks.tcl]

set cases [file join $::root tests cases]
set database [::retina::sized::load [file join $::root build sizing ab_pixel.tcl]]
foreach name {tt ss ff hot cold slow_cold} {
    set corner_data($name) [::retina::devices::load [file join $::root build devices $name.tcl]]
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

# OTA BY PELGROM

test size-ota-1 {the chosen segment length holds the offset 3 sigma within its target} -body {
    set ota [::retina::size::ota_devices]
    list [dict get $ota pair l] [expr {[dict get $ota offset_3sigma_mv] <= [dict get $ota offset_target_mv]}]
} -result {20 1}

test size-ota-2 {a target just under the 20 um figure moves to the next length} -body {
    set saved $::retina::size::offset_share
    set ::retina::size::offset_share [expr {6.5 / 10.0}]
    set length [dict get [::retina::size::ota_devices] pair l]
    set ::retina::size::offset_share $saved
    set length
} -result 25

test size-ota-3 {a target no length meets fails} -body {
    set saved $::retina::size::offset_share
    set ::retina::size::offset_share 0.1
    set status [catch {::retina::size::ota_devices} message]
    set ::retina::size::offset_share $saved
    list $status $message
} -match glob -result {1 {ota: no segment length up to 40 um holds*}}

test size-ota-4 {the offset prediction by Pelgrom at 20 um, computed in the test} -body {
    set sigma [expr {sqrt(2 * 10.9**2 / (2 * 2 * 20) + 2 * 5.9**2 / (2 * 20))}]
    expr {abs([dict get [::retina::size::ota_devices] offset_3sigma_mv] - 3 * $sigma) < 1e-9}
} -result 1

test size-ota-5 {the mirror's bottom device is two 1/20 segments, the area of one pair segment} -body {
    set ota [::retina::size::ota_devices]
    list [dict get $ota mirror_bottom w] [dict get $ota mirror_bottom l] [dict get $ota mirror_bottom segments] \
        [dict get $ota mirror_top w] [dict get $ota mirror_top l]
} -result {1 20 2 1 1}

# MASTER AND TAIL

test size-master-1 {master and tail come out 2/16, the spread computed in the test} -body {
    set ota [::retina::size::ota_devices]
    set spread [expr {0.77 / 0.02585 * 4.8e-3 * sqrt(2.0 / (2 * 16))}]
    list [dict get $ota master w] [dict get $ota master l] [dict get $ota tail l] \
        [expr {abs([dict get $ota tail_spread] - $spread) < 1e-12}] [dict get $ota dummy model] [dict get $ota dummy w]
} -result {2 16 16 1 sky130_fd_pr__pfet_01v8_lvt 2}

test size-master-2 {a share just under the 16 um spread moves to 20 um} -body {
    set saved $::retina::size::tau_matching_share
    set spread [expr {0.77 / 0.02585 * 4.8e-3 * sqrt(2.0 / (2 * 16))}]
    set ::retina::size::tau_matching_share [expr {$spread / 0.05 - 1e-6}]
    set length [dict get [::retina::size::ota_devices] master l]
    set ::retina::size::tau_matching_share $saved
    set length
} -result 20

test size-master-3 {a share no length meets fails} -body {
    set saved $::retina::size::tau_matching_share
    set ::retina::size::tau_matching_share 0.2
    set status [catch {::retina::size::ota_devices} message]
    set ::retina::size::tau_matching_share $saved
    list $status $message
} -match glob -result {1 {ota: no master length up to 20 um holds the tail current spread within 1.0%}}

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
