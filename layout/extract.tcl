# Flat device extraction of a built cell, for the junction areas that the
# predictions take from the drawn layout. Run by Magic from the project root.

set cell [expr {[info exists ::env(RETINA_CELL)] ? $::env(RETINA_CELL) : "ota"}]
set build [expr {[info exists ::env(RETINA_BUILD)] ? $::env(RETINA_BUILD) : "build"}]

proc extract_cell {cell build} {
    set gds [file normalize [file join $build gds $cell.gds]]
    set folder [file normalize [file join $build junctions]]
    if {![file readable $gds]} {
        return -code error "$gds: no layout to extract"
    }
    file mkdir $folder
    file delete [file join $folder $cell.ext]

    drc off
    gds read $gds
    if {[cellname list exists $cell] eq 0} {
        return -code error "$gds holds no cell $cell"
    }
    load $cell
    select top cell
    expand

    # flattened first, so that a net through several leaves is one node
    flatten ${cell}_flat
    load ${cell}_flat
    extract path $folder
    extract no resistance
    extract all
    file rename -force [file join $folder ${cell}_flat.ext] [file join $folder $cell.ext]
    puts "$cell: extracted into [file join $folder $cell.ext]"
}

if {[catch {extract_cell $cell $build} message]} {
    puts stderr "extract: $message"
    exit 1
}
exit 0
