# The regulator's six leaf cells, drawn from the kit's Magic device generators and wired by hand
# (layout/lib.tcl holds the drawing helpers; each leaf is one file), and last the top cell regulator,
# which places them. `make layout` runs it once from build/layout. It writes CELL.gds for each and prints
# its size; any error ends Magic with exit status 1.
drc off
if {[catch {
    source ../../layout/lib.tcl
    # LEAVES in the environment draws fewer, while one leaf is worked on
    set leaves {ref startup ea divider pass limiter}
    if {[info exists ::env(LEAVES)]} {set leaves $::env(LEAVES)}
    set keep [concat [info globals] keep leaf name]
    foreach leaf $leaves {
        # a leaf's own globals go before the next leaf, which may use the same names otherwise
        foreach name [info globals] {
            if {$name ni $keep} {unset ::$name}
        }
        array unset lay::pins
        load $leaf -silent
        units microns
        source ../../layout/$leaf.tcl
        select top cell
        puts "$leaf: [box width] x [box height] um"
        gds write $leaf.gds
    }
} err]} {
    puts stderr "layout: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
