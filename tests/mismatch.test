package require tcltest 2
namespace import -force ::tcltest::*
foreach library {plan corners fit characterise sized devices size photoreceptor mismatch} {
    source [file join $::root tool lib $library.tcl]
}

set kit_lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set global [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
set fets [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
set tt_data [::retina::devices::load [file join $::root build devices tt.tcl]]
set tables {}
foreach model $::retina::characterise::always {
    dict set tables $model [::retina::mismatch::load [file join $::root build devices mismatch-$model.tcl]]
}
set lvt_run [file join $::root build devices run-mismatch-sky130_fd_pr__nfet_01v8_lvt]
set lvt_sizes {{2 2} {2 20}}

# Copies the nfet_01v8_lvt run folder and applies one edit to one of its files.
proc broken_run {name file script} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file copy $::lvt_run $folder
    set path [file join $folder $file]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text [apply [list {text} $script] $text]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

proc collect_lvt {folder} {
    ::retina::mismatch::collect sky130_fd_pr__nfet_01v8_lvt $::lvt_sizes $folder
}

proc stored {model w l current} {
    foreach entry [dict get $::tables $model sizes] {
        if {[dict get $entry w] == $w && [dict get $entry l] == $l} {
            return [lindex [dict get $entry spread] [lsearch -exact -real [dict get $entry currents] $current]]
        }
    }
    error "test setup: $model $w/$l was not sampled"
}

# A table of one model with two sizes at two currents, in the given orders.
proc two_by_two {size_order current_order} {
    set sizes {}
    foreach size $size_order {
        if {$size eq "small"} {
            set entry {w 1 l 4}
            set points {1e-10 0.08 1e-9 0.06}
        } else {
            set entry {w 1 l 16}
            set points {1e-10 0.04 1e-9 0.03}
        }
        if {$current_order eq "falling"} {
            set points [lreverse [lmap {a b} $points {list $a $b}]]
            set points [concat {*}$points]
        }
        dict set entry currents [dict keys $points]
        dict set entry spread [dict values $points]
        lappend sizes $entry
    }
    dict create sky130_fd_pr__nfet_01v8 [dict create model sky130_fd_pr__nfet_01v8 pairs 200 sizes $sizes source two_by_two]
}

# SAMPLING BOUND

test mismatch-bound-1 {200 pairs give three standard errors plus the allowance} -body {
    expr {abs([::retina::mismatch::bound 200] - (3 / sqrt(398.0) + 0.1)) < 1e-12}
} -result 1

test mismatch-bound-2 {one pair gives no spread} -body {
    ::retina::mismatch::bound 1
} -returnCodes error -result {1 pairs give no spread}

test mismatch-bound-3 {a count that is no whole number fails} -body {
    ::retina::mismatch::bound 2.5
} -returnCodes error -result {2.5 pairs give no spread}

test mismatch-check-1 {a spread just inside the upper bound passes, just past it fails} -body {
    set bound [::retina::mismatch::bound 200]
    set inside [::retina::mismatch::check_spread inside [expr {0.05 * (1 + $bound - 1e-9)}] 0.05 200]
    set status [catch {::retina::mismatch::check_spread past [expr {0.05 * (1 + $bound + 1e-9)}] 0.05 200} message]
    list [expr {$inside > 1}] $status [string match {past: the spread * outside its sampling bound of 0.250} $message]
} -result {1 1 1}

test mismatch-check-2 {a spread just inside the lower bound passes, just past it fails} -body {
    set bound [::retina::mismatch::bound 200]
    set inside [::retina::mismatch::check_spread inside [expr {0.05 * (1 - $bound + 1e-9)}] 0.05 200]
    set status [catch {::retina::mismatch::check_spread past [expr {0.05 * (1 - $bound - 1e-9)}] 0.05 200} message]
    list [expr {$inside < 1}] $status [string match {past: the spread * is 0.750 of *} $message]
} -result {1 1 1}

test mismatch-check-3 {a spread of zero, as without mismatch, fails} -body {
    ::retina::mismatch::check_spread off 0 0.05 200
} -returnCodes error -result {off: spread '0' is not a number above zero}

test mismatch-check-4 {a nan spread fails} -body {
    ::retina::mismatch::check_spread nan nan 0.05 200
} -returnCodes error -result {nan: spread 'nan' is not a number above zero}

test mismatch-check-5 {a spread sqrt 2 too small or too large falls outside} -body {
    list [catch {::retina::mismatch::check_spread low [expr {0.05 / sqrt(2)}] 0.05 200}] \
        [catch {::retina::mismatch::check_spread high [expr {0.05 * sqrt(2)}] 0.05 200}]
} -result {1 1}

# MODEL CARD

test mismatch-card-1 {the kit's vth0 figures of the four device types} -body {
    set text [::retina::mismatch::read_text $global]
    lmap model $::retina::characterise::always {::retina::mismatch::vth0_figure $model $text}
} -result {3.356e-03 5.856e-03 1.089e-02 5.456e-03}

test mismatch-card-2 {a model without a figure fails} -body {
    ::retina::mismatch::vth0_figure sky130_fd_pr__nfet_nokit [::retina::mismatch::read_text $global]
} -returnCodes error -result {the kit gives no vth0 mismatch figure for sky130_fd_pr__nfet_nokit}

test mismatch-card-3 {nfet_01v8 scales its term by the kit's size product, computed by hand at 1/20} -body {
    set hand [expr {(0.008 * 8 / 20.0 + 0.992) * (0.035 * 7 / 1.0 + 0.965) * (0.001 * 56 / 20.0 + 0.999)}]
    expr {abs([::retina::mismatch::size_factor sky130_fd_pr__nfet_01v8 [::retina::mismatch::read_text $fets] 1 20] - $hand) < 1e-12}
} -result 1

test mismatch-card-4 {the other three types take their term as it stands} -body {
    set text [::retina::mismatch::read_text $fets]
    lmap model {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt} {
        ::retina::mismatch::size_factor $model $text 2 4
    }
} -result {1.0 1.0 1.0}

test mismatch-card-5 {a size product naming more than W and L fails} -body {
    set text ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n+ swx_vth = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*AGAUSS(0,1.0,1)}\n+ delvto = {swx_vth*(0.1*8/l+nf)}\n.ends\n"
    ::retina::mismatch::size_factor sky130_fd_pr__nfet_01v8 $text 1 20
} -returnCodes error -result {sky130_fd_pr__nfet_01v8: the size factor '(0.1*8/l+nf)' names more than W and L}

test mismatch-card-6 {a model the FET file lacks fails} -body {
    ::retina::mismatch::size_factor sky130_fd_pr__nfet_nokit [::retina::mismatch::read_text $fets] 1 20
} -returnCodes error -result {the kit's FET models hold no subcircuit sky130_fd_pr__nfet_nokit}

test mismatch-card-7 {a subcircuit without a mismatch term in its delvto fails} -body {
    set text ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n+ swx_vth = {0.01}\n+ delvto = {swx_vth*(0.1*8/l+0.9)}\n.ends\n"
    ::retina::mismatch::size_factor sky130_fd_pr__nfet_01v8 $text 1 20
} -returnCodes error -result {sky130_fd_pr__nfet_01v8: the kit's delvto carries no vth0 mismatch term that the tool can read}

test mismatch-card-10 {the size product keeps its nested factors and stops at the first term} -body {
    ::retina::mismatch::factors {(0.008*8/l+0.992)*(0.001*56/(w*l)+0.999)+0.01*(w)}
} -result {(0.008*8/l+0.992)*(0.001*56/(w*l)+0.999)}

test mismatch-card-11 {a size product that does not close fails} -body {
    ::retina::mismatch::factors {(0.008*8/l+0.992)*(0.001*56/(w*l)+0.999}
} -returnCodes error -result {the size factor '(0.008*8/l+0.992)*(0.001*56/(w*l)+0.999' does not close its parentheses}

# The one comparison with the model card by hand: pfet_01v8 2/16 at 100 pA,
# gm/ID from the tt data at that size, times 5.856 mV um sqrt(2 / 32).
test mismatch-card-8 {the stored pfet_01v8 2/16 spread at 100 pA lies within its bound of the vth0 term by hand} -body {
    set gm_over_id [::retina::devices::gm_over_id $tt_data sky130_fd_pr__pfet_01v8 1e-10 2 16 0]
    set hand [expr {$gm_over_id * 5.856e-3 * sqrt(2.0 / 32)}]
    set measured [stored sky130_fd_pr__pfet_01v8 2 16 1e-10]
    list [expr {abs($measured / $hand - 1) <= [::retina::mismatch::bound 200]}] [format %.3f [expr {$measured / $hand}]]
} -match glob -result {1 *}

test mismatch-card-9 {every stored spread lies within its bound of its stored model card} -body {
    set outside {}
    dict for {model data} $tables {
        foreach entry [dict get $data sizes] {
            foreach spread [dict get $entry spread] card [dict get $entry model_card] {
                if {abs($spread / $card - 1) > [dict get $data bound]} {
                    lappend outside "$model [dict get $entry w]/[dict get $entry l]"
                }
            }
        }
    }
    set outside
} -result {}

# STATISTICS

test mismatch-statistics-1 {mean and sample spread by hand} -body {
    lassign [::retina::mismatch::statistics {1 2 3 4}] mean spread
    list $mean [expr {abs($spread - sqrt(5.0 / 3)) < 1e-12}]
} -result {2.5 1}

test mismatch-statistics-2 {one value gives no spread} -body {
    ::retina::mismatch::statistics {1}
} -returnCodes error -result {1 values give no spread}

# LOOKUPS

test mismatch-spread-1 {two sizes and two currents give the same value in every order} -body {
    set values {}
    foreach sizes {{small large} {large small}} {
        foreach currents {rising falling} {
            set table [two_by_two $sizes $currents]
            lappend values [::retina::mismatch::spread $table sky130_fd_pr__nfet_01v8 1 4 1e-10] \
                [::retina::mismatch::spread $table sky130_fd_pr__nfet_01v8 1 16 1e-9]
        }
    }
    set values
} -result {0.08 0.03 0.08 0.03 0.08 0.03 0.08 0.03}

test mismatch-spread-2 {between the currents the spread is linear in ln current, by hand} -body {
    set value [::retina::mismatch::spread [two_by_two {large small} falling] sky130_fd_pr__nfet_01v8 1 4 [expr {sqrt(1e-19)}]]
    expr {abs($value - 0.07) < 1e-12}
} -result 1

test mismatch-spread-3 {a current past the sampled ones fails} -body {
    ::retina::mismatch::spread [two_by_two {small large} rising] sky130_fd_pr__nfet_01v8 1 4 1.1e-9
} -returnCodes error -result {two_by_two: sky130_fd_pr__nfet_01v8 1/4 at 1.1e-09 A lies outside the measured currents}

test mismatch-spread-4 {a size not sampled fails} -body {
    ::retina::mismatch::spread [two_by_two {small large} rising] sky130_fd_pr__nfet_01v8 1 8 1e-9
} -returnCodes error -result {two_by_two: sky130_fd_pr__nfet_01v8 was not sampled at 1/8}

test mismatch-spread-5 {a current of zero fails} -body {
    ::retina::mismatch::spread [two_by_two {small large} rising] sky130_fd_pr__nfet_01v8 1 4 0
} -returnCodes error -result {sky130_fd_pr__nfet_01v8 1/4: current '0' is not above zero}

test mismatch-spread-6 {a model without data fails} -body {
    ::retina::mismatch::spread [two_by_two {small large} rising] sky130_fd_pr__pfet_01v8 1 4 1e-9
} -returnCodes error -result {no mismatch data for sky130_fd_pr__pfet_01v8}

test mismatch-chain-1 {a chain weighs each segment by its share of the squares, by hand} -body {
    set table [two_by_two {small large} rising]
    set value [::retina::mismatch::chain $table \
        {{model sky130_fd_pr__nfet_01v8 w 1 l 4} {model sky130_fd_pr__nfet_01v8 w 1 l 16}} 1e-9]
    expr {abs($value - sqrt((0.2 * 0.06) ** 2 + (0.8 * 0.03) ** 2)) < 1e-12}
} -result 1

# RUN OUTPUT

test mismatch-collect-1 {the nfet_01v8_lvt run reads with 200 pairs at eight currents} -body {
    set ratios [collect_lvt $lvt_run]
    list [dict size [dict get $ratios 0]] [llength [dict get $ratios 1 1e-09]]
} -result {8 200}

test mismatch-collect-2 {a missing table fails naming the size} -body {
    set folder [broken_run notable run.log {set text}]
    file delete [file join $folder size1.txt]
    collect_lvt $folder
} -returnCodes error -result {sky130_fd_pr__nfet_01v8_lvt 2/20: ngspice wrote no size1.txt}

test mismatch-collect-3 {a garbled value fails} -body {
    collect_lvt [broken_run garbled size0.txt {
        set lines [split $text \n]
        lset lines 3 [string map {e- x-} [lindex $lines 3]]
        join $lines \n
    }]
} -returnCodes error -match glob -result {sky130_fd_pr__nfet_01v8_lvt 2/2: size0.txt: '*x-*' is not a number}

test mismatch-collect-4 {a table with a current missing fails} -body {
    collect_lvt [broken_run short size0.txt {
        join [lrange [split [string trim $text] \n] 0 end-1] \n
    }]
} -returnCodes error -result {sky130_fd_pr__nfet_01v8_lvt 2/2: size0.txt holds 7 currents, not 8}

test mismatch-collect-5 {a table with a pair missing fails} -body {
    collect_lvt [broken_run narrow size1.txt {
        set lines {}
        foreach line [split [string trim $text] \n] { lappend lines [lrange $line 0 end-1] }
        join $lines \n
    }]
} -returnCodes error -result {sky130_fd_pr__nfet_01v8_lvt 2/20: size1.txt has 200 columns, not 201}

test mismatch-collect-6 {a log cut before the end of the deck fails} -body {
    collect_lvt [broken_run cut run.log {
        regsub -line {^done = .*$} $text {} text
        return $text
    }]
} -returnCodes error -result {sky130_fd_pr__nfet_01v8_lvt: the run log ends before the deck did}

test mismatch-collect-7 {an error line in the log fails} -body {
    collect_lvt [broken_run errorline run.log {
        return "Error: unknown subckt\n$text"
    }]
} -returnCodes error -result {sky130_fd_pr__nfet_01v8_lvt: ngspice: Error: unknown subckt}

test mismatch-collect-8 {a pair without current fails} -body {
    collect_lvt [broken_run dead size0.txt {
        set lines [split $text \n]
        set row [lindex $lines 2]
        lset row 5 0
        lset lines 2 $row
        join $lines \n
    }]
} -returnCodes error -match glob -result {sky130_fd_pr__nfet_01v8_lvt 2/2: a pair carries no current at * A}

test mismatch-collect-9 {a row at another current fails} -body {
    collect_lvt [broken_run shifted size0.txt {
        set lines [split $text \n]
        set row [lindex $lines 2]
        lset row 0 [expr {[lindex $row 0] + 0.1}]
        lset lines 2 $row
        join $lines \n
    }]
} -returnCodes error -match glob -result {sky130_fd_pr__nfet_01v8_lvt 2/2: size0.txt: a row at * A, not 1e-11 A}

test mismatch-load-1 {a missing data file fails naming it} -body {
    ::retina::mismatch::load [file join [temporaryDirectory] mismatch-none.tcl]
} -returnCodes error -match glob -result {*mismatch-none.tcl: no mismatch data (run retina mismatch for this device type)}

test mismatch-load-2 {a data file with an unclosed brace fails} -body {
    ::retina::mismatch::load [makeFile "model x\nsizes \{\n" mismatch-garbled.tcl]
} -returnCodes error -match glob -result {*mismatch-garbled.tcl: not a dict of mismatch data}

test mismatch-load-3 {a data file without sizes fails naming the key} -body {
    ::retina::mismatch::load [makeFile "model x\npairs 200\n" mismatch-nosizes.tcl]
} -returnCodes error -match glob -result {*mismatch-nosizes.tcl: missing key 'sizes'}

# GARBLED SIZES
# Each case is the good file with one entry spoilt, mostly the second, so
# that load must look past the first.

proc load_case {name} {
    ::retina::mismatch::load [file join $::root tests cases $name.tcl]
}

# the message a case must fail with, after its path
proc case_error {name message} {
    return "[file join $::root tests cases $name.tcl]: $message"
}

set nfet sky130_fd_pr__nfet_01v8

test mismatch-load-4 {the good case loads and its spreads are looked up} -body {
    set data [load_case mismatch_good]
    list [llength [dict get $data sizes]] \
        [::retina::mismatch::spread [dict create $nfet $data] $nfet 1 16 1e-10] \
        [::retina::mismatch::spread [dict create $nfet $data] $nfet 1 4 1e-09]
} -result {2 0.04 0.06}

test mismatch-load-5 {a spread value that is a word fails naming the size} -body {
    load_case mismatch_spread_word
} -returnCodes error -result [case_error mismatch_spread_word "$nfet 1/16: spread 'low' is not a number above zero"]

test mismatch-load-6 {a spread list with an unclosed brace fails} -body {
    load_case mismatch_spread_unclosed
} -returnCodes error -result [case_error mismatch_spread_unclosed "$nfet 1/16: spread '0.045 \{0.04 0.03' is not a list"]

test mismatch-load-7 {a NaN spread fails} -body {
    load_case mismatch_spread_nan
} -returnCodes error -result [case_error mismatch_spread_nan "$nfet 1/16: spread 'NaN' is not a number above zero"]

test mismatch-load-8 {a negative spread fails} -body {
    load_case mismatch_spread_negative
} -returnCodes error -result [case_error mismatch_spread_negative "$nfet 1/16: spread '-0.04' is not a number above zero"]

test mismatch-load-9 {a current of zero fails} -body {
    load_case mismatch_current_zero
} -returnCodes error -result [case_error mismatch_current_zero "$nfet 1/16: current '0' is not a number above zero"]

test mismatch-load-10 {one spread value short fails} -body {
    load_case mismatch_spread_short
} -returnCodes error -result [case_error mismatch_spread_short "$nfet 1/16: 3 currents against 2 spread values"]

test mismatch-load-11 {one spread value too many fails} -body {
    load_case mismatch_spread_long
} -returnCodes error -result [case_error mismatch_spread_long "$nfet 1/16: 3 currents against 4 spread values"]

test mismatch-load-12 {a size given twice fails naming both entries} -body {
    load_case mismatch_size_repeated
} -returnCodes error -result [case_error mismatch_size_repeated "$nfet 1/4: the same size as sizes entry 1"]

test mismatch-load-13 {a size given again as 1.0/4.0 fails} -body {
    load_case mismatch_size_written_otherwise
} -returnCodes error -result [case_error mismatch_size_written_otherwise "$nfet 1.0/4.0: the same size as sizes entry 1"]

test mismatch-load-14 {a size without w fails naming its entry} -body {
    load_case mismatch_no_w
} -returnCodes error -result [case_error mismatch_no_w "$nfet sizes entry 2: missing key 'w'"]

test mismatch-load-15 {a size without l fails naming its entry} -body {
    load_case mismatch_no_l
} -returnCodes error -result [case_error mismatch_no_l "$nfet sizes entry 2: missing key 'l'"]

test mismatch-load-16 {a size without currents fails} -body {
    load_case mismatch_no_currents
} -returnCodes error -result [case_error mismatch_no_currents "$nfet 1/16: missing key 'currents'"]

test mismatch-load-17 {a size without spread fails} -body {
    load_case mismatch_no_spread
} -returnCodes error -result [case_error mismatch_no_spread "$nfet 1/16: missing key 'spread'"]

test mismatch-load-18 {a width of zero fails} -body {
    load_case mismatch_w_zero
} -returnCodes error -result [case_error mismatch_w_zero "$nfet sizes entry 2: w '0' is not a number above zero"]

test mismatch-load-19 {a size entry that is not pairs fails} -body {
    load_case mismatch_entry_odd
} -returnCodes error -result [case_error mismatch_entry_odd "$nfet sizes entry 2: not pairs of keys and values"]

test mismatch-load-20 {a key given twice in a size entry fails} -body {
    load_case mismatch_key_repeated
} -returnCodes error -result [case_error mismatch_key_repeated "$nfet sizes entry 2: key 'spread' is given twice"]

test mismatch-load-21 {a current given twice fails} -body {
    load_case mismatch_current_repeated
} -returnCodes error -result [case_error mismatch_current_repeated "$nfet 1/16: current 1e-10 is given twice"]

test mismatch-load-22 {a size sampled at one current fails} -body {
    load_case mismatch_one_current
} -returnCodes error -result [case_error mismatch_one_current "$nfet 1/16: sampled at 1 current, too few to interpolate"]

test mismatch-load-23 {sizes without an entry fail} -body {
    load_case mismatch_no_entries
} -returnCodes error -result [case_error mismatch_no_entries "key sizes holds no entry"]

test mismatch-load-24 {a sizes value with an unclosed brace fails} -body {
    load_case mismatch_sizes_unclosed
} -returnCodes error -result [case_error mismatch_sizes_unclosed "key sizes is not a list of entries"]

test mismatch-load-25 {the four built tables pass the checks} -body {
    lmap model $::retina::characterise::always {
        llength [dict get [::retina::mismatch::load [file join $::root build devices mismatch-$model.tcl]] sizes]
    }
} -match regexp -result {^[1-9][0-9]* [1-9][0-9]* [1-9][0-9]* [1-9][0-9]*$}

# TOP-LEVEL KEYS

test mismatch-load-26 {a second sizes block fails rather than hide the first} -body {
    load_case mismatch_sizes_twice
} -returnCodes error -result [case_error mismatch_sizes_twice "key 'sizes' is given twice"]

# MODEL AND PAIRS

set transistors {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt}

test mismatch-model-1 {a model that is no device of the kit fails} -body {
    load_case mismatch_model_nokit
} -returnCodes error -result [case_error mismatch_model_nokit "key model: 'nokit' is not one of the kit's transistors ($transistors)"]

test mismatch-model-2 {the kit's MiM capacitor fails as a model} -body {
    load_case mismatch_model_capacitor
} -returnCodes error -result [case_error mismatch_model_capacitor "key model: 'sky130_fd_pr__cap_mim_m3_1' is not one of the kit's transistors ($transistors)"]

test mismatch-model-3 {nfet_01v8 data in a file named for pfet_01v8 fails} -body {
    ::retina::mismatch::load [file join $::root tests cases mismatch_named mismatch-sky130_fd_pr__pfet_01v8.tcl]
} -returnCodes error -result "[file join $::root tests cases mismatch_named mismatch-sky130_fd_pr__pfet_01v8.tcl]: key model: 'sky130_fd_pr__nfet_01v8', but the file is named for sky130_fd_pr__pfet_01v8"

test mismatch-model-4 {nfet_01v8 data in the file named for it loads} -body {
    dict get [::retina::mismatch::load [file join $::root tests cases mismatch_named mismatch-sky130_fd_pr__nfet_01v8.tcl]] model
} -result sky130_fd_pr__nfet_01v8

test mismatch-pairs-1 {0 pairs fail} -body {
    load_case mismatch_pairs_zero
} -returnCodes error -result [case_error mismatch_pairs_zero "key pairs: '0' is not a whole number of at least 2"]

test mismatch-pairs-2 {1 pair fails} -body {
    load_case mismatch_pairs_one
} -returnCodes error -result [case_error mismatch_pairs_one "key pairs: '1' is not a whole number of at least 2"]

test mismatch-pairs-3 {2 pairs load} -body {
    dict get [load_case mismatch_pairs_two] pairs
} -result 2

test mismatch-pairs-4 {2.5 pairs fail} -body {
    load_case mismatch_pairs_fraction
} -returnCodes error -result [case_error mismatch_pairs_fraction "key pairs: '2.5' is not a whole number of at least 2"]

test mismatch-pairs-5 {a pair count that is a word fails} -body {
    load_case mismatch_pairs_word
} -returnCodes error -result [case_error mismatch_pairs_word "key pairs: 'many' is not a whole number of at least 2"]

test mismatch-command-1 {a model with no tt data beside it fails and writes nothing} -body {
    set folder [makeDirectory mismatch-command]
    set status [catch {exec tclsh [file join $::root tool retina] mismatch sky130_fd_pr__nfet_01v8_lvt \
        [file join $::root signoff ab_pair.limits.toml] $folder 2>@1} message]
    list $status [file exists [file join $folder mismatch-sky130_fd_pr__nfet_01v8_lvt.tcl]] \
        [string match "*no device data*" $message]
} -result {1 0 1}

# SECOND SIMULATION
# 200 rectifier chain pairs at 1 nA in plain ngspice with the kit's own
# mismatch section: the diode chain takes the current, the copy chain shares
# its gate and has its drain held at the diode chain's, so the spread holds
# mismatch alone. Its 3 sigma must meet the figure derived by hand from the
# stored device spreads within the sampling bound; a slip of sqrt 2 between
# pair and device conventions would put it 41% off.
test mismatch-chain-2 {the rectifier chains' 3 sigma from the stored spreads agrees with a plain Monte Carlo run} -body {
    set database [::retina::sized::load [file join $::root build sizing ab_pixel.tcl]]
    set length [dict get $database rectifier mirror_bottom l]
    set nfet sky130_fd_pr__nfet_01v8
    set bottom [stored $nfet 1 $length 1e-9]
    set top [stored $nfet 1 2 1e-9]
    set squares [expr {2.0 * $length + 2}]
    set hand [expr {300 * sqrt(2 * ($length / $squares * $bottom) ** 2 + (2 / $squares * $top) ** 2)}]

    set lines [list "rectifier chains under mismatch" ".lib $kit_lib tt_mm" ".option seed=11 gmin=1e-15" ".temp 27"]
    for {set k 0} {$k < 200} {incr k} {
        lappend lines "i$k 0 in$k 1e-9" \
            "xd1$k m1$k in$k 0 0 $nfet w=1 l=$length" "xd2$k m2$k in$k m1$k 0 $nfet w=1 l=$length" \
            "xd3$k in$k in$k m2$k 0 $nfet w=1 l=2" \
            "e$k hold$k 0 in$k 0 1" "v$k hold$k out$k 0" \
            "xc1$k n1$k in$k 0 0 $nfet w=1 l=$length" "xc2$k n2$k in$k n1$k 0 $nfet w=1 l=$length" \
            "xc3$k out$k in$k n2$k 0 $nfet w=1 l=2"
    }
    lappend lines ".control" "op"
    for {set k 0} {$k < 200} {incr k} {
        lappend lines "echo \"copy$k = \$&i(v$k)\""
    }
    lappend lines ".endc" ".end"
    set deck [makeFile [join $lines \n] rectifier_chains_mc.sp]
    set output [exec ngspice -b $deck 2>@1]
    set ratios {}
    foreach {- value} [regexp -all -inline -line {^copy\d+ = (\S+)$} $output] {
        lappend ratios [expr {log(abs($value) / 1e-9)}]
    }
    lassign [::retina::mismatch::statistics $ratios] mean spread
    set simulated [expr {300 * $spread}]
    list [llength $ratios] [expr {abs($simulated / $hand - 1) <= [::retina::mismatch::bound 200]}] \
        [format %.2f $simulated] [format %.2f $hand]
} -match glob -result {200 1 * *}
