namespace eval ::retina::characterise {
    variable reference_w 2
    variable reference_l 20
    # a p-type pair's source sits up to about 1.1 V under its well at 85 C
    variable body_offsets {0 0.1 0.2 0.3 0.4 0.6 0.8 1.0 1.2 1.4}
    variable sweep_start -0.3
    variable sweep_step 0.005
    variable sweep_top 1.2
    variable mim_w 4
    variable mim_l 4
    # drain diffusions of the three junction devices: {area perimeter}
    variable junctions {a {1 6} b {11 6} c {1 26}}
    # Reverse bias of the second set of junction devices. Near zero bias a
    # junction conducts Is over UT; its current at 10 mV, divided by
    # 1 - exp(-V / UT), gives that Is before the generation current, which
    # grows with the reverse bias, adds to it.
    variable saturation_bias 0.01
    # Source-gate voltage at which p-type gates are measured, in weak
    # inversion as the pixel's pair halves run, with the source and the
    # well on the supply and the drain at ground
    variable gate_vsg 0.3
    # the photoreceptor's amplifier and feedback devices are nfet_01v8_lvt
    variable always {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt
        sky130_fd_pr__nfet_01v8_lvt}
}

proc ::retina::characterise::fail {corner message} {
    return -code error -errorcode {RETINA CHARACTERISE} "corner $corner: $message"
}

proc ::retina::characterise::library {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error -errorcode {RETINA CHARACTERISE} "PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice
}

# MODEL CARDS
# The kit's ss and ff sections carry typical passives, so the corner's own
# resistor and capacitor parameter files are swapped into the FET section.
proc ::retina::characterise::model_lines {name corner kit} {
    set path [library $kit]
    if {![file readable $path]} {
        fail $name "cannot read the model library $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set process [dict get $corner process]
    set start [regexp -lineanchor -indices -inline -- "^\\.lib $process\[ \t\]*\$" $text]
    set end [regexp -lineanchor -indices -inline -- "^\\.endl $process\[ \t\]*\$" $text]
    if {$start eq "" || $end eq "" || [lindex $end 0 0] < [lindex $start 0 1]} {
        fail $name "the model library has no section '$process'"
    }
    set body [string range $text [expr {[lindex $start 0 1] + 1}] [expr {[lindex $end 0 0] - 1}]]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {($res eq "typ") != ($cap eq "typ")} {
        fail $name "res $res and cap $cap: the kit moves both together"
    }
    set folder [file dirname $path]
    set lines {}
    set swapped 0
    foreach line [split $body \n] {
        set line [string trim $line]
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            if {$res ne "typ"} {
                set before $file
                set file [string map [list res_nom res_$res cap_nom cap_$cap \
                    res_typical__cap_typical res_${res}__cap_$cap] $file]
                if {$file ne $before} { incr swapped }
            }
            set full [file join $folder $file]
            if {![file readable $full]} {
                fail $name "model file $full is missing"
            }
            lappend lines ".include $full"
        } elseif {[string match .param* $line]} {
            lappend lines $line
        } elseif {[string match .lib* $line]} {
            fail $name "section '$process' calls another section, which is not expected"
        }
    }
    if {$res ne "typ" && $swapped < 3} {
        fail $name "section '$process' names no typical passive files to replace"
    }
    return $lines
}

# DECK
# Every sweep is one model at one size: the 2/20 reference of each model
# first, then the sizes that the sizing may draw.
proc ::retina::characterise::deck {name corner kit models {sizes {}}} {
    variable body_offsets
    variable sweep_start
    variable sweep_step
    variable sweep_top
    variable mim_w
    variable mim_l
    variable junctions

    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set lines [list "retina characterise: corner $name"]
    lappend lines {*}[model_lines $name $corner $kit]
    lappend lines ".option gmin=1e-15" ".temp [dict get $corner temp]"
    lappend lines "vgate g 0 0" "egate gneg 0 g 0 -1"
    lappend lines "vdrainn dn 0 $half" "vdrainp dp 0 -$half"

    # gate sweeps at each body offset, current read at the source
    set columns {}
    set index 0
    foreach sweep [sweeps $models $sizes] {
        lassign $sweep model w l
        set type [device_type $name $model]
        foreach offset $body_offsets {
            set tag d${index}b[string map {. p} $offset]
            if {$type eq "n"} {
                lappend lines "x$tag dn g s$tag bulk$tag $model w=$w l=$l ad=0 as=0 pd=0 ps=0"
                lappend lines "vbulk$tag bulk$tag 0 -$offset"
            } else {
                lappend lines "x$tag dp gneg s$tag bulk$tag $model w=$w l=$l ad=0 as=0 pd=0 ps=0"
                lappend lines "vbulk$tag bulk$tag 0 $offset"
            }
            lappend lines "vs$tag s$tag 0 0"
            # twin with drain on source: carries the junction current alone
            set gate [expr {$type eq "n" ? "g" : "gneg"}]
            lappend lines "xt$tag t$tag $gate t$tag bulk$tag $model w=$w l=$l ad=0 as=0 pd=0 ps=0"
            lappend lines "vt$tag t$tag 0 0"
            lappend columns "i(vs$tag)" "i(vt$tag)"
        }
        incr index
    }

    # drain junctions at half the supply in reverse, gate and source at zero
    variable reference_w
    variable reference_l
    set prints {}
    set index 0
    variable saturation_bias
    foreach model $models {
        set type [device_type $name $model]
        foreach {set bias} [list j $half k $saturation_bias] {
            set drain [expr {$type eq "n" ? $bias : -$bias}]
            foreach {key geometry} $junctions {
                lassign $geometry area perimeter
                set tag ${set}${index}$key
                lappend lines "x$tag d$tag 0 s$tag 0 $model w=$reference_w l=$reference_l ad=$area pd=$perimeter as=0 ps=0"
                lappend lines "vd$tag d$tag 0 $drain" "vs$tag s$tag 0 0"
                lappend prints "let ${tag}_drain = abs(i(vd$tag))" "let ${tag}_source = abs(i(vs$tag))"
                lappend prints "echo \"${tag}_drain = \$&${tag}_drain\"" "echo \"${tag}_source = \$&${tag}_source\""
            }
        }
        incr index
    }

    # p-type gate capacitance in weak inversion, one source each, so every
    # gate's current is its own
    variable gate_vsg
    set gates {}
    set index 0
    foreach sweep [sweeps $models $sizes] {
        lassign $sweep model w l
        if {[device_type $name $model] eq "p"} {
            lappend lines "xcg$index 0 cg$index csource csource $model w=$w l=$l ad=0 as=0 pd=0 ps=0" \
                "vcg$index cg$index 0 dc [expr {$vdd - $gate_vsg}] ac 1"
            lappend gates "let gate_c$index = abs(imag(i(vcg$index))) / (2 * pi * 1e6)" \
                "echo \"gate_c$index = \$&gate_c$index\""
        }
        incr index
    }
    lappend lines "vcsource csource 0 $vdd"

    lappend lines "xmim top 0 sky130_fd_pr__cap_mim_m3_1 w=$mim_w l=$mim_l" "vmim top 0 dc 0 ac 1"
    lappend lines ".control" "set noaskquit" "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    lappend lines "dc vgate $sweep_start $sweep_top $sweep_step" "wrdata sweep.txt [join $columns]"
    lappend lines "op" {*}$prints
    lappend lines "ac lin 1 1e6 1e6" {*}$gates "let mim_f = abs(imag(i(vmim))) / (2 * pi * 1e6)" \
        {echo "mim_f = $&mim_f"}
    lappend lines "echo \"done = 1\"" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc ::retina::characterise::device_type {corner model} {
    if {![dict exists $::retina::plan::models $model]} {
        fail $corner "device '$model' is not one the tool knows: [dict keys $::retina::plan::models]"
    }
    dict get $::retina::plan::models $model type
}

# Models to sweep: the three the pixel always uses, then any other
# transistor that the plans name, in the order found. Capacitors are
# measured apart, as the MiM unit, and diodes are not swept.
proc ::retina::characterise::models_of {plans} {
    variable always
    set models [lrange $always 0 end]
    foreach path $plans {
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach {- model} [regexp -all -inline {\mmodel\s+([A-Za-z0-9_@.]+)} $text] {
            if {![string match @* $model] && $model ni $models
                && !([dict exists $::retina::plan::models $model]
                     && [dict get $::retina::plan::models $model type] in {c d})} {
                lappend models $model
            }
        }
    }
    return $models
}

# Sizes to sweep: all that the sizing can draw, then any transistor of
# fixed size that a plan template names.
proc ::retina::characterise::sizes_of {plans} {
    set sizes [::retina::size::drawn]
    foreach path $plans {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set template [::retina::plan::parse $text $path]
        if {![dict exists $template devices]} continue
        dict for {name device} [dict get $template devices] {
            if {[catch {dict size $device}]} continue
            if {![dict exists $device model] || ![dict exists $device w] || ![dict exists $device l]} continue
            set model [dict get $device model]
            set w [dict get $device w]
            set l [dict get $device l]
            if {[string match @* $model] || ![string is double -strict $w] || ![string is double -strict $l]} continue
            if {[dict exists $::retina::plan::models $model]
                && [dict get $::retina::plan::models $model type] in {c d}} continue
            lappend sizes [list $model $w $l]
        }
    }
    lsort -unique $sizes
}

# The reference size of every model, then each drawn size of it in the
# order given, without repeats.
proc ::retina::characterise::sweeps {models sizes} {
    variable reference_w
    variable reference_l
    foreach size $sizes {
        if {[llength $size] != 3} {
            return -code error -errorcode {RETINA CHARACTERISE} "size '$size' is not a model, a width and a length"
        }
        lassign $size model w l
        if {$model ni $models} {
            return -code error -errorcode {RETINA CHARACTERISE} "size $w/$l names $model, which is not swept"
        }
        ::retina::devices::squares $w $l
    }
    set result {}
    foreach model $models {
        set seen [list [list $reference_w $reference_l]]
        lappend result [list $model $reference_w $reference_l]
        foreach size $sizes {
            lassign $size name w l
            if {$name ne $model} continue
            set known 0
            foreach pair $seen {
                if {abs([lindex $pair 0] - $w) < 1e-9 && abs([lindex $pair 1] - $l) < 1e-9} {
                    set known 1
                }
            }
            if {$known} continue
            lappend seen [list $w $l]
            lappend result [list $model $w $l]
        }
    }
    return $result
}

# RUN
# One ngspice run of a deck in a fresh folder of its own, on one thread;
# gives the run's status and message.
proc ::retina::characterise::ngspice_run {folder text} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > run.log 2>@1} message]
    cd $here
    list $status $message
}

proc ::retina::characterise::run {name corner kit models sizes folder} {
    lassign [ngspice_run $folder [deck $name $corner $kit $models $sizes]] status message
    if {$status} {
        fail $name "ngspice failed: [string range $message 0 300] (log in $folder/run.log)"
    }
}

# Reads the run's log and sweep file; any gap or garble fails with the corner.
proc ::retina::characterise::collect {name models folder {sizes {}}} {
    variable body_offsets
    set log [file join $folder run.log]
    set sweep [file join $folder sweep.txt]
    foreach path [list $log $sweep] {
        if {![file readable $path]} {
            fail $name "ngspice wrote no [file tail $path]"
        }
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation interrupted|timestep too small} $line]} {
            fail $name "ngspice: [string trim $line]"
        }
    }
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value] || $value != $value} {
                fail $name "ngspice printed '$value' for $key"
            }
            dict set values $key $value
        }
    }
    if {![dict exists $values done]} {
        fail $name "the run log ends before the deck did"
    }

    set channel [open $sweep]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set columns [expr {1 + 2 * [llength [sweeps $models $sizes]] * [llength $body_offsets]}]
    set header [lindex $rows 0]
    if {[llength $header] != $columns} {
        fail $name "sweep.txt has [llength $header] columns, not $columns"
    }
    set table {}
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != $columns} {
            fail $name "sweep.txt: row '$row' has [llength $row] columns, not $columns"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                fail $name "sweep.txt: '$value' is not a number"
            }
        }
        lappend table $row
    }
    if {[llength $table] < 20} {
        fail $name "sweep.txt holds [llength $table] rows"
    }
    list $values $table
}

# FITS
# kappa, I0, the specific current and gm/ID of one sweep at each body
# offset, and its Vgs curves per square. At a body offset the junction
# floor may leave too little of the sweep; the offset is then marked
# missing, and a lookup there fails. The zero offset must fit.
proc ::retina::characterise::fit_sweep {name what table column squares ut} {
    variable body_offsets
    set sweep_volts {}
    foreach row $table { lappend sweep_volts [lindex $row 0] }

    set body {}
    set vgs {}
    foreach offset $body_offsets {
        set amps {}
        set floors {}
        foreach row $table {
            lappend amps [expr {abs([lindex $row $column] - [lindex $row $column+1] / 2.0)}]
            lappend floors [expr {abs([lindex $row $column+1]) / 2.0}]
        }
        incr column 2
        lassign [::retina::fit::usable $sweep_volts $amps $floors] volts amps
        set at "$what at body $offset V"
        set status [catch {
            ::retina::fit::check_sweep $volts $amps $at
            set ispec [::retina::fit::specific_current $volts $amps $squares $at $ut]
            lassign [::retina::fit::weak_inversion $volts $amps $squares $ispec $ut $at] kappa i0 points
            set needed [expr {$offset == 0 ? {0.001 3} : {0.01 3}}]
            set gm [::retina::fit::gm_table $volts $amps $squares $ispec $at $needed]
        } message]
        if {$status && $offset == 0} {
            fail $name [string map [list "corner $name: " ""] $message]
        } elseif {$status} {
            dict set body $offset [dict create missing [string map [list "corner $name: " ""] $message]]
            continue
        }
        dict set body $offset [dict create kappa $kappa i0 $i0 ispec $ispec fit_points $points gm_over_id $gm]
        set pairs {}
        foreach v $volts i $amps {
            lappend pairs $v [expr {$i / $squares}]
        }
        dict set vgs $offset $pairs
    }
    set zero [dict get $body 0]
    dict create kappa [dict get $zero kappa] i0 [dict get $zero i0] ispec [dict get $zero ispec] \
        fit_points [dict get $zero fit_points] body $body vgs $vgs
}

proc ::retina::characterise::reduce {name corner models values table {sizes {}}} {
    variable saturation_bias
    variable reference_w
    variable reference_l
    variable body_offsets
    variable junctions
    variable mim_w
    variable mim_l

    set ut [::retina::fit::thermal_voltage [dict get $corner temp]]
    set devices {}
    set column 1
    set index 0
    set sweep_index -1
    foreach sweep [sweeps $models $sizes] {
        lassign $sweep model w l
        incr sweep_index
        set squares [::retina::devices::squares $w $l]
        set fitted [fit_sweep $name "corner $name: $model $w/$l" $table $column $squares $ut]
        incr column [expr {2 * [llength $body_offsets]}]
        if {[device_type $name $model] eq "p"} {
            if {![dict exists $values gate_c$sweep_index]} {
                fail $name "the run log lacks gate_c$sweep_index, the gate of $model $w/$l"
            }
            dict set fitted gate_cap [dict get $values gate_c$sweep_index]
        }

        if {[dict exists $devices $model]} {
            dict set devices $model sizes [list $w $l] [dict merge [dict create w $w l $l] $fitted]
            continue
        }

        # junction per um2 and per um from the differences of the three
        # devices, at half the supply (j) and near zero bias (k)
        lassign [dict get $junctions a] area_a perimeter_a
        lassign [dict get $junctions b] area_b
        lassign [dict get $junctions c] - perimeter_c
        foreach set {j k} {
            foreach key [dict keys $junctions] {
                foreach side {drain source} {
                    if {![dict exists $values ${set}${index}${key}_$side]} {
                        fail $name "the run log lacks ${set}${index}${key}_$side"
                    }
                }
                set junction($key) [expr {[dict get $values ${set}${index}${key}_drain] - [dict get $values ${set}${index}${key}_source]}]
            }
            set scale [expr {$set eq "k" ? 1.0 / (1.0 - exp(-$saturation_bias / $ut)) : 1.0}]
            set per_area($set) [expr {$scale * ($junction(b) - $junction(a)) / ($area_b - $area_a)}]
            set per_length($set) [expr {$scale * ($junction(c) - $junction(a)) / ($perimeter_c - $perimeter_a)}]
        }
        set zero_gate [dict get $values j${index}a_source]

        dict set devices $model [dict merge [dict create type [device_type $name $model] w $w l $l] \
            [dict remove $fitted vgs] \
            [dict create leak_per_um2 $per_area(j) leak_per_um $per_length(j) leak_bias [expr {[dict get $corner vdd] / 2.0}] \
                saturation_per_um2 $per_area(k) saturation_per_um $per_length(k) saturation_bias $saturation_bias \
                zero_gate $zero_gate zero_gate_per_square [expr {$zero_gate / $squares}] \
                vgs [dict get $fitted vgs] sizes {}]]
        incr index
    }
    if {![dict exists $values mim_f]} {
        fail $name "the run log lacks the MiM unit's capacitance"
    }
    set mim [dict get $values mim_f]
    if {$mim <= 0} {
        fail $name "the MiM unit reads $mim F"
    }
    dict create corner $name process [dict get $corner process] vdd [dict get $corner vdd] \
        temp [dict get $corner temp] res [dict get $corner res] cap [dict get $corner cap] \
        ut $ut devices $devices mim [dict create w $mim_w l $mim_l c $mim]
}

# WRITE
proc ::retina::characterise::write {data path source} {
    set lines [list "# written by tool/retina characterise from $source; do not edit"]
    dict for {key value} $data {
        if {$key eq "devices"} {
            lappend lines "devices \{"
            dict for {model entry} $value {
                lappend lines "    $model \{"
                dict for {field item} $entry {
                    lappend lines "        [list $field $item]"
                }
                lappend lines "    \}"
            }
            lappend lines "\}"
        } else {
            lappend lines [list $key $value]
        }
    }
    file mkdir [file dirname $path]
    set temporary $path.partial
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
}

proc ::retina::characterise::corner {name corners kit plans output folder source} {
    if {![dict exists $corners $name]} {
        fail $name "not defined in $source (defined: [dict keys $corners])"
    }
    file delete -force $output
    set corner [dict get $corners $name]
    set models [models_of $plans]
    set sizes [sizes_of $plans]
    run $name $corner $kit $models $sizes $folder
    lassign [collect $name $models $folder $sizes] values table
    write [reduce $name $corner $models $values $table $sizes] $output $source
}
