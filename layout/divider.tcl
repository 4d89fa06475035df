# floorplan, bottom to top
#   p ring (gnd): the diode stack as D m1 m2 m3 m3 m2 m1 D, each unit in an n-well ring of its own
#     on its source; xcf and xcn to the right of the ring, turned so that their taps face channel 1
#   channel 1
#   cap row two, every unit turned half a turn: c3 c2 c1 D
#   channel 2
#   cap row one: D c1 c2 c3
# Every cap unit has both taps on the edge that faces its channel. The channels are joined by straps
# in the gaps of row two and one strap under a c3 bottom plate. The ports sit on the left edge.

namespace eval divider {
    variable reach      ;# reach(CHANNEL,NET) = x of every tap on that track
}

# A cap_cmim cell of w x w um, guard 0, with both taps below the plates: bot is a via4 on the bottom
# plate's lower margin at x = -a, top is the top plate led down on metal6 past the bottom plate and
# through via5 and via4 at x = b.
proc divider::cmim {w a b} {
    set name [string map {. p} "cmim_w${w}_l${w}_edge"]
    if {[info exists lay::devpins($name)]} {return $name}
    # with a placed device still selected, 'cellname list self' would name that device
    select clear
    set top [cellname list self]
    load $name -silent
    units microns
    box 0 0 0 0
    set p [dict merge [sg13g2::cap_cmim_defaults] [dict create w $w l $w guard 0 doports 0]]
    sg13g2::cap_cmim_draw $p
    set edge [expr {-$w / 2.0}]
    lay::fill metal6 [expr {$b - 0.85}] [expr {$edge - 2.85}] [expr {$b + 0.85}] 0
    lay::via 5 $b [expr {$edge - 2.0}] 0.7
    lay::fill metal5 [expr {$b - 0.5}] [expr {$edge - 2.5}] [expr {$b + 0.5}] [expr {$edge - 1.5}]
    lay::via 4 $b [expr {$edge - 2.0}]
    lay::via 4 [expr {-$a}] [expr {$edge - 0.3}]
    set lay::devpins($name) [list bot [list [expr {-$a}] [expr {$edge - 0.3}]] \
        top [list $b [expr {$edge - 2.0}]]]
    select top cell
    set lay::devbox($name) [lmap v [box values] {lay::grid $v}]
    load $top -silent
    return $name
}

# a device cell turned half a turn about its origin, placed at (x, y)
proc divider::turned {inst cell x y} {
    lay::rect $x $y $x $y
    getcell $cell 180 child 0 0
    identify $inst
    foreach {n xy} $lay::devpins($cell) {
        set lay::pins($inst.$n) [list [expr {$x - [lindex $xy 0]}] [expr {$y - [lindex $xy 1]}]]
    }
}

# a unit centred on (x, y) in an n-well ring whose lines lie hx and hy from the centre
proc divider::unit {inst cell x y hx hy} {
    lay::place $inst $cell $x $y
    set x0 [expr {$x - $hx}]
    set y0 [expr {$y - $hy}]
    set x1 [expr {$x + $hx}]
    set y1 [expr {$y + $hy}]
    lay::ring n $x0 $y0 $x1 $y1
    lay::fill nwell [expr {$x0 - 0.82}] [expr {$y0 - 0.82}] [expr {$x1 + 0.82}] [expr {$y1 + 0.82}]
}

# metal1 from the drain strip onto the top gate contact
proc divider::diode {inst} {
    lassign [lay::pin $inst.D] x y
    lassign [lay::pin $inst.G] - g
    lay::fill metal1 [expr {$x - 0.12}] $y [expr {$x + 0.3}] [expr {$g + 0.08}]
}

# metal1 from a diffusion strip sideways onto the ring line at x
proc divider::tie {pin x} {
    lassign [lay::pin $pin] xp y
    lay::fill metal1 $xp [expr {$y - 0.15}] $x [expr {$y + 0.15}]
}

proc divider::x {pin} {
    return [lindex [lay::pin $pin] 0]
}

# via1 at (x, y0) on a ring line or a strip, metal2 up to a track
proc divider::riser {channel net x y0} {
    variable reach
    upvar #0 $channel track
    lay::via 1 $x $y0
    lay::wire metal2 $x $y0 $x $track($net)
    lay::via 2 $x $track($net)
    lappend reach($channel,$net) $x
}

# a metal4 stub from a cap tap to its track
proc divider::tap {channel net pin} {
    variable reach
    upvar #0 $channel track
    lassign [lay::pin $pin] x y
    lay::strap $x $y $track($net) $track($net)
    # a tap level with its track would leave too little metal4
    lay::fill metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lappend reach($channel,$net) $x
}

# a metal4 strap from a track of channel 1 to the same net's track of channel 2
proc divider::link {net x} {
    variable reach
    lay::strap $x $::ch1($net) $::ch2($net) $::ch1($net) $::ch2($net)
    lappend reach(ch1,$net) $x
    lappend reach(ch2,$net) $x
}

# each track over all its taps
proc divider::tracks {channel} {
    variable reach
    upvar #0 $channel track
    foreach net {gnd n1 fb top} {
        set xs $reach($channel,$net)
        lay::track $track($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# a metal3 port pad, 1.2 um square, on a track's left end at the leaf's edge
proc divider::port {name channel} {
    variable reach
    upvar #0 $channel track
    lay::fill metal3 0 [expr {$track($name) - 0.6}] 1.2 [expr {$track($name) + 0.6}]
    lay::portlabel $name metal3 0.6 $track($name)
    lappend reach($channel,$name) 0.6
}

# device cells
set punit [lay::mos sg13_hv_pmos 5 1]
set cunit [divider::cmim 29.7 10.0 7.0]
set fcap [divider::cmim 12.9 3.0 3.0]
set ncap [divider::cmim 3.6 1.0 0.75]

# diode stack: ring lines of a unit 0.3 um outside its cell, wells 2 um apart
lassign $lay::devbox($punit) bx0 by0 bx1 by1
set hx [expr {$bx1 + 0.3}]
set hy [expr {$by1 + 0.3}]
set pitch [expr {2 * $hx + 2 * 0.82 + 2.0}]
set px0 1.0
set py0 0.0
set ux0 [expr {$px0 + 1.82 + $hx}]
set uy [expr {$py0 + 1.82 + $hy}]
set units {dm0 xm1_0 xm2_0 xm3_0 xm3_1 xm2_1 xm1_1 dm1}
set ytop [expr {$uy + $hy}]
set px1 [expr {$ux0 + ([llength $units] - 1) * $pitch + $hx + 1.82}]
set py1 [expr {$ytop + 1.82}]
# The p ring paints substrate over all it encloses, so it goes down before the wells.
lay::ring p $px0 $py0 $px1 $py1
set k 0
foreach inst $units {
    set ux($inst) [expr {$ux0 + $k * $pitch}]
    divider::unit $inst $punit $ux($inst) $uy $hx $hy
    incr k
}

# channel heights
set y $py1
foreach net {gnd n1 fb top} {set ch1($net) [set y [lay::grid [expr {$y + 0.8}]]]}
set half [expr {29.7 / 2.0 + 0.6}]
set low [expr {$ch1(top) + 0.8 + $half}]
set y [expr {$low + $half - 0.4}]
foreach net {gnd n1 fb top} {set ch2($net) [set y [lay::grid [expr {$y + 0.8}]]]}
set high [expr {$y + 0.8 + $half}]

# compensation caps beside the stack, their leads 1.7 um under the top plates of row two
set left [expr {$px1 + 1.0}]
set ceiling [expr {$low - 29.7 / 2.0 + 0.2 - 1.7 - 2.25}]
foreach {inst cell} [list xcf $fcap xcn $ncap] {
    lassign $lay::devbox($cell) bx0 - bx1 by1
    set x [expr {$left - $bx0}]
    divider::turned $inst $cell $x [expr {$ceiling - $by1}]
    set left [expr {$x + $bx1 + 1.0}]
}

# cap array, common centroid about the middle of the two rows, 1 um between bottom plates
set cpitch [expr {2 * $half + 1.0}]
set cx0 [expr {1.0 + $half}]
set k 0
foreach upper {dc0 xc1_0 xc2_0 xc3_0} lower {xc3_1 xc2_1 xc1_1 dc1} {
    set x [expr {$cx0 + $k * $cpitch}]
    lay::place $upper $cunit $x $high
    divider::turned $lower $cunit $x $low
    incr k
}

# stack: diodes, sources onto their own ring, dummies whole on theirs
foreach inst $units {
    divider::diode $inst
    divider::tie $inst.S [expr {$ux($inst) + $hx}]
}
foreach inst {dm0 dm1} {divider::tie $inst.D [expr {$ux($inst) - $hx}]}
lay::wire metal1 $px0 $uy [expr {$ux(dm0) - $hx}] $uy
lay::wire metal1 [expr {$ux(dm1) + $hx}] $uy $px1 $uy

# stack: drains and rings up to channel 1
foreach {inst drain ring} {xm3_0 fb top xm3_1 fb top xm2_0 n1 fb xm2_1 n1 fb xm1_0 gnd n1 xm1_1 gnd n1} {
    lassign [lay::pin $inst.D] x y
    divider::riser ch1 $drain $x $y
    divider::riser ch1 $ring [expr {$ux($inst) + 1.0}] $ytop
}
divider::riser ch1 gnd [expr {($ux(dm0) + $ux(xm1_0)) / 2.0}] $py1

# compensation caps
foreach {pin net} {xcf.bot top xcf.top fb xcn.bot top xcn.top n1} {divider::tap ch1 $net $pin}

# cap array
foreach {inst bot top} {dc0 gnd gnd xc1_0 gnd n1 xc2_0 n1 fb xc3_0 top fb \
    xc3_1 top fb xc2_1 n1 fb xc1_1 gnd n1 dc1 gnd gnd} {
    divider::tap ch2 $bot $inst.bot
    divider::tap ch2 $top $inst.top
}

# channel 1 to channel 2: top down under a c3 bottom plate, the others in the gaps of row two
lassign [lay::pin xc3_1.bot] x y
lay::strap $x $ch1(top) $y $ch1(top)
lappend divider::reach(ch1,top) $x
set gap [expr {$cx0 + $half + 0.5}]
divider::link fb $gap
divider::link n1 [expr {$gap + $cpitch}]
divider::link gnd [expr {$gap + 2 * $cpitch}]

# ports and tracks
divider::port gnd ch1
divider::port top ch1
divider::port fb ch2
divider::tracks ch1
divider::tracks ch2
