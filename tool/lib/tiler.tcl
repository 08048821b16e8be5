namespace eval ::retina::tiler {
    variable pitch 0.46         ;# abutment grid, um
    variable step 0.005         ;# manufacturing grid, um
    variable tolerance 1e-4     ;# edge comparisons, um
    variable centroid_slack 1e-6   ;# beyond the centroid limit, um
    variable edges {west south east north}
    variable capm_reach 1.34    ;# capm to unrelated metal3 (capm.11), um
    variable tie_pad 0.2        ;# half side of the metal2 pad of a shield tie, um
    variable metal2_space 0.14
}

proc ::retina::tiler::fail {message} {
    return -code error -errorcode {RETINA TILER} $message
}

# Tcl also reads 0x10, 010, inf and nan as numbers, so the text is matched
# first and the value bounded after.
proc ::retina::tiler::is_number {value} {
    if {![regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    expr {abs(double($value)) <= 1e9}
}

proc ::retina::tiler::numbers {values count} {
    if {[catch {llength $values} length] || $length != $count} {
        return 0
    }
    foreach value $values {
        if {![is_number $value]} {
            return 0
        }
    }
    return 1
}

# Figures in messages, with the float noise and trailing zeros left off.
proc ::retina::tiler::show {value} {
    set text [string trimright [string trimright [format %.4f $value] 0] .]
    expr {$text eq "-0" ? "0" : $text}
}

# Shifted coordinates are kept to 1e-6 um so that records stay readable.
proc ::retina::tiler::tidy {value} {
    set text [string trimright [string trimright [format %.6f $value] 0] .]
    expr {$text eq "-0" ? "0" : $text}
}

# RECORD

proc ::retina::tiler::check_record {leaf} {
    variable tolerance
    if {[catch {dict size $leaf}]} {
        fail "a leaf record is not a dict of name, box, pins, rails and wells"
    }
    if {![dict exists $leaf name] || [string trim [dict get $leaf name]] eq ""} {
        fail "a leaf record has no name"
    }
    set name [dict get $leaf name]
    if {![dict exists $leaf box]} {
        fail "leaf $name has no box"
    }

    set box [dict get $leaf box]
    if {![numbers $box 4]} {
        fail "leaf $name: box '$box' is not four numbers x1 y1 x2 y2"
    }
    lassign $box x1 y1 x2 y2
    if {$x2 - $x1 <= $tolerance || $y2 - $y1 <= $tolerance} {
        fail "leaf $name: box $box is empty or inverted"
    }

    # pins
    set pins [expr {[dict exists $leaf pins] ? [dict get $leaf pins] : {}}]
    if {[catch {llength $pins}]} {
        fail "leaf $name: pins '$pins' are not a list of net x y"
    }
    foreach pin $pins {
        if {[catch {llength $pin} length] || $length != 3 || ![numbers [lrange $pin 1 2] 2]} {
            fail "leaf $name: pin '$pin' is not a net and a point x y"
        }
        lassign $pin net x y
        if {$x < $x1 - $tolerance || $x > $x2 + $tolerance
                || $y < $y1 - $tolerance || $y > $y2 + $tolerance} {
            fail "leaf $name: pin $net at [show $x] [show $y] lies outside the box"
        }
    }

    # rails and wells
    foreach key {rails wells} what {rail well} {
        set spans [expr {[dict exists $leaf $key] ? [dict get $leaf $key] : {}}]
        if {[catch {dict size $spans}]} {
            fail "leaf $name: $key '$spans' are not a dict of names and y spans"
        }
        dict for {label span} $spans {
            set title [expr {$what eq "rail" ? "rail $label" : $label}]
            if {![numbers $span 2] || [lindex $span 1] - [lindex $span 0] <= $tolerance} {
                fail "leaf $name: $title spans '$span', not y1 y2 with y1 below y2"
            }
            lassign $span low high
            if {$low < $y1 - $tolerance || $high > $y2 + $tolerance} {
                fail "leaf $name: $title at y [show $low] to [show $high] lies outside the box in y"
            }
        }
    }
    return $leaf
}

proc ::retina::tiler::off_pitch {value pitch} {
    variable tolerance
    expr {abs($value - round($value / $pitch) * $pitch) > $tolerance}
}

proc ::retina::tiler::on_pitch {leaf {pitch ""}} {
    variable edges
    if {$pitch eq ""} {
        set pitch $::retina::tiler::pitch
    }
    if {![is_number $pitch] || $pitch <= 0} {
        fail "the pitch '$pitch' is not a positive number of um"
    }
    check_record $leaf
    set name [dict get $leaf name]

    foreach edge $edges value [dict get $leaf box] {
        if {[off_pitch $value $pitch]} {
            fail "leaf $name: $edge edge at [show $value] um is off the [show $pitch] um pitch"
        }
    }
    if {[dict exists $leaf pins]} {
        foreach pin [dict get $leaf pins] {
            lassign $pin net x y
            if {[off_pitch $x $pitch] || [off_pitch $y $pitch]} {
                fail "leaf $name: pin $net at [show $x] [show $y] is off the [show $pitch] um pitch"
            }
        }
    }
    return $leaf
}

proc ::retina::tiler::shift {leaf dx dy} {
    check_record $leaf
    if {![is_number $dx] || ![is_number $dy]} {
        fail "leaf [dict get $leaf name]: shift '$dx $dy' is not two numbers"
    }

    lassign [dict get $leaf box] x1 y1 x2 y2
    dict set leaf box [list [tidy [expr {$x1 + $dx}]] [tidy [expr {$y1 + $dy}]] \
        [tidy [expr {$x2 + $dx}]] [tidy [expr {$y2 + $dy}]]]
    if {[dict exists $leaf pins]} {
        set moved {}
        foreach pin [dict get $leaf pins] {
            lassign $pin net x y
            lappend moved [list $net [tidy [expr {$x + $dx}]] [tidy [expr {$y + $dy}]]]
        }
        dict set leaf pins $moved
    }
    foreach key {rails wells} {
        if {![dict exists $leaf $key]} continue
        set moved {}
        dict for {label span} [dict get $leaf $key] {
            lassign $span low high
            dict set moved $label [list [tidy [expr {$low + $dy}]] [tidy [expr {$high + $dy}]]]
        }
        dict set leaf $key $moved
    }
    if {[dict exists $leaf shield] && [lindex [dict get $leaf shield] 0] eq "plate"} {
        lassign [dict get $leaf shield] role net ring capm
        set moved [list $role $net]
        foreach rectangle [list $ring $capm] {
            lassign $rectangle rx1 ry1 rx2 ry2
            lappend moved [list [tidy [expr {$rx1 + $dx}]] [tidy [expr {$ry1 + $dy}]] \
                [tidy [expr {$rx2 + $dx}]] [tidy [expr {$ry2 + $dy}]]]
        }
        dict set leaf shield $moved
    }
    return $leaf
}

# ABUTMENT

proc ::retina::tiler::gap_words {gap} {
    expr {$gap < 0 ? "overlap of [show [expr {-$gap}]] um" : "gap of [show $gap] um"}
}

proc ::retina::tiler::span_miss {first second} {
    lassign $first low1 high1
    lassign $second low2 high2
    expr {max(abs($low1 - $low2), abs($high1 - $high2))}
}

proc ::retina::tiler::check_list {leaves what} {
    if {[catch {llength $leaves} count]} {
        fail "$what: the leaf records do not form a list"
    }
    if {$count == 0} {
        fail "$what: no leaf records"
    }
    foreach leaf $leaves {
        check_record $leaf
    }
}

proc ::retina::tiler::abut_row {leaves} {
    variable tolerance
    check_list $leaves "row"

    foreach west [lrange $leaves 0 end-1] east [lrange $leaves 1 end] {
        set a [dict get $west name]
        set b [dict get $east name]
        lassign [dict get $west box] -   wy1 wx2 wy2
        lassign [dict get $east box] ex1 ey1 -   ey2
        set gap [expr {$ex1 - $wx2}]
        if {abs($gap) > $tolerance} {
            fail "leaves $a and $b do not abut: [gap_words $gap]"
        }
        if {min($wy2, $ey2) - max($wy1, $ey1) <= $tolerance} {
            fail "leaves $a and $b do not abut: their boxes share no span in y"
        }

        # A net or well drawn in only one of the two is left alone.
        foreach key {rails wells} {
            if {![dict exists $west $key] || ![dict exists $east $key]} continue
            set spans [dict get $east $key]
            dict for {label span} [dict get $west $key] {
                if {![dict exists $spans $label]} continue
                set miss [span_miss $span [dict get $spans $label]]
                if {$miss <= $tolerance} continue
                if {$key eq "rails"} {
                    fail "rails $label of $a and $b miss by [show $miss] um"
                }
                fail "$label of $a and $b misses by [show $miss] um"
            }
        }
    }
    return
}

proc ::retina::tiler::stack {leaves} {
    variable tolerance
    check_list $leaves "stack"

    foreach south [lrange $leaves 0 end-1] north [lrange $leaves 1 end] {
        set a [dict get $south name]
        set b [dict get $north name]
        lassign [dict get $south box] sx1 -   sx2 sy2
        lassign [dict get $north box] nx1 ny1 nx2
        set gap [expr {$ny1 - $sy2}]
        if {abs($gap) > $tolerance} {
            fail "leaves $a and $b do not abut: [gap_words $gap]"
        }
        if {min($sx2, $nx2) - max($sx1, $nx1) <= $tolerance} {
            fail "leaves $a and $b do not abut: their boxes share no span in x"
        }
    }
    return
}

# COMMON CENTROID

proc ::retina::tiler::centroid {units {limit ""}} {
    variable step
    variable centroid_slack
    if {$limit eq ""} {
        set limit $step
    }
    if {![is_number $limit] || $limit < 0} {
        fail "centroid limit '$limit' is not a number of um at or above zero"
    }
    if {[catch {llength $units} count]} {
        fail "centroid: the units do not form a list of side x y weight"
    }
    if {$count == 0} {
        fail "centroid: no units"
    }

    # weighted sums by side
    set sums {}
    foreach unit $units {
        if {[catch {llength $unit} length] || $length != 4 || ![numbers [lrange $unit 1 3] 3]} {
            fail "centroid: unit '$unit' is not side x y weight"
        }
        lassign $unit side x y weight
        if {$weight <= 0} {
            fail "centroid: unit '$unit' has a weight that is not positive"
        }
        if {![dict exists $sums $side]} {
            dict set sums $side {0.0 0.0 0.0}
        }
        lassign [dict get $sums $side] sx sy sw
        dict set sums $side [list [expr {$sx + $weight * $x}] [expr {$sy + $weight * $y}] \
            [expr {$sw + $weight}]]
    }
    if {[dict size $sums] != 2} {
        fail "centroid: expected units of exactly two sides, got [dict size $sums] ([join [dict keys $sums] {, }])"
    }

    set centres {}
    dict for {side sum} $sums {
        lassign $sum sx sy sw
        dict set centres $side [list [expr {$sx / $sw}] [expr {$sy / $sw}]]
    }
    lassign [dict keys $centres] first second
    lassign [dict get $centres $first] x1 y1
    lassign [dict get $centres $second] x2 y2
    set miss [expr {max(abs($x1 - $x2), abs($y1 - $y2))}]
    if {$miss > $limit + $centroid_slack} {
        fail [format "centroid of side %s at %.3f %.3f and of side %s at %.3f %.3f differ by %.3f um" \
            $first $x1 $y1 $second $x2 $y2 $miss]
    }
    return $centres
}

# PLACEMENT

proc ::retina::tiler::arrange {tiles leaves} {
    if {[catch {llength $tiles} rows] || $rows == 0} {
        fail "tiles: expected rows of leaf names, south to north"
    }
    set index 0
    foreach row $tiles {
        incr index
        if {[catch {llength $row} count] || $count == 0} {
            fail "tiles: row $index is empty or not a list"
        }
    }
    if {[catch {dict size $leaves}]} {
        fail "the drawn leaves are not a dict of names and records"
    }

    # every tiled name drawn once, every drawn leaf tiled
    set tiled {}
    foreach row $tiles {
        foreach name $row {
            if {![dict exists $leaves $name]} {
                fail "tiles name leaf '$name', which was not drawn"
            }
            if {$name in $tiled} {
                fail "tiles name leaf '$name' twice"
            }
            lappend tiled $name
        }
    }
    dict for {name leaf} $leaves {
        if {$name ni $tiled} {
            fail "leaf '$name' was drawn but is not in tiles"
        }
        on_pitch $leaf
        if {[dict get $leaf name] ne $name} {
            fail "the record drawn as leaf '$name' is named '[dict get $leaf name]'"
        }
    }

    # rows from the origin, each on the last one's highest north edge
    set placed {}
    set base 0.0
    foreach row $tiles {
        set x 0.0
        set top $base
        set line {}
        foreach name $row {
            set leaf [dict get $leaves $name]
            lassign [dict get $leaf box] x1 y1
            set leaf [shift $leaf [expr {$x - $x1}] [expr {$base - $y1}]]
            lassign [dict get $leaf box] - - x y2
            set top [expr {max($top, $y2)}]
            lappend line $leaf
            dict set placed $name $leaf
        }
        abut_row $line
        set base $top
    }
    return $placed
}

# LIGHT SHIELD

# How a leaf takes the shield, from its record: cover (junctions under the
# whole box, the default for a leaf with rails), own (a block that carries
# its own shield), open (a photodiode) or plate NET RING CAPM (a MiM array
# with its bottom plate ring and the extent of its capm).
proc ::retina::tiler::shield_role {leaf} {
    variable tolerance
    set name [dict get $leaf name]
    if {![dict exists $leaf shield]} {
        if {[dict exists $leaf rails] && [dict size [dict get $leaf rails]] > 0} {
            return cover
        }
        fail "leaf $name has no rails and names no shield role"
    }
    set role [dict get $leaf shield]
    if {$role in {cover own open}} {
        return $role
    }
    if {[catch {llength $role} length] || $length != 4 || [lindex $role 0] ne "plate"
            || ![numbers [lindex $role 2] 4] || ![numbers [lindex $role 3] 4]} {
        fail "leaf $name: shield role '$role' is not cover, own, open or plate NET RING CAPM"
    }
    lassign [dict get $leaf box] x1 y1 x2 y2
    lassign [lindex $role 2] rx1 ry1 rx2 ry2
    lassign [lindex $role 3] cx1 cy1 cx2 cy2
    if {$rx1 < $x1 - $tolerance || $ry1 < $y1 - $tolerance || $rx2 > $x2 + $tolerance || $ry2 > $y2 + $tolerance
            || $cx1 < $rx1 - $tolerance || $cy1 < $ry1 - $tolerance || $cx2 > $rx2 + $tolerance || $cy2 > $ry2 + $tolerance} {
        fail "leaf $name: the capm must lie in the ring and the ring in the box"
    }
    return $role
}

# Metal3 rectangles of the shield on net over the placed leaves. A plate on
# the shield's net is joined to its neighbours by a frame from its ring out
# to its box. A plate on another net must hold capm.11 reach inside its box,
# so that a neighbour's shield at the box edge stays clear of its capm. A
# covered leaf lower than its row (the photoreceptor's core beside its
# photodiode) is covered on up to the lowest leaf over it, so that its
# shield meets the plate or the shield there.
proc ::retina::tiler::shield {placed net} {
    variable tolerance
    variable capm_reach
    if {[catch {dict size $placed}] || [dict size $placed] == 0} {
        fail "shield: no placed leaves"
    }
    set rectangles {}
    dict for {name leaf} $placed {
        check_record $leaf
        set role [shield_role $leaf]
        lassign [dict get $leaf box] x1 y1 x2 y2
        switch -- [lindex $role 0] {
            cover {
                lappend rectangles [list $x1 $y1 $x2 $y2]
                set above [above $placed $name]
                if {$above ne "" && $above > $y2 + $tolerance} {
                    lappend rectangles [list $x1 $y2 $x2 $above]
                }
            }
            plate {
                lassign $role - plate ring capm
                lassign $ring rx1 ry1 rx2 ry2
                if {$plate eq $net} {
                    foreach piece [list [list $x1 $y1 $x2 $ry1] [list $x1 $ry2 $x2 $y2] \
                                       [list $x1 $ry1 $rx1 $ry2] [list $rx2 $ry1 $x2 $ry2]] {
                        lassign $piece px1 py1 px2 py2
                        if {$px2 - $px1 > $tolerance && $py2 - $py1 > $tolerance} {
                            lappend rectangles $piece
                        }
                    }
                    continue
                }
                lassign $capm cx1 cy1 cx2 cy2
                foreach edge {west south east north} reach [list [expr {$cx1 - $x1}] [expr {$cy1 - $y1}] \
                                                              [expr {$x2 - $cx2}] [expr {$y2 - $cy2}]] {
                    if {$reach < $capm_reach - $tolerance} {
                        fail "leaf $name: its capm lies [show $reach] um from the $edge edge of the box, under the [show $capm_reach] um that capm.11 asks of the shield on $net"
                    }
                }
            }
        }
    }
    return $rectangles
}

# South edge of the lowest leaf over the named one that shares some of its
# span in x, or an empty string.
proc ::retina::tiler::above {placed name} {
    variable tolerance
    lassign [dict get $placed $name box] x1 - x2 y2
    set lowest ""
    dict for {other leaf} $placed {
        if {$other eq $name} continue
        lassign [dict get $leaf box] ox1 oy1 ox2
        if {$oy1 < $y2 - $tolerance || min($x2, $ox2) - max($x1, $ox1) <= $tolerance} continue
        if {$lowest eq "" || $oy1 < $lowest} {
            set lowest $oy1
        }
    }
    return $lowest
}

# The first point of the pitch grid along a rail, from its west end, where
# the metal2 pad of a shield tie keeps its spacing to every blocked metal2
# rectangle. A rail is x1 y1 x2 y2; returns x y of the tie.
proc ::retina::tiler::tie {rail blocked {pitch ""}} {
    variable tie_pad
    variable metal2_space
    variable tolerance
    if {$pitch eq ""} {
        set pitch $::retina::tiler::pitch
    }
    if {![numbers $rail 4]} {
        fail "tie: rail '$rail' is not four numbers x1 y1 x2 y2"
    }
    foreach rectangle $blocked {
        if {![numbers $rectangle 4]} {
            fail "tie: blocked metal2 '$rectangle' is not four numbers x1 y1 x2 y2"
        }
    }
    lassign $rail x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set reach [expr {$tie_pad + $metal2_space}]
    set first [expr {int(ceil(($x1 + $tie_pad + $pitch) / $pitch - 1e-6))}]
    for {set index $first} {$index * $pitch <= $x2 - $tie_pad - $pitch + $tolerance} {incr index} {
        set x [expr {$index * $pitch}]
        set free 1
        foreach rectangle $blocked {
            lassign $rectangle bx1 by1 bx2 by2
            if {$bx1 < $x + $reach - $tolerance && $bx2 > $x - $reach + $tolerance
                    && $by1 < $y + $reach - $tolerance && $by2 > $y - $reach + $tolerance} {
                set free 0
                break
            }
        }
        if {$free} {
            return [list [tidy $x] [tidy $y]]
        }
    }
    fail "tie: no point of the rail at y [show $y] from [show $x1] to [show $x2] um is clear of metal2"
}
