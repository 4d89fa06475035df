# floorplan, left to right
#   the diode stack in four n-wells, two by two: xp2 over xp3 on the left, xp1 over xp4 on the right
#   one p ring (gnd): the pull-down xpd at the left, the sink xs at the right
# The sink's drain stripes rise into the vin plate over its upper half and its source stripes into the
# gnd plate over its lower half; both plates run on metal3 to the right edge.

namespace eval limiter {}

proc limiter::x {pin} {
    return [lindex [lay::pin $pin] 0]
}

proc limiter::y {pin} {
    return [lindex [lay::pin $pin] 1]
}

# a via area of any size, which Magic fills with an array of cuts
proc limiter::cuts {n x0 y0 x1 y1} {
    lay::rect $x0 $y0 $x1 $y1
    units internal
    sg13g2::via${n}_draw
    units microns
}

# via1 at a pin, metal2 to (x, y) along one axis, and via1 down onto a ring line
proc limiter::jump {pin x y} {
    lassign [lay::pin $pin] x0 y0
    lay::via 1 $x0 $y0
    lay::wire metal2 $x0 $y0 $x $y
    lay::via 1 $x $y
}

# metal1 from a stripe onto the gate contact above it, on the gate's side of the stripe
proc limiter::diode {pin g} {
    lassign [lay::pin $pin] x y
    set side [expr {$x < [limiter::x [lindex [split $pin .] 0].G] ? 1 : -1}]
    lay::fill metal1 [expr {$x - 0.12 * $side}] $y [expr {$x + 0.3 * $side}] [expr {$g + 0.08}]
}

# device cells
set diode [lay::mos sg13_hv_pmos 0.5 10]
set pulldown [lay::mos sg13_lv_nmos 1 4]
set sink [lay::mos sg13_hv_nmos 10 0.5 4 {viasrc 100 viadrn 100}]

# diode wells: ring lines 0.6 um outside each device, wells 1.9 um apart
# The rings stand closer to the devices than in the other leaves, because each well's junction loads
# n1, n2 or n3.
set gap 0.6
lassign $lay::devbox($diode) bx0 by0 bx1 by1
set ringw [expr {$bx1 - $bx0 + 2 * $gap}]
set ringh [expr {$by1 - $by0 + 2 * $gap}]
set pitchx [expr {$ringw + 3.54}]
set pitchy [expr {$ringh + 3.54}]
foreach {inst col row} {xp1 1 1 xp2 0 1 xp3 0 0 xp4 1 0} {
    set x0 [expr {$col * $pitchx}]
    set y0 [expr {$row * $pitchy}]
    lay::place $inst $diode [expr {$x0 + $gap - $bx0}] [expr {$y0 + $gap - $by0}]
    lay::ring n $x0 $y0 [expr {$x0 + $ringw}] [expr {$y0 + $ringh}]
    lay::fill nwell [expr {$x0 - 0.82}] [expr {$y0 - 0.82}] [expr {$x0 + $ringw + 0.82}] [expr {$y0 + $ringh + 0.82}]
    set left($inst) $x0
    set right($inst) [expr {$x0 + $ringw}]
    set top($inst) [expr {$y0 + $ringh}]
}

# p ring, 2.2 um from the wells' edge
set px0 [expr {$right(xp1) + 3.02}]
set py0 -0.86
lassign $lay::devbox($pulldown) dx0 dy0 dx1 dy1
set yd [expr {$gap - $by0}]
lay::place xpd $pulldown [expr {$px0 + 1 - $dx0}] $yd
# The sink stands 2.5 um clear of xpd, so that the thick-oxide marker grown around its diffusion never
# reaches the thin-oxide pull-down.
lassign $lay::devbox($sink) sx0 sy0 sx1 sy1
set sx [expr {$px0 + 1 - $dx0 + $dx1 + 2.5 - $sx0}]
set sy [expr {$py0 + 1 - $sy0}]
lay::place xs $sink $sx $sy
set px1 [expr {$sx + $sx1 + 1}]
set py1 [expr {$sy + $sy1 + 1}]
lay::ring p $px0 $py0 $px1 $py1
set xg [expr {($px0 + 1 - $dx0 + $dx1 + $sx + $sx0) / 2.0}]
set xr [expr {$px1 + 3.5}]
# the thick-oxide marker reaches 0.27 um past the ring's diffusion, and sets the bottom edge
set yb [expr {$py0 - 0.47}]

# sink stripes: drains on even stripes, the last one unlabeled
set drains [list [limiter::x xs.D0] [limiter::x xs.D2] \
    [lay::grid [expr {[limiter::x xs.G0] + [limiter::x xs.G3] - [limiter::x xs.D0]}]]]
set sources [list [limiter::x xs.S1] [limiter::x xs.S3]]

# n1, n2, n3: each drain on its own gate and on the next ring, each source on its own ring
# xp3 and xp4 take their right stripe as drain, so that the chain runs to the right
foreach {inst drain source} {xp1 D S xp2 D S xp3 S D xp4 S D} {
    limiter::diode $inst.$drain [limiter::y $inst.G]
    lassign [lay::pin $inst.$source] x y
    set edge [expr {$source eq "S" ? $right($inst) : $left($inst)}]
    lay::fill metal1 $x [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
}
limiter::jump xp1.D $right(xp2) [limiter::y xp1.D]
limiter::jump xp2.D [limiter::x xp2.D] $top(xp3)
limiter::jump xp3.S $left(xp4) [limiter::y xp3.S]

# g: xp4, xpd and both gate bars of the sink
set gt [limiter::y xs.G0]
set gb [expr {2 * $sy - $gt}]
lay::fill metal1 $xg [expr {$gt - 0.08}] [limiter::x xs.G3] [expr {$gt + 0.08}]
lay::fill metal1 $xg [expr {$gb - 0.08}] [limiter::x xs.G3] [expr {$gb + 0.08}]
lay::via 1 [limiter::x xp4.S] [limiter::y xp4.S]
lay::wire metal2 [limiter::x xp4.S] [limiter::y xp4.S] $xg [limiter::y xp4.S]
lay::via 1 [limiter::x xpd.D] [limiter::y xpd.D]
lay::wire metal2 $xg $gb $xg $gt
lay::via 1 $xg $gt
lay::via 1 $xg $gb

# gnd: xpd's source and gate, and the sink's sources into the lower plate
# The source runs down past xpd's bottom gate contact, so the two are joined to fill the notch between.
lassign [lay::pin xpd.S] x y
lay::wire metal1 $x $py0 $x $y
set g [expr {2 * $yd - [limiter::y xpd.G]}]
lay::fill metal1 [expr {$x - 0.4}] [expr {$g - 0.08}] $x [expr {$g + 0.08}]
foreach x $sources {limiter::cuts 2 [expr {$x - 0.11}] [expr {$sy - 4.8}] [expr {$x + 0.11}] [expr {$sy - 0.3}]}
lay::fill metal3 [expr {$sx + $sx0}] [expr {$sy - 5.0}] $xr [expr {$sy - 0.2}]
lay::fill metal3 [expr {$px1 - 1}] $yb $xr [expr {$sy - 0.2}]
limiter::cuts 1 [expr {$px1 - 0.11}] [expr {$sy - 4.8}] [expr {$px1 + 0.11}] [expr {$sy - 0.3}]
limiter::cuts 2 [expr {$px1 - 0.11}] [expr {$sy - 4.8}] [expr {$px1 + 0.11}] [expr {$sy - 0.3}]
lay::portlabel gnd metal3 [expr {$xr - 1.5}] [expr {$sy - 2.6}]
lay::portlabel gnd metal3 [expr {$px1 + 1.25}] [expr {$yb + 0.5}]

# vin: the sink's drains into the upper plate, xp1's ring, and a metal4 strap to the bottom edge
foreach x $drains {limiter::cuts 2 [expr {$x - 0.11}] [expr {$sy + 0.3}] [expr {$x + 0.11}] [expr {$sy + 4.8}]}
lay::fill metal3 [expr {$sx + $sx0}] [expr {$sy + 0.2}] $xr [expr {$sy + 5.0}]
set yv [limiter::y xp1.S]
lay::stack $right(xp1) $yv 1 3
lay::wire metal3 $right(xp1) $yv [expr {$sx + $sx0}] $yv 0.5
limiter::cuts 3 [expr {$sx - 1.3}] [expr {$sy + 0.5}] [expr {$sx + 1.3}] [expr {$sy + 4.7}]
lay::fill metal4 [expr {$sx - 1.5}] $yb [expr {$sx + 1.5}] [expr {$sy + 5.0}]
lay::portlabel vin metal3 [expr {$xr - 1.5}] [expr {$sy + 2.6}]
lay::portlabel vin metal4 $sx [expr {$yb + 0.5}]
