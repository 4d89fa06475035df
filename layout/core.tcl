# The core's leaf cells ref, startup and ea, drawn from the kit's Magic device generators and wired by
# hand (layout/lib.tcl holds the drawing helpers; each leaf is one file). `make layout` runs it from
# build/layout once for each leaf, so the leaves' variables stay apart. It writes LEAF.gds and prints
# the leaf's size; any error ends Magic with exit status 1.
drc off
if {[catch {
    source ../../layout/lib.tcl
    # LEAVES in the environment draws fewer, while one leaf is worked on
    set leaves {ref startup ea}
    if {[info exists ::env(LEAVES)]} {set leaves $::env(LEAVES)}
    foreach leaf $leaves {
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
