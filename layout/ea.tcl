# Floorplan, rows from bottom to top:
#   nn mirror (xmn, xmnd) | cascode bias diode chain (xmcd4 .. xmcd1)
#   input pair (xm1, xm2) | cascodes (xm1c, xm2c) | ibias mirror (xmnp, xmb, xmt, xmtc)
#   pmos mirror (xmp1, xmp2) | adaptive bias (xmr)
#   np mirror (xmpn, xmps, xmpd, xmcb)
# The channel under the pair carries nn, ncas, casc, tail and d1; out runs under the pmos mirror, off
# the well. Sources and dummies are tied straight to their own ring.

namespace eval ea {}

# a drop at x along a gate strip, if given
proc ea::drop {pin y {x ""}} {
    lassign [lay::pin $pin] xp y0
    if {$x eq ""} {set x $xp}
    lay::via 1 $x $y0
    lay::wire metal2 $x $y0 $x $y
    lay::via 2 $x $y
}

# from a pin through via1 and metal2 straight to height y, and down through via1 onto a ring or a gate bar
proc ea::jump {pin y} {
    lassign [lay::pin $pin] x y0
    lay::via 1 $x $y0
    lay::wire metal2 $x $y0 $x $y
    lay::via 1 $x $y
}

proc ea::x {pin} {
    return [lindex [lay::pin $pin] 0]
}

# A row of devices from the ring line at x0, the tallest one's bottom 1 um above the ring line at y0,
# the top gate strips at one height, the ring 1 um outside. cells: inst cell w ... (w one finger's width).
# Returns the ring's right and top lines and the gate height.
proc ea::row {kind x0 y0 gap cells} {
    set reach 0
    foreach {inst cell w} $cells {
        set reach [expr {max($reach, $w / 2.0 + 0.22 - [lindex $lay::devbox($cell) 1])}]
    }
    set g [expr {$y0 + 1 + $reach}]
    set x [expr {$x0 + 1}]
    set top $y0
    foreach {inst cell w} $cells {
        lassign $lay::devbox($cell) bx0 by0 bx1 by1
        set y [expr {$g - $w / 2.0 - 0.22}]
        lay::place $inst $cell [expr {$x - $bx0}] $y
        set x [expr {$x - $bx0 + $bx1 + $gap}]
        set top [expr {max($top, $y + $by1)}]
    }
    set x1 [expr {$x - $gap + 1}]
    set y1 [expr {$top + 1}]
    lay::ring $kind $x0 $y0 $x1 $y1
    return [list $x1 $y1 $g]
}

# Metal1 from a drain or source strip onto the top gate strip at height g. The patch stays inside the
# strip's width, because a pin label sits up to 5 nm off the strip's centre.
proc ea::diode {pin g} {
    lassign [lay::pin $pin] x y
    set side [expr {$x < [ea::x [lindex [split $pin .] 0].G] ? 1 : -1}]
    lay::fill metal1 [expr {$x - 0.12 * $side}] $y [expr {$x + 0.3 * $side}] [expr {$g + 0.08}]
}

# a dummy with drain, source and gate joined, and tied to the ring side at x
proc ea::dummy {inst g x} {
    ea::diode $inst.D $g
    ea::diode $inst.S $g
    set side [expr {$x < [ea::x $inst.G] ? "D" : "S"}]
    lassign [lay::pin $inst.$side] xp yp
    lay::fill metal1 $xp [expr {$yp - 0.15}] $x [expr {$yp + 0.15}]
}

# metal1 bar along the top gate strips at height g, between two gate pins
proc ea::gates {first last g} {
    lay::fill metal1 [ea::x $first] [expr {$g - 0.08}] [ea::x $last] [expr {$g + 0.08}]
}

# device cells, all drawn before the first placement
set pair [lay::mos sg13_hv_nmos 5 5]
set nunit [lay::mos sg13_hv_nmos 1 10]
set nbias [lay::mos sg13_hv_nmos 2 10]
set ntail [lay::mos sg13_hv_nmos 0.5 10]
set nbuf [lay::mos sg13_hv_nmos 3 10]
set casc1 [lay::mos sg13_hv_nmos 4 2]
set casc2 [lay::mos sg13_hv_nmos 10 2 2]
set punit [lay::mos sg13_hv_pmos 1 10]
set pcasc [lay::mos sg13_hv_pmos 0.5 10]
set prep [lay::mos sg13_hv_pmos 0.67 1]

# gaps between device extents (a pmos extent holds its own n-well), ring bottoms
set ngap 0.62
set pgap -0.32
set r1 0.0
set r2 7.6
set r3 23.34
set r4 29.98

# nn mirror, the diode second so that each copy sits beside it or one away
lassign [ea::row p 0 $r1 $ngap [list dn1 $nunit 1 xmn_0 $nunit 1 xmnd $nunit 1 xmn_1 $nunit 1 \
    xmn_2 $nunit 1 dn2 $nunit 1]] nx ny gn

# cascode bias diode chain, tail end first; source and drain swap freely
lassign [ea::row p [expr {$nx + 2}] $r1 $ngap [list xmcd4 $nunit 1 xmcd3 $nunit 1 xmcd2 $nunit 1 \
    xmcd1 $nunit 1]] cx cy gc

# input pair: two 5u fingers each, common centroid A B B A between dummies
lassign [ea::row p 0 $r2 $ngap [list dp1 $pair 5 xm1_0 $pair 5 xm2_0 $pair 5 xm2_1 $pair 5 \
    xm1_1 $pair 5 dp2 $pair 5]] px py gp

# cascodes
lassign [ea::row p [expr {$px + 2}] $r2 $ngap [list xm1c $casc1 4 xm2c $casc2 10]] kx ky gk

# ibias mirror
lassign [ea::row p [expr {$kx + 2}] $r2 $ngap [list db1 $nbias 2 xmnp $nbuf 3 xmb $nbias 2 \
    xmt $nbias 2 xmtc $ntail 0.5 db2 $nbias 2]] bx by gb

# pmos mirror: two 1u units each, A B B A between dummies
lassign [ea::row n 0 $r3 $pgap [list dm1 $punit 1 xmp1_0 $punit 1 xmp2_0 $punit 1 xmp2_1 $punit 1 \
    xmp1_1 $punit 1 dm2 $punit 1]] mx my gm

# adaptive bias
lassign [ea::row n [expr {$mx + 2}] $r3 $pgap [list xmr $prep 0.67]] rx ry gr

# np mirror, the diode and the out copy alternating
lassign [ea::row n 0 $r4 $pgap [list ds1 $punit 1 xmpn $punit 1 xmps_0 $punit 1 xmpd_0 $punit 1 \
    xmps_1 $punit 1 xmpd_1 $punit 1 xmps_2 $punit 1 xmpd_2 $punit 1 xmcb $pcasc 0.5 ds2 $punit 1]] sx sy gs

# one n-well under both pmos rows, out to the rings' own well edges
lay::fill nwell -0.82 [expr {$r3 - 0.82}] [expr {$rx + 0.82}] $r4
lay::fill nwell -0.82 [expr {$r4 - 0.82}] [expr {$sx + 0.82}] [expr {$sy + 0.82}]

# channel heights: nn and ncas, casc, tail, d1 under the pair; fb and vref over it; out under the
# pmos mirror; nn and ncas again between the pmos rows
set tn 4.4
set tc 5.2
set tt 6.0
set td 6.8
set tf 16.2
set tv 17.0
set to 21.8
set tp [expr {$r4 - 1.2}]

# gnd
foreach inst {xmn_0 xmnd xmn_1 xmn_2} {ea::jump $inst.S $r1}
foreach inst {xmnp xmb xmt xmtc} {ea::jump $inst.S $r2}
ea::dummy dn1 $gn 0
ea::dummy dn2 $gn $nx
ea::dummy dp1 $gp 0
ea::dummy dp2 $gp $px
ea::dummy db1 $gb [expr {$kx + 2}]
ea::dummy db2 $gb $bx
lay::wire metal1 0 $ny 0 $r2
lay::wire metal1 $nx 0.9 [expr {$nx + 2}] 0.9
lay::wire metal1 $px 8.5 [expr {$px + 2}] 8.5
lay::wire metal1 $kx 8.5 [expr {$kx + 2}] 8.5
lay::stack 3 $r1 1 3
lay::stack [expr {$cx - 3}] $r1 1 3
lay::track $r1 0 $cx
lay::portlabel gnd metal3 1 $r1

# vin
foreach inst {xmp1_0 xmp2_0 xmp2_1 xmp1_1 xmr} {ea::jump $inst.S $r3}
foreach inst {xmpn xmps_0 xmpd_0 xmps_1 xmpd_1 xmps_2 xmpd_2 xmcb} {ea::jump $inst.S $sy}
ea::dummy dm1 $gm 0
ea::dummy dm2 $gm $mx
ea::dummy ds1 $gs 0
ea::dummy ds2 $gs $sx
lay::wire metal1 $mx [expr {$r3 + 0.96}] [expr {$mx + 2}] [expr {$r3 + 0.96}]
lay::wire metal1 0 $my 0 $r4
lay::wire metal1 $rx $ry $rx $r4
lay::stack 3 $sy 1 3
lay::stack [expr {$sx - 3}] $sy 1 3
lay::track $sy 0 $sx
lay::portlabel vin metal3 1 $sy

# ibias
ea::gates xmnp.G xmtc.G $gb
ea::diode xmb.D $gb
ea::jump xmr.D $gb
set x [ea::x xmr.D]
lay::via 2 $x 19.0
lay::track 19.0 $x [expr {$x + 2}]
lay::portlabel ibias metal3 [expr {$x + 1}] 19.0

# np
ea::gates xmpn.G xmcb.G $gs
foreach inst {xmpd_0 xmpd_1 xmpd_2} {ea::diode $inst.D $gs}
ea::jump xmnp.D $gs

# nn, strapped up at the left
ea::gates xmn_0.G xmn_2.G $gn
ea::diode xmnd.D $gn
ea::drop xmn_0.G $tn 16.0
# the stacked via2 and via3 alone fall short of the metal3 minimum area
lay::fill metal3 15.8 [expr {$tn - 0.2}] 16.2 [expr {$tn + 0.2}]
lay::strap 16.0 $tn $tp $tn $tp
lay::track $tp [ea::x xmpn.D] 16.0
ea::drop xmpn.D $tp

# ncas, from the chain's gates and the bottom gate contact of xm2c, strapped up at the right
ea::gates xmcd4.G xmcd1.G $gc
foreach {upper lower} {xmcd4 xmcd3 xmcd3 xmcd2 xmcd2 xmcd1} {
    lassign [lay::pin $upper.S] x y
    lay::fill metal1 $x [expr {$y - 0.15}] [ea::x $lower.D] [expr {$y + 0.15}]
}
ea::diode xmcd1.S $gc
ea::gates xm1c.G xm2c.G1 $gk
ea::drop xmcd4.G $tn 74.0
set bottom [expr {$gk - 10.44}]
lay::via 1 49.7 $bottom
lay::wire metal2 49.7 $bottom 49.7 $tn
lay::via 2 49.7 $tn
lay::track $tn 49.7 92.0
lay::strap 92.0 $tn $tp $tn $tp
lay::track $tp 92.0 [ea::x xmcb.D]
ea::drop xmcb.D $tp

# casc
foreach pin {xmn_0.D xmn_1.D xmn_2.D xm2_0.D xm2_1.D xm2c.S1} {ea::drop $pin $tc}
lay::track $tc [ea::x xmn_0.D] [ea::x xm2c.S1]
lay::portlabel casc metal3 30.0 $tc

# d1
foreach pin {xm1_0.D xm1_1.D xm1c.S} {ea::drop $pin $td}
lay::track $td [ea::x xm1_0.D] [ea::x xm1c.S]

# tail
foreach pin {xm1_0.S xm2_0.S xm2_1.S xm1_1.S xmt.D xmtc.D xmcd4.D} {ea::drop $pin $tt}
lay::track $tt [ea::x xm1_0.S] [ea::x xmtc.D]

# fb and vref
ea::drop xm1_0.G $tf
ea::drop xm1_1.G $tf
lay::track $tf 0 [ea::x xm1_1.G]
lay::portlabel fb metal3 0.5 $tf
ea::gates xm2_0.G xm2_1.G $gp
set x [expr {([ea::x xm2_0.G] + [ea::x xm2_1.G]) / 2.0}]
ea::drop xm2_0.G $tv $x
lay::track $tv 0 $x
lay::portlabel vref metal3 0.5 $tv

# dm
ea::gates xmp1_0.G xmp1_1.G $gm
ea::diode xmp1_0.D $gm
ea::diode xmp1_1.D $gm
ea::jump xm1c.D $gm

# out, with the second drain of xm2c (it carries no label) beside the first
foreach pin {xmp2_0.D xmp2_1.D xmps_0.D xmps_1.D xmps_2.D xm2c.D0 xmr.G} {ea::drop $pin $to}
lassign [lay::pin xm2c.S1] x y
set x [expr {$x + 2.38}]
lay::via 1 $x $y
lay::wire metal2 $x $y $x $to
lay::via 2 $x $to
lay::track $to [ea::x xmp2_0.D] [ea::x xmr.G]
lay::portlabel out metal3 60.0 $to
