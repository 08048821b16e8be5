if {[info commands ::retina::layout::grid_up] eq ""} {
    source [file join [file dirname [info script]] dense.tcl]
}

namespace eval ::retina::layout {
    variable mim_space 0.84         ;# capm to capm on one bottom plate (capm.2a)
    variable mim_inset 0.2          ;# capm edge to mimcc edge, as the kit generator draws it
    variable mim_keepout 0.72       ;# bottom plate beyond the outer capm edges
    variable mim_pin 0.5            ;# width of the top plate pins
    variable climb_half 0.25        ;# half side of a climb's metal3 and metal4 pads
    variable climb_margin 0.62      ;# a climb's pads to the edges of its array's box
}

# MIM CAPACITOR

# One unit on a tile of side plus one capm space, lower left corner at 0 0.
# Metal3 and metal4 both fill the tile, so abutted units share one bottom
# plate and one top plate.
proc ::retina::layout::mim_unit {name side} {
    variable mim_space
    variable mim_inset

    set side [snap $side]
    set pitch [snap [expr {$side + $mim_space}]]
    set edge [snap [expr {$mim_space / 2.0}]]
    set caller [cellname list self]

    load $name
    forget $name
    select top cell
    erase *
    select clear

    rect m3 0 0 $pitch $pitch
    rect mimcap $edge $edge [expr {$edge + $side}] [expr {$edge + $side}]
    rect mimcc [expr {$edge + $mim_inset}] [expr {$edge + $mim_inset}] \
        [expr {$edge + $side - $mim_inset}] [expr {$edge + $side - $mim_inset}]

    # The top plate fills the tile. Narrow metal4 straps across the capm gap
    # fail met4.5a, because the 0.4 um halos of the two wide plates leave
    # only 0.04 um between them on the strap.
    rect m4 0 0 $pitch $pitch

    if {$caller ne "" && $caller ne $name} {
        load $caller
    }
    return $name
}

# Places count units row by row from the south, columns to a row, in the
# current cell. The keep-out ring starts at x0 y0. Returns the top plate
# pins, the bottom plate pins and the ring. Note that unrelated metal3 must
# stay 1.34 um from the capm (capm.11), which is 0.62 um beyond the ring.
proc ::retina::layout::mim_array {unit count columns {x0 0} {y0 0}} {
    variable mim_space
    variable mim_keepout
    variable mim_pin

    if {$count < 1} {
        return -code error "mim_array: count must be at least 1, got $count"
    }
    if {$columns < 1} {
        set columns [expr {int(ceil(sqrt($count)))}]
    }
    set columns [expr {min($columns, $count)}]
    set rows [expr {($count + $columns - 1) / $columns}]

    # the unit tile sets the pitch
    box values 0 0 0 0
    getcell $unit child 0 0 parent 0 0
    lassign [box values] x1 y1 x2 y2
    delete
    set pitch [snap [expr {$x2 - $x1}]]
    if {abs(($y2 - $y1) - $pitch) > 0.001} {
        return -code error "mim_array: unit $unit is not square ([expr {$x2 - $x1}] x [expr {$y2 - $y1}])"
    }
    set margin [snap [expr {$mim_keepout - $mim_space / 2.0}]]
    set width [snap [expr {2 * $margin + $columns * $pitch}]]
    set height [snap [expr {2 * $margin + $rows * $pitch}]]

    # UNITS

    for {set index 0} {$index < $count} {incr index} {
        set x [snap [expr {$x0 + $margin + ($index % $columns) * $pitch}]]
        set y [snap [expr {$y0 + $margin + ($index / $columns) * $pitch}]]
        getcell $unit child 0 0 parent $x $y
        identify ${unit}_$index
    }
    select clear

    # BOTTOM PLATE

    # The ring is painted as a frame and the empty tiles of a short last row
    # are filled, to keep parent metal3 off the units' capm.
    set x1 $x0
    set y1 $y0
    set x2 [expr {$x0 + $width}]
    set y2 [expr {$y0 + $height}]
    set bottom [list \
        [rect m3 $x1 $y1 $x2 [expr {$y1 + $margin}]] \
        [rect m3 $x1 [expr {$y2 - $margin}] $x2 $y2] \
        [rect m3 $x1 [expr {$y1 + $margin}] [expr {$x1 + $margin}] [expr {$y2 - $margin}]] \
        [rect m3 [expr {$x2 - $margin}] [expr {$y1 + $margin}] $x2 [expr {$y2 - $margin}]]]
    for {set index $count} {$index < $rows * $columns} {incr index} {
        set x [expr {$x0 + $margin + ($index % $columns) * $pitch}]
        set y [expr {$y0 + $margin + ($index / $columns) * $pitch}]
        rect m3 $x $y [expr {$x + $pitch}] [expr {$y + $pitch}]
    }

    # TOP PLATE

    # Units join on metal4 by abutment. The pins run from a middle unit of
    # the first and last rows out to the ring edge, so a route can meet them
    # without entering the ring.
    set half [expr {$mim_pin / 2.0}]
    set edge [expr {$mim_space / 2.0}]
    set south [expr {min($columns / 2, $count - 1)}]
    set north [expr {min(($rows - 1) * $columns + $columns / 2, $count - 1)}]
    set top {}
    foreach {index low high} [list $south $y1 [expr {$y1 + $margin + $edge}] \
                                  $north [expr {$y2 - $margin - $edge}] $y2] {
        set x [expr {$x0 + $margin + ($index % $columns + 0.5) * $pitch}]
        lappend top [rect m4 [expr {$x - $half}] $low [expr {$x + $half}] $high]
    }

    dict create top $top bottom $bottom ring [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]] \
        pitch $pitch columns $columns rows $rows
}

# ARRAY ON ITS OWN PLATE

# An array whose bottom plate is on another net than its neighbours', in
# the current cell: capm.11 reach from the capm to every edge of the box,
# a climb from metal2 to the top plate at top_x on the south edge, and a
# via2 onto the bottom plate ring at bottom_x. Both pins stand on the grid
# line over the south edge by the climb's margin. The climb keeps that
# margin from the box on every side, which holds capm.11 from the capm of
# a neighbouring array whose ring lies 0.72 um inside its own box, and the
# wide metal3 spacing from a neighbour's shield. Returns the box, the pins
# {top_x y bottom_x y}, the ring, the capm and the metal4 from the climb
# over the first row of the top plate.
proc ::retina::layout::mim_island {unit count columns top_x bottom_x} {
    variable mim_keepout
    variable mim_space
    variable climb_half
    variable climb_margin
    set reach $::retina::tiler::capm_reach

    set ring_margin [expr {$reach - $mim_keepout}]
    set y_pin [grid_up [expr {$climb_margin + $climb_half}]]
    if {$top_x - $climb_half < $climb_margin - 1e-6} {
        return -code error "mim_island: a climb at x [::retina::tiler::show $top_x] lies within [::retina::tiler::show $climb_margin] um of the west edge"
    }
    set rx [snap [expr {max($ring_margin, $top_x + $climb_half + $reach - $mim_keepout)}]]
    set ry [snap $ring_margin]
    set array [mim_array $unit $count $columns $rx $ry]
    lassign [dict get $array ring] x1 y1 x2 y2
    set capm [list [expr {$x1 + $mim_keepout}] [expr {$y1 + $mim_keepout}] [expr {$x2 - $mim_keepout}] [expr {$y2 - $mim_keepout}]]
    lassign $capm cx1 cy1 cx2 cy2
    set box [leaf_box 0 0 [expr {$cx2 + $reach}] [expr {$cy2 + $reach}]]

    # climb: via2 and via3 on one point, and the top plate over to it on
    # metal4 as wide as the climb's pad
    if {$y_pin + $climb_half > $cy1 - 0.1} {
        return -code error "mim_island: the climb at y [::retina::tiler::show $y_pin] reaches the capm"
    }
    foreach {cut lower upper size} {via2 m2 m3 0.14 via3 m3 m4 0.16} {
        rect $lower [expr {$top_x - $climb_half}] [expr {$y_pin - $climb_half}] [expr {$top_x + $climb_half}] [expr {$y_pin + $climb_half}]
        rect $upper [expr {$top_x - $climb_half}] [expr {$y_pin - $climb_half}] [expr {$top_x + $climb_half}] [expr {$y_pin + $climb_half}]
        rect $cut [expr {$top_x - $size}] [expr {$y_pin - $size}] [expr {$top_x + $size}] [expr {$y_pin + $size}]
    }
    set tile_y1 [expr {$y1 + $mim_keepout - $mim_space / 2.0}]
    set plate [rect m4 [expr {$top_x - $climb_half}] [expr {$y_pin - $climb_half}] [expr {$cx1 + 0.5}] [expr {$tile_y1 + [dict get $array pitch]}]]

    # bottom plate: a via2 in the ring, 0.1 um or more from the capm
    # (capm.8), the pin's pad under it
    set y_via [expr {$y1 + $mim_keepout / 2.0}]
    if {$bottom_x - 0.2 < $x1 || $bottom_x + 0.2 > $x2 || abs($bottom_x - $top_x) < 2 * $climb_half + 0.14 + 0.18} {
        return -code error "mim_island: the bottom plate pin at x [::retina::tiler::show $bottom_x] is off the ring or at the climb"
    }
    rect m2 [expr {$bottom_x - 0.2}] [expr {min($y_via, $y_pin) - 0.2}] [expr {$bottom_x + 0.2}] [expr {max($y_via, $y_pin) + 0.2}]
    rect m3 [expr {$bottom_x - 0.2}] [expr {$y_via - 0.2}] [expr {$bottom_x + 0.2}] [expr {$y_via + 0.2}]
    rect via2 [expr {$bottom_x - 0.14}] [expr {$y_via - 0.14}] [expr {$bottom_x + 0.14}] [expr {$y_via + 0.14}]

    dict create box $box pins [list $top_x $y_pin $bottom_x $y_pin] ring [list $x1 $y1 $x2 $y2] capm $capm \
        plate [lrange $plate 1 4]
}
