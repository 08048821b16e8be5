if {[info commands ::retina::layout::rect] eq ""} {
    source [file join [file dirname [info script]] draw.tcl]
}

namespace eval ::retina::layout {
    variable mim_space 0.84         ;# capm to capm on one bottom plate (capm.2a)
    variable mim_inset 0.2          ;# capm edge to mimcc edge, as the kit generator draws it
    variable mim_keepout 0.72       ;# bottom plate beyond the outer capm edges
    variable mim_pin 0.5            ;# width of the top plate pins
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
# current cell. The keep-out ring starts at 0 0. Returns the top plate pins,
# the bottom plate pins and the ring. Note that unrelated metal3 must stay
# 1.34 um from the capm (capm.11), which is 0.62 um beyond the ring.
proc ::retina::layout::mim_array {unit count columns} {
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
        set x [snap [expr {$margin + ($index % $columns) * $pitch}]]
        set y [snap [expr {$margin + ($index / $columns) * $pitch}]]
        getcell $unit child 0 0 parent $x $y
        identify ${unit}_$index
    }
    select clear

    # BOTTOM PLATE

    # The ring is painted as a frame and the empty tiles of a short last row
    # are filled, to keep parent metal3 off the units' capm.
    set bottom [list \
        [rect m3 0 0 $width $margin] \
        [rect m3 0 [expr {$height - $margin}] $width $height] \
        [rect m3 0 $margin $margin [expr {$height - $margin}]] \
        [rect m3 [expr {$width - $margin}] $margin $width [expr {$height - $margin}]]]
    for {set index $count} {$index < $rows * $columns} {incr index} {
        set x [expr {$margin + ($index % $columns) * $pitch}]
        set y [expr {$margin + ($index / $columns) * $pitch}]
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
    foreach {index y1 y2} [list $south 0 [expr {$margin + $edge}] \
                               $north [expr {$height - $margin - $edge}] $height] {
        set x [expr {$margin + ($index % $columns + 0.5) * $pitch}]
        lappend top [rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
    }

    dict create top $top bottom $bottom ring [list 0.000 0.000 $width $height] \
        pitch $pitch columns $columns rows $rows
}
