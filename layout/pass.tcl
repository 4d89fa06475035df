# Floorplan, left to right:
#   Cout, twenty 82 x 41 um halves in four rows, one metal5 plate on gnd and one TopMetal1 plate on vout
#   Cc, with the pass device in its vin ring and xcg above it
#   xcd, with the damping resistor's ring above it, as tall as Cout
# vout reaches Cc's top plate from the drains through a via stack beside the ring, and Cc's plate is
# joined to Cout's on TopMetal1. The channel along the top edge carries gate on metal3 and vin on metal4,
# which also takes the resistor's n ring; every port leaves at the top edge on metal4.

namespace eval pass {}

# a via area from (x0, y0) to (x1, y1), filled with cuts by Magic
proc pass::via {n x0 y0 x1 y1} {
    lay::rect $x0 $y0 $x1 $y1
    units internal
    sg13g2::via${n}_draw
    units microns
}

# A cap_cmim cell of w x l um with no lead, centred on its origin: metal5 reaches 0.6 um past the MIM
# and TopMetal1 stops 0.2 um inside it. The lead of lay::cmim would land its metal5 pad on the next plate
# of an abutted row, so each plate is led out here where it is placed.
proc pass::mim {w l} {
    set name [string map {. p} "mim_w${w}_l${l}"]
    if {[info exists lay::devpins($name)]} {return $name}
    select clear
    set top [cellname list self]
    load $name -silent
    units microns
    box 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [dict create w $w l $l guard 0 doports 0]]
    set lay::devpins($name) {}
    select top cell
    set lay::devbox($name) [lmap v [box values] {lay::grid $v}]
    load $top -silent
    return $name
}

# One straight rhigh segment of 0.5 um by l, centred on its origin. Pins R1 and R2 are the centres of the
# top and bottom heads' metal1.
# The cell's name must begin with rhigh, because scripts/rhigh_layers.py finds the bodies by it.
proc pass::rhigh {l} {
    set name [string map {. p} "rhigh_w0.5_l${l}"]
    if {[info exists lay::devpins($name)]} {return $name}
    select clear
    set top [cellname list self]
    load $name -silent
    units microns
    box 0 0 0 0
    sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] [dict create w 0.5 l $l bar 0 guard 0 vias 0 doports 1]]
    set lay::devpins($name) [list R1 [list 0 [expr {$l / 2.0 + 0.24}]] R2 [list 0 [expr {-$l / 2.0 - 0.24}]]]
    select top cell
    set lay::devbox($name) [lmap v [box values] {lay::grid $v}]
    load $top -silent
    return $name
}

proc pass::x {pin} {
    return [lindex [lay::pin $pin] 0]
}

proc pass::y {pin} {
    return [lindex [lay::pin $pin] 1]
}

# device cells
set pmos [lay::mos sg13_hv_pmos 10 1 8]
set half [pass::mim 82 41]
set ccap [pass::mim 46.2 46.2]
set dcap [pass::mim 36.5 36.5]
set gcap [pass::mim 15 15]
set segments 25
set seg [pass::rhigh 135.2]

# Cout: halves abutted, so that their metal5 plates merge and the MIMs sit 1.2 um apart
set pitchx 83.2
set pitchy 42.2
for {set row 0} {$row < 4} {incr row} {
    for {set col 0} {$col < 5} {incr col} {
        lay::place xco[expr {$col + 1 + 5 * ($row / 2)}]_[expr {$row % 2 + 1}] $half \
            [expr {$pitchx * ($col + 0.5)}] [expr {$pitchy * ($row + 0.5)}]
    }
}
set coutx [expr {5 * $pitchx}]
set couty [expr {4 * $pitchy}]
lay::fill metal6 0.8 0.8 [expr {$coutx - 0.8}] [expr {$couty - 0.8}]

# Cc, 2 um right of Cout, at the left of a slot 60.1 um wide under the pass device
set ccx0 [expr {$coutx + 2.0}]
set ccx1 [expr {$ccx0 + 60.1}]
set ccy1 47.4
lay::place xcc $ccap [expr {$ccx0 + $ccy1 / 2.0}] [expr {$ccy1 / 2.0}]

# xcd, and the resistor's ring over it
set cdx0 [expr {$ccx1 + 1.9}]
set cdx1 [expr {$cdx0 + 37.7}]
set cdy1 37.7
lay::place xcd $dcap [expr {($cdx0 + $cdx1) / 2.0}] [expr {$cdy1 / 2.0}]

# pass device, in its ring over Cc
set rx0 [expr {$ccx0 + 7.5}]
set ry0 64.8
lassign $lay::devbox($pmos) bx0 by0 bx1 by1
set px [expr {$rx0 + 1 - $bx0}]
set py [expr {$ry0 + 1 - $by0}]
lay::place xmp $pmos $px $py
set rx1 [expr {$px + $bx1 + 1}]
set ry1 [expr {$py + $by1 + 1}]
lay::ring n $rx0 $ry0 $rx1 $ry1
lay::fill nwell [expr {$rx0 - 0.82}] [expr {$ry0 - 0.82}] [expr {$rx1 + 0.82}] [expr {$ry1 + 0.82}]

# xcg, right of the ring
set cgx0 [expr {$rx1 + 2.4}]
set cgx1 [expr {$cgx0 + 16.2}]
set cgy1 80.1
lay::place xcg $gcap [expr {($cgx0 + $cgx1) / 2.0}] [expr {$cgy1 - 8.1}]

# damping resistor: segments 1.4 um apart, so that their SalBlock, pSD and EXTBlock stay apart
# They lie in an n-well on vin, so that their capacitance to the body loads the gate towards vin.
lassign $lay::devbox($seg) sx0 sy0 sx1 sy1
set pitchr 1.4
set hx0 [expr {$cdx0 + 0.3}]
set hy0 [expr {$cdy1 + 2.9}]
set sx [expr {$hx0 + 1.5 - $sx0}]
set sy [expr {$hy0 + 1.5 - $sy0}]
for {set k 1} {$k <= $segments} {incr k} {
    lay::place xrd_$k $seg [expr {$sx + $pitchr * ($k - 1)}] $sy
}
set hx1 [expr {$sx + $pitchr * ($segments - 1) + $sx1 + 1.5}]
set hy1 [expr {$sy + $sy1 + 1.5}]
lay::ring n $hx0 $hy0 $hx1 $hy1
lay::fill nwell [expr {$hx0 - 0.82}] [expr {$hy0 - 0.82}] [expr {$hx1 + 0.82}] [expr {$hy1 + 0.82}]

# the leaf's top, over Cout and the resistor's ring, and the channel's tracks under it
set ytop [expr {max($couty, $hy1) + 5.6}]
set track(gate) [expr {$ytop - 9.0}]
set track(vin) [expr {$ytop - 6.0}]

# segments in series, joined at the bottom and the top in turn, from gate at the top of the first
for {set k 1} {$k < $segments} {incr k} {
    set end [expr {$k % 2 ? "R2" : "R1"}]
    set y [pass::y xrd_$k.$end]
    lay::fill metal1 [expr {[pass::x xrd_$k.$end] - 0.23}] [expr {$y - 0.145}] \
        [expr {[pass::x xrd_[expr {$k + 1}].$end] + 0.23}] [expr {$y + 0.145}]
}

# vout: the drains down onto a metal3 bus under the ring, and a stack at its left end onto Cc's top plate
set bus [expr {$ry0 - 2.9}]
set vx [expr {$rx0 - 3.0}]
set drains {}
foreach n {0 2 4 6} {lappend drains [pass::x xmp.D$n]}
# the last drain stripe carries no label
lappend drains [expr {2 * $px - [pass::x xmp.D0]}]
foreach x $drains {
    pass::via 1 [expr {$x - 0.11}] [expr {$py - 3.5}] [expr {$x + 0.11}] [expr {$py - 0.5}]
    lay::wire metal2 $x [expr {$py - 0.5}] $x $bus 0.4
    lay::via 2 $x $bus
}
lay::wire metal3 [expr {$vx - 1}] $bus [lindex $drains end] $bus 2.0
pass::via 3 [expr {$vx - 0.8}] [expr {$bus - 0.8}] [expr {$vx + 0.8}] [expr {$bus + 0.8}]
lay::fill metal4 [expr {$vx - 1}] [expr {$bus - 1}] [expr {$vx + 1}] $ytop
pass::via 4 [expr {$vx - 0.8}] [expr {$bus - 0.8}] [expr {$vx + 0.8}] [expr {$bus + 0.8}]
lay::fill metal5 [expr {$vx - 1}] [expr {$bus - 1.2}] [expr {$vx + 1}] [expr {$bus + 1.2}]
lay::via 5 $vx $bus 0.7
lay::fill metal6 [expr {$vx - 1}] [expr {$ccy1 - 1.1}] [expr {$vx + 1}] [expr {$bus + 0.7}]
# Cc's top plate joined to Cout's across the gap
lay::fill metal6 [expr {$coutx - 1.0}] 1.0 [expr {$ccx0 + 1.0}] [expr {$ccy1 - 1.1}]
lay::portlabel vout metal4 $vx [expr {$ytop - 0.5}]

# vin: the sources up onto the ring, the ring up to the vin track, xcg's and xcd's bottom plates
foreach n {1 3 5 7} {
    set x [pass::x xmp.S$n]
    pass::via 1 [expr {$x - 0.11}] [expr {$py + 0.5}] [expr {$x + 0.11}] [expr {$py + 3.5}]
    lay::wire metal2 $x [expr {$py + 0.5}] $x $ry1 0.4
    lay::via 1 $x $ry1
}
set x [expr {$rx1 - 1.3}]
foreach n {1 2 3} {pass::via $n [expr {$x - 0.8}] [expr {$ry1 - 0.11}] [expr {$x + 0.8}] [expr {$ry1 + 0.11}]}
lay::fill metal4 [expr {$x - 1}] [expr {$ry1 - 0.2}] [expr {$x + 1}] $track(vin)
set vinx [expr {$cdx1 - 1.0}]
lay::wire metal4 $x $track(vin) $vinx $track(vin) 2.0
lay::fill metal4 [expr {$vinx - 1}] 1.0 [expr {$vinx + 1}] $ytop
pass::via 4 [expr {$cdx1 - 0.45}] 1.0 [expr {$cdx1 - 0.15}] [expr {$cdy1 - 1.0}]
set x [expr {$cgx1 - 0.3}]
pass::via 4 [expr {$x - 0.15}] [expr {$cgy1 - 15.2}] [expr {$x + 0.15}] [expr {$cgy1 - 1.0}]
lay::fill metal4 [expr {$x - 1}] [expr {$cgy1 - 15.3}] [expr {$x + 1}] $track(vin)
lay::portlabel vin metal4 $vinx [expr {$ytop - 0.5}]
lay::stack [expr {($hx0 + $hx1) / 2.0}] $hy1 1 4

# gate: the gate contacts on one bar, up to the gate track, xcg's top plate and the first segment
# The bar runs from the contacts' lower edge upwards, because a via1 centred on a contact would bring
# its metal1 within 0.18 um of the stripes.
set g [expr {$py + [lindex [dict get $lay::devpins($pmos) G0] 1]}]
lay::fill metal1 [expr {[pass::x xmp.G0] - 0.48}] [expr {$g - 0.085}] [expr {[pass::x xmp.G7] + 0.48}] [expr {$g + 0.235}]
set gx [pass::x xmp.G3]
lay::via 1 $gx [expr {$g + 0.08}]
lay::wire metal2 $gx [expr {$g + 0.08}] $gx $track(gate)
lay::via 2 $gx $track(gate)
lay::via 3 $gx $track(gate)
lay::fill metal4 [expr {$gx - 0.6}] [expr {$track(gate) - 0.6}] [expr {$gx + 0.6}] $ytop
set x [pass::x xrd_1.R1]
lay::via 1 $x [pass::y xrd_1.R1]
lay::wire metal2 $x [pass::y xrd_1.R1] $x $track(gate)
lay::via 2 $x $track(gate)
lay::wire metal3 $gx $track(gate) $x $track(gate) 0.6
set x [expr {($cgx0 + $cgx1) / 2.0}]
lay::fill metal6 [expr {$x - 1}] [expr {$cgy1 - 1.0}] [expr {$x + 1}] [expr {$track(gate) + 0.7}]
lay::via 5 $x $track(gate) 0.7
lay::fill metal5 [expr {$x - 0.6}] [expr {$track(gate) - 0.6}] [expr {$x + 0.6}] [expr {$track(gate) + 0.6}]
lay::via 4 $x $track(gate)
lay::via 3 $x $track(gate)
lay::fill metal4 [expr {$x - 0.3}] [expr {$track(gate) - 0.3}] [expr {$x + 0.3}] [expr {$track(gate) + 0.3}]
lay::portlabel gate metal4 $gx [expr {$ytop - 0.5}]

# gd: from the last segment's bottom head down through the ring, left, and onto xcd's top plate
set x [pass::x xrd_$segments.R2]
set y [pass::y xrd_$segments.R2]
set gdx [expr {$x - 3.0}]
set gdy [expr {$cdy1 + 1.6}]
lay::via 1 $x $y
lay::wire metal2 $x $y $x $gdy
lay::wire metal2 $x $gdy $gdx $gdy
lay::stack $gdx $gdy 2 5
lay::fill metal5 [expr {$gdx - 0.6}] [expr {$gdy - 0.6}] [expr {$gdx + 0.6}] [expr {$gdy + 0.6}]
lay::via 5 $gdx $gdy 0.7
lay::fill metal6 [expr {$gdx - 1}] [expr {$cdy1 - 1.7}] [expr {$gdx + 1}] [expr {$gdy + 0.7}]

# casc: Cc's bottom plate at its top left corner
set x [expr {$ccx0 + 0.7}]
pass::via 4 [expr {$ccx0 + 0.1}] [expr {$ccy1 - 0.46}] [expr {$ccx0 + 1.3}] [expr {$ccy1 - 0.14}]
lay::fill metal4 [expr {$x - 0.6}] [expr {$ccy1 - 0.5}] [expr {$x + 0.6}] $ytop
lay::portlabel casc metal4 $x [expr {$ytop - 0.5}]

# gnd: Cout's plate at its top left corner
pass::via 4 0.2 [expr {$couty - 0.45}] 2.0 [expr {$couty - 0.15}]
lay::fill metal4 0 [expr {$couty - 0.5}] 2.0 $ytop
lay::portlabel gnd metal4 1.0 [expr {$ytop - 0.5}]
