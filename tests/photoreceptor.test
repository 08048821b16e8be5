package require tcltest 2
namespace import -force ::tcltest::*
foreach library {plan spec corners fit characterise devices theory size photoreceptor predict sized} {
    source [file join $::root tool lib $library.tcl]
}

set database [::retina::sized::load [file join $::root build sizing ab_pixel.tcl]]
foreach name {tt hot cold} {
    set corner_data($name) [::retina::devices::load [file join $::root build devices $name.tcl]]
}
set section [dict get $database photoreceptor]

proc within {value reference share} {
    expr {abs($value - $reference) <= $share * abs($reference)}
}

# A prediction of one corner with the adaptation figures given.
proc adapted {dim bright offset} {
    dict create tau_dim_ms $dim tau_bright_ms $bright offset_mv $offset
}

# GAIN

# Hand figures at tt, from the characterised unit (34.445 fF), one 30 um2
# half's gate in weak inversion (59.777 fF, of which 2.4225 fF to its
# source), UT at 27 C (25.865 mV), the feedback device's kappa at its
# source level (0.8297) and the dark current (0.214 pA at 1 nA):
#   C_couple = 34.445 + 4 x 2.4225 / 2 = 39.290 fF
#   C_ground = 15 x 34.445 + 8 x (59.777 - 2.4225) + 4 x 2.4225 / 2 = 980.36 fF
#   gain = 980.36 / 39.290 x 25.865 / 0.8297 mV x 1000 / 1000.214 = 0.7776 V
test photoreceptor-gain-1 {the gain of Vprout - Vfb at tt against C_ground / C_couple UT / kappa by hand} -body {
    set prediction [::retina::photoreceptor::corner $corner_data(tt) $database]
    list [within [dict get $prediction gain] 0.7776 0.01] [format %.4f [dict get $prediction gain]]
} -match glob -result {1 *}

test photoreceptor-gain-2 {the pair gates on Vfb raise the gain over the bare divider's 15 UT / kappa} -body {
    set prediction [::retina::photoreceptor::corner $corner_data(tt) $database]
    set kappa [dict get $prediction kappa_feedback]
    set bare [expr {15 * [dict get $corner_data(tt) ut] / $kappa}]
    expr {[dict get $prediction gain] > 1.5 * $bare}
} -result 1

test photoreceptor-gain-4 {at hot the dark current takes its share of the gain per unit of ln(light)} -body {
    set prediction [::retina::photoreceptor::corner $corner_data(hot) $database]
    set dark [::retina::devices::dark_current $corner_data(hot)]
    list [within [dict get $prediction light_share] [expr {1e-9 / (1e-9 + $dark)}] 1e-9] \
        [within [dict get $prediction gain] [expr {[dict get $prediction circuit_gain] * [dict get $prediction light_share]}] 1e-9] \
        [expr {$dark > 20e-12}]
} -result {1 1 1}

test photoreceptor-gain-3 {halves of half the area give a lower gain} -body {
    set smaller [dict replace $database pair_half [dict create model sky130_fd_pr__pfet_01v8_lvt w 3.875 l 3.85]]
    expr {[dict get [::retina::photoreceptor::corner $corner_data(tt) $smaller] gain]
          < [dict get [::retina::photoreceptor::corner $corner_data(tt) $database] gain]}
} -result 1

test photoreceptor-linear-1 {the linear range is 2 UT over the pair half's kappa, and the swing is the gain at the spec's contrast} -body {
    set prediction [::retina::photoreceptor::corner $corner_data(tt) $database]
    set half [dict get $database pair_half]
    set kappa [::retina::devices::kappa $corner_data(tt) [dict get $half model] [dict get $half w] [dict get $half l] 0.0]
    list [within [dict get $prediction linear_mv] [expr {2e3 * [dict get $corner_data(tt) ut] / $kappa}] 1e-9] \
        [within [dict get $prediction swing_mv] [expr {1e3 * [dict get $prediction gain] * [dict get $database contrast]}] 1e-9] \
        [expr {$kappa > 0.5 && $kappa < 0.95}]
} -result {1 1 1}

# ADAPTATION

test photoreceptor-tau-1 {tau_a at tt is C_couple UT over the element's, the expansive device's and the junction's currents} -body {
    set prediction [::retina::photoreceptor::corner $corner_data(tt) $database]
    set net [expr {[dict get $prediction element] + [dict get $prediction expansive_bright] + [dict get $prediction junction]}]
    set hand [expr {1e3 * [dict get $prediction c_couple] * [dict get $corner_data(tt) ut] / $net}]
    within [dict get $prediction tau_bright_ms] $hand 1e-9
} -result 1

test photoreceptor-tau-2 {at hot the junction on Vfb shortens tau_a against tt} -body {
    set tt [::retina::photoreceptor::corner $corner_data(tt) $database]
    set hot [::retina::photoreceptor::corner $corner_data(hot) $database]
    list [expr {[dict get $hot junction] > 100 * [dict get $tt junction]}] \
        [expr {[dict get $hot tau_bright_ms] < [dict get $tt tau_bright_ms]}]
} -result {1 1}

test photoreceptor-element-1 {the element carries IBADAPT over the master count, the replica count and the element count at cold, where nothing leaks} -body {
    set currents [::retina::photoreceptor::element_current $corner_data(cold) $section 2.5e-12]
    within [dict get $currents element] [expr {2.5e-12 / (4 * 4 * 1)}] 1e-6
} -result 1

test photoreceptor-element-2 {an IBADAPT that the master's drains eat at hot fails} -body {
    ::retina::photoreceptor::element_current $corner_data(hot) $section 0.1e-12
} -returnCodes error -match glob -result {corner hot: the replica's node leaks more than IBADAPT brings*}

test photoreceptor-ibadapt-1 {IBADAPT is a whole number of 0.5 pA steps, the element's share at the tau_a margin} -body {
    set data [dict create tt $corner_data(tt) hot $corner_data(hot) cold $corner_data(cold)]
    set value [::retina::photoreceptor::ibadapt $data $section 1.5]
    set steps [expr {$value / 0.5e-12}]
    list [expr {abs($steps - round($steps)) < 1e-6}] [expr {$value > 0}]
} -result {1 1}

test photoreceptor-ibadapt-3 {IBADAPT lies at or under the current that gives exactly the margin, within one step} -body {
    set data [dict create tt $corner_data(tt) hot $corner_data(hot) cold $corner_data(cold)]
    set value [::retina::photoreceptor::ibadapt $data $section 1.5]
    set least 1.0
    dict for {name entry} $data {
        set least [expr {min($least, [::retina::devices::unit_cap $entry] * [dict get $entry ut])}]
    }
    set exact [expr {$least / (1.5 * 3e-3) * 16}]
    list [expr {$value <= $exact * (1 + 1e-9)}] [expr {$value > $exact - 0.5e-12}]
} -result {1 1}

test photoreceptor-ibadapt-2 {the corner with the least C UT sets IBADAPT, in either order of the corners} -body {
    set one [::retina::photoreceptor::ibadapt [dict create tt $corner_data(tt) cold $corner_data(cold)] $section 1.5]
    set two [::retina::photoreceptor::ibadapt [dict create cold $corner_data(cold) tt $corner_data(tt)] $section 1.5]
    set cold [::retina::photoreceptor::ibadapt [dict create cold $corner_data(cold)] $section 1.5]
    list [expr {$one == $two}] [expr {$one == $cold}]
} -result {1 1}

# BANDWIDTH

test photoreceptor-bandwidth-1 {the bandwidth at tt against kappa I / UT of the amplifier through the divider onto Vprout's load, by hand} -body {
    set prediction [::retina::photoreceptor::corner $corner_data(tt) $database]
    set amplifier [dict get $section amplifier]
    set kappa_amplifier [dict get $corner_data(tt) devices [dict get $amplifier model] kappa]
    set gm [expr {$kappa_amplifier * [dict get $section ibpr] / [dict get $corner_data(tt) ut]}]
    set couple [dict get $prediction c_couple]
    set ground [dict get $prediction c_ground]
    set out [expr {[dict get $prediction c_vprout] + $couple * $ground / ($couple + $ground)}]
    set hand [expr {$gm * [dict get $prediction kappa_feedback] * $couple / ($couple + $ground) / $out / (2 * acos(-1))}]
    list [within [dict get $prediction bandwidth_hz] $hand 0.15] [format %.0f [dict get $prediction bandwidth_hz]] [format %.0f $hand]
} -match glob -result {1 *}

# ADAPTATION ROWS

test photoreceptor-check-1 {tau_a of 3 ms at both light levels, equal, and an offset of 10 mV hold} -body {
    ::retina::photoreceptor::adapt_check tt [adapted 3 3 10]
} -result {}

test photoreceptor-check-2 {tau_a just under 3 ms fails at either light level} -body {
    list [llength [::retina::photoreceptor::adapt_check tt [adapted 2.999 4 0]]] \
        [llength [::retina::photoreceptor::adapt_check tt [adapted 4 2.999 0]]]
} -result {1 1}

test photoreceptor-check-3 {a light ratio just over 2 fails with the longer time constant at either level} -body {
    list [::retina::photoreceptor::adapt_check hot [adapted 6.001 3 0]] \
        [::retina::photoreceptor::adapt_check hot [adapted 3 6.001 0]] \
        [::retina::photoreceptor::adapt_check hot [adapted 6 3 0]]
} -result {{{corner hot: light ratio 2.00 is over 2}} {{corner hot: light ratio 2.00 is over 2}} {}}

test photoreceptor-check-4 {an offset just over 10 mV fails} -body {
    ::retina::photoreceptor::adapt_check cold [adapted 5 5 10.001]
} -result {{corner cold: offset 10.00 mV is over 10 mV}}

test photoreceptor-check-5 {a garbled figure fails and a missing one stops} -body {
    list [::retina::photoreceptor::adapt_check tt [adapted 5 nan 0]] \
        [catch {::retina::photoreceptor::adapt_check tt [dict create tau_dim_ms 5 offset_mv 0]}]
} -result {{{corner tt: tau_bright_ms 'nan' is not a number}} 1}

test photoreceptor-check-6 {the database's IBADAPT holds the adaptation rows at every corner} -body {
    set problems {}
    dict for {name entry} [dict get $database predictions] {
        lappend problems {*}[::retina::photoreceptor::adapt_check $name [dict get $entry photoreceptor]]
    }
    set problems
} -result {}

# CURRENT AT A GATE VOLTAGE

test photoreceptor-current-1 {the current at the Vgs of a current returns that current} -body {
    set model sky130_fd_pr__pfet_01v8
    set vgs [::retina::devices::vgs $corner_data(tt) $model 1e-12 0.42 4 0.0]
    within [::retina::photoreceptor::current_at $corner_data(tt) $model $vgs 0.42 4 0.0] 1e-12 1e-6
} -result 1

test photoreceptor-current-2 {a Vgs over the top of the characterised curve fails} -body {
    ::retina::photoreceptor::current_at $corner_data(tt) sky130_fd_pr__pfet_01v8 1.5 0.42 4 0.0
} -returnCodes error -match glob -result {corner tt: sky130_fd_pr__pfet_01v8 0.42/4 at Vgs 1.500 V lies above the characterised currents}

test photoreceptor-current-3 {a size that was never swept falls back to the reference and still answers} -body {
    set model sky130_fd_pr__pfet_01v8
    set vgs [::retina::devices::vgs $corner_data(tt) $model 1e-11 0.42 3 0.0]
    within [::retina::photoreceptor::current_at $corner_data(tt) $model $vgs 0.42 3 0.0] 1e-11 1e-6
} -result 1

# SATURATION CURRENT

test photoreceptor-saturation-1 {the saturation current near zero bias lies under the leakage at half the supply, at hot} -body {
    set model sky130_fd_pr__pfet_01v8
    set saturation [::retina::devices::saturation $corner_data(hot) $model 0.12 1.42]
    set leakage [::retina::devices::leakage $corner_data(hot) $model 0.12 1.42]
    list [expr {$saturation > 0}] [expr {$saturation < $leakage}]
} -result {1 1}

test photoreceptor-saturation-2 {device data without the saturation keys fail by name} -body {
    set old [dict get $corner_data(tt) devices sky130_fd_pr__pfet_01v8]
    set data [dict replace $corner_data(tt) devices [dict create sky130_fd_pr__pfet_01v8 [dict remove $old saturation_per_um2]]]
    ::retina::devices::saturation $data sky130_fd_pr__pfet_01v8 0.12 1.42
} -returnCodes error -match glob -result {*sky130_fd_pr__pfet_01v8 has no saturation_per_um2*}

test photoreceptor-saturation-3 {a negative perimeter fails} -body {
    ::retina::devices::saturation $corner_data(tt) sky130_fd_pr__pfet_01v8 0.12 -1
} -returnCodes error -result {diffusion '0.12 -1' is not an area and a perimeter of zero or more}

# DATABASE

test photoreceptor-database-1 {the database names the counts that the template was drawn for} -body {
    list [dict get $section adapt_master count] [dict get $section follower_sink count] \
        [dict get $section replica count] [dict get $section element count] \
        [dict get $section couple_units] [dict get $section ground_units]
} -result {4 8 4 1 1 15}

test photoreceptor-database-2 {a database without the pair halves fails in the loads} -body {
    ::retina::photoreceptor::loads $corner_data(tt) [dict remove $database pair_half]
} -returnCodes error -match glob -result {*pair_half*}

