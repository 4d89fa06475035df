# Drawing helpers for the core's leaf cells, over the kit's Magic generators.
#
# Each device size is drawn once, by the kit's sg13g2::*_draw, into a cell of its own; the leaf cells
# place those cells and wire them. Coordinates are microns. Layers:
#   metal1  inside the devices, the guard rings and the rails
#   metal2  vertical drops from a device pin to a channel
#   metal3  horizontal tracks in the channels between rows
#   metal4  vertical straps between channels, and the ports
# Nothing here chooses a path: every drop, track and strap is written in the leaf's file.

namespace eval lay {
    variable pins           ;# pins(INST.LABEL) = {x y}, in the leaf cell
    variable devpins        ;# devpins(CELL) = {LABEL {x y} ...}, in the device cell
    variable devbox         ;# devbox(CELL) = {x0 y0 x1 y1}, the device cell's extent
    variable wm 0.3         ;# metal2 to metal4 wire width
}

# on the 5 nm grid
proc lay::grid {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

# write a box in microns
proc lay::rect {x0 y0 x1 y1} {
    box [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
}

proc lay::fill {layer x0 y0 x1 y1} {
    lay::rect $x0 $y0 $x1 $y1
    paint $layer
}

# A MOS device cell from the generator, with no guard ring and no vias: one cell for each size.
# w is one finger's width. Its pins are the generator's labels (D S G for one finger, D0 S1 G0 ... for
# more), which may sit 5 nm off a strip's centre; the generator labels neither the bottom gate contact
# nor the last stripe of several fingers. extra holds more of the generator's parameters (botc 0).
proc lay::mos {type w l {nf 1} {extra {}}} {
    variable devpins
    variable devbox
    set name [string map {. p} "${type}_w${w}_l${l}_f${nf}[join [concat {""} $extra] _]"]
    if {[info exists devpins($name)]} {return $name}
    # with a placed device still selected, 'cellname list self' would name that device
    select clear
    set top [cellname list self]
    load $name -silent
    units microns
    box 0 0 0 0
    set p [dict merge [sg13g2::${type}_defaults] \
        [dict create w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 doports 1] $extra]
    sg13g2::${type}_draw $p
    select top cell
    select area label
    set found {}
    foreach lab [lindex [what -list] 1] {
        set n [lindex $lab 0]
        findlabel $n
        set b [box values]
        set x [lay::grid [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]]
        set y [lay::grid [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
        lappend found $n [list $x $y]
    }
    set devpins($name) $found
    select top cell
    set devbox($name) [lmap v [box values] {lay::grid $v}]
    select clear
    load $top -silent
    return $name
}

# A cap_cmim cell of w x l um, guard 0 (guard 1 would make it a cap_rfcmim). Pins: top (metal6 plate)
# and bot (metal5 plate), at the centre.
proc lay::cmim {w l} {
    variable devpins
    variable devbox
    set name [string map {. p} "cmim_w${w}_l${l}"]
    if {[info exists devpins($name)]} {return $name}
    # with a placed device still selected, 'cellname list self' would name that device
    select clear
    set top [cellname list self]
    load $name -silent
    units microns
    box 0 0 0 0
    set p [dict merge [sg13g2::cap_cmim_defaults] [dict create w $w l $l guard 0 doports 0]]
    sg13g2::cap_cmim_draw $p
    # bot: via4 on the bottom plate's margin, left; top: the top plate led out on metal6 to the right,
    # down through via5 and via4 beside the cap
    set devpins($name) [list bot [list [expr {-$w / 2.0 - 0.3}] 0] top [list [expr {$w / 2.0 + 2.0}] 0]]
    lay::fill metal6 0 -0.85 [expr {$w / 2.0 + 2.85}] 0.85
    lay::via 5 [expr {$w / 2.0 + 2.0}] 0 0.7
    lay::fill metal5 [expr {$w / 2.0 + 1.5}] -0.5 [expr {$w / 2.0 + 2.5}] 0.5
    lay::via 4 [expr {$w / 2.0 + 2.0}] 0
    lay::via 4 [expr {-$w / 2.0 - 0.3}] 0
    select top cell
    set devbox($name) [lmap v [box values] {lay::grid $v}]
    load $top -silent
    return $name
}

# Place a device cell with its origin at (x, y) and remember its pins as INST.LABEL.
proc lay::place {inst cell x y} {
    variable pins
    variable devpins
    lay::rect $x $y $x $y
    getcell $cell child 0 0
    identify $inst
    foreach {n xy} $devpins($cell) {
        set pins($inst.$n) [list [expr {$x + [lindex $xy 0]}] [expr {$y + [lindex $xy 1]}]]
    }
}

proc lay::pin {name} {
    variable pins
    if {![info exists pins($name)]} {error "no pin $name"}
    return $pins($name)
}

# Vias, centred on (x, y), with the kit's via procedures' metal enclosures.
proc lay::via {n x y {s 0.22}} {
    set h [expr {$s / 2.0}]
    lay::rect [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    # the kit's via procedures read the box in internal units
    units internal
    sg13g2::via${n}_draw
    units microns
}

# A stack of vias from metal a to metal b at (x, y), each level with a pad of the least metal area.
proc lay::stack {x y a b} {
    for {set n $a} {$n < $b} {incr n} {
        lay::via $n $x $y
        if {$n > $a} {lay::fill metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
    }
}

# A straight wire on one metal from (x0, y0) to (x1, y1), either horizontal or vertical.
proc lay::wire {layer x0 y0 x1 y1 {w ""}} {
    variable wm
    if {$w eq ""} {set w $wm}
    set h [expr {$w / 2.0}]
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    if {$x0 == $x1} {
        lay::fill $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    } elseif {$y0 == $y1} {
        lay::fill $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    } else {
        error "wire $layer from ($x0 $y0) to ($x1 $y1) is not straight"
    }
}

# From a pin, up through via1 to metal2, along metal2 to y, and through via2 onto a metal3 track.
# dx moves the drop along a pin that is a long strip (a gate contact).
proc lay::drop {pin y {dx 0}} {
    lassign [lay::pin $pin] x y0
    set x [expr {$x + $dx}]
    lay::via 1 $x $y0
    lay::wire metal2 $x $y0 $x $y
    lay::via 2 $x $y
}

# A horizontal metal3 track at y from x0 to x1.
proc lay::track {y x0 x1} {
    lay::wire metal3 $x0 $y $x1 $y
}

# A vertical metal4 strap at x from y0 to y1, with via3 onto the metal3 tracks at the listed heights.
proc lay::strap {x y0 y1 args} {
    lay::wire metal4 $x $y0 $x $y1
    foreach y $args {lay::via 3 $x $y}
}

# A guard ring of substrate taps (kind p) or of well taps in an n-well (kind n) whose contact line
# runs through (x0, y0) and (x1, y1), drawn by the kit's guard-ring procedure.
proc lay::ring {kind x0 y0 x1 y1} {
    set gw [expr {$x1 - $x0}]
    set gh [expr {$y1 - $y0}]
    if {$kind eq "p"} {
        set p [dict merge $sg13g2::ruleset [dict create plus_diff_type hvpsd plus_contact_type hvpsc \
            sub_type psub guard_sub_type psub full_metal 1 diff_width 0.4]]
    } else {
        set p [dict merge $sg13g2::ruleset [dict create plus_diff_type hvnsd plus_contact_type hvnsc \
            sub_type nwell guard_sub_type nwell guard_sub_surround 0.62 full_metal 1 diff_width 0.4]]
    }
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    lay::rect $cx $cy $cx $cy
    sg13g2::guard_ring $gw $gh $p
}

# A port label on a drawn shape of the leaf's own (top) cell.
proc lay::portlabel {name layer x y} {
    lay::rect $x $y $x $y
    label $name c $layer
    port make
}

# A drawn leaf as a cell to place: its port labels become its pins, as lay::mos does for a device.
proc lay::leaf {name} {
    variable devpins
    variable devbox
    select clear
    set top [cellname list self]
    load $name -silent
    units microns
    select top cell
    set devbox($name) [lmap v [box values] {lay::grid $v}]
    select area label
    set found {}
    foreach lab [lindex [what -list] 1] {
        set n [lindex $lab 0]
        if {[dict exists $found $n]} {continue}
        findlabel $n
        set b [box values]
        set x [lay::grid [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]]
        set y [lay::grid [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
        dict set found $n [list $x $y]
    }
    set devpins($name) $found
    select clear
    load $top -silent
    return $name
}
