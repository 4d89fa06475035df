# Floorplan, rows from bottom to top:
#   nn mirror (xmn, xmnd) | cascode bias diode chain (xmcd4 .. xmcd1)
#   input pair (xm1, xm2) | cascodes (xm1c, xm2c) and the tracker's diode into casc (xtk) |
#     ibias mirror (xmnp, xmb, xmt, xmtc, xts, xto, xkb)
#   brake sink (xkqd, xkm), under the brake mirror
#   pmos mirror (xmp1, xmp2) | adaptive bias (xmr) | brake mirror (xkq, xkd, xkt) |
#     pull-up and tracker diode (xkpu, xkpd, xtd) | tracker on vout (xtm)
#   np mirror (xmpn, xmps, xmpd, xmcb)
# xcf sits over the brake mirror and xcy over the pull-up and the tracker.
# The channel under the pair carries nn, ncas, casc, tail and d1; out runs under the pmos mirrors, off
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

# A metal1 stub up from a short gate's top contact, with a via1 at height g + 0.5. A via on the contact
# itself would come within 0.18 um of the drain strip.
proc ea::stub {pin g} {
    set x [ea::x $pin]
    lay::fill metal1 [expr {$x - 0.13}] $g [expr {$x + 0.13}] [expr {$g + 0.62}]
    lay::via 1 $x [expr {$g + 0.5}]
}

# device cells, all drawn before the first placement
set pair [lay::mos sg13_hv_nmos 5 5]
set nunit [lay::mos sg13_hv_nmos 1 10]
set nbias [lay::mos sg13_hv_nmos 2 10]
set ntail [lay::mos sg13_hv_nmos 0.5 10]
set nbuf [lay::mos sg13_hv_nmos 3 10]
set casc1 [lay::mos sg13_hv_nmos 4 1]
set casc2 [lay::mos sg13_hv_nmos 10 1 2]
set punit [lay::mos sg13_hv_pmos 1 10]
set pcasc [lay::mos sg13_hv_pmos 0.5 10]
set prep [lay::mos sg13_hv_pmos 0.67 1]
set ntrack [lay::mos sg13_hv_nmos 5 0.5 4]
set nsink [lay::mos sg13_hv_nmos 1 2]
set pdiode [lay::mos sg13_hv_pmos 0.3 0.5 1 {botc 0}]
set ptrack [lay::mos sg13_hv_pmos 2 0.5 1 {botc 0}]
set pbrake [lay::mos sg13_hv_pmos 1 0.5 1 {botc 0}]
set ppull [lay::mos sg13_hv_pmos 5 0.5 1 {botc 0}]
set ycap [lay::cmim 10 10]
set fcap [lay::cmim 25.8 25.8]

# gaps between device extents (a pmos extent holds its own n-well), ring bottoms
set ngap 0.62
set pgap -0.32
set r1 0.0
set r2 7.6
set r3 23.34
set r4 29.98
set r5 16.4

# nn mirror, the diode second so that each copy sits beside it or one away
lassign [ea::row p 0 $r1 $ngap [list dn1 $nunit 1 xmn_0 $nunit 1 xmnd $nunit 1 xmn_1 $nunit 1 \
    xmn_2 $nunit 1 dn2 $nunit 1]] nx ny gn

# cascode bias diode chain, tail end first; source and drain swap freely
lassign [ea::row p [expr {$nx + 2}] $r1 $ngap [list xmcd4 $nunit 1 xmcd3 $nunit 1 xmcd2 $nunit 1 \
    xmcd1 $nunit 1]] cx cy gc

# input pair: two 5u fingers each, common centroid A B B A between dummies
lassign [ea::row p 0 $r2 $ngap [list dp1 $pair 5 xm1_0 $pair 5 xm2_0 $pair 5 xm2_1 $pair 5 \
    xm1_1 $pair 5 dp2 $pair 5]] px py gp

# cascodes, and the tracker's feed into casc on the same gate line
lassign [ea::row p [expr {$px + 2}] $r2 2.12 [list xm1c $casc1 4 xm2c $casc2 10 xtk $ntrack 5]] kx ky gk

# ibias mirror, the tracker's and the brake's copies last
# The ring starts 4 um right of the cascodes, so that the drain of xmnp rises onto a gate contact of the
# np row rather than beside a source strip there.
set bx0 [expr {$kx + 4}]
lassign [ea::row p $bx0 $r2 $ngap [list db1 $nbias 2 xmnp $nbuf 3 xmb $nbias 2 \
    xmt $nbias 2 xmtc $ntail 0.5 xts $nbias 2 xto $ntail 0.5 xkb $ntail 0.5 db2 $nbias 2]] bx by gb

# pmos mirror: two 1u units each, A B B A between dummies
lassign [ea::row n 0 $r3 $pgap [list dm1 $punit 1 xmp1_0 $punit 1 xmp2_0 $punit 1 xmp2_1 $punit 1 \
    xmp1_1 $punit 1 dm2 $punit 1]] mx my gm

# adaptive bias
lassign [ea::row n [expr {$mx + 2}] $r3 $pgap [list xmr $prep 0.67]] rx ry gr

# brake mirror, the diode in the middle
set kx0 [expr {$rx + 2}]
lassign [ea::row n $kx0 $r3 $pgap [list dk1 $punit 1 xkq $pcasc 0.5 xkd $punit 1 xkt $punit 1 \
    dk2 $punit 1]] qx qy gq

# pull-up, its diode, and the tracker's diode at the right end beside xtm
set ux0 [expr {$qx + 2}]
lassign [ea::row n $ux0 $r3 $pgap [list xkpu $ppull 5 xkpd $pbrake 1 xtd $pdiode 0.3]] ux uy gu

# tracker on vout, in a well of its own 1.9 um from the vin well, its gate strips at the height of xtd's
set vx0 [expr {$ux + 3.54}]
set vy0 [expr {$gu - 1 - (1.0 + 0.22 - [lindex $lay::devbox($ptrack) 1])}]
lassign [ea::row n $vx0 $vy0 $pgap [list xtm $ptrack 2]] vx vy gv

# With botc 0 the generator centres each cell on what is left, so the gate strips of these two rings sit
# below the rows' gate line by half the missing contact.
set gu [expr {$gu + ([lindex $lay::devbox($ppull) 1] + [lindex $lay::devbox($ppull) 3]) / 2.0}]
set gv [expr {$gv + ([lindex $lay::devbox($ptrack) 1] + [lindex $lay::devbox($ptrack) 3]) / 2.0}]

# brake sink, its drain under xkq so that q rises straight into it
lassign $lay::devbox($nsink) left - right
set drain [lindex [dict get $lay::devpins($nsink) D] 0]
set sx0 [expr {[ea::x xkq.D] - 1 - ($right - $left) - $ngap - ($drain - $left)}]
lassign [ea::row p $sx0 $r5 $ngap [list dq1 $nsink 1 xkqd $nsink 1 xkm $nsink 1 dq2 $nsink 1]] sqx sqy gsq

# np mirror, the diode and the out copy alternating
lassign [ea::row n 0 $r4 $pgap [list ds1 $punit 1 xmpn $punit 1 xmps_0 $punit 1 xmpd_0 $punit 1 \
    xmps_1 $punit 1 xmpd_1 $punit 1 xmps_2 $punit 1 xmpd_2 $punit 1 xmcb $pcasc 0.5 ds2 $punit 1]] sx sy gs

# one n-well under the vin rows, out to the rings' own well edges, and the vout well apart
lay::fill nwell -0.82 [expr {$r3 - 0.82}] [expr {$ux + 0.82}] $r4
lay::fill nwell -0.82 [expr {$r4 - 0.82}] [expr {$sx + 0.82}] [expr {$sy + 0.82}]
lay::fill nwell [expr {$ux0 - 0.82}] [expr {$r3 - 0.82}] [expr {$ux + 0.82}] [expr {$uy + 0.82}]
lay::fill nwell [expr {$vx0 - 0.82}] [expr {$vy0 - 0.82}] [expr {$vx + 0.82}] [expr {$vy + 0.82}]

# capacitors: xcf's bottom plate over the drain of xkq, xcy's over the left side of the pull-up ring
set xcf [expr {[ea::x xkq.D] - [lindex [dict get $lay::devpins($fcap) bot] 0]}]
lay::place xcf $fcap $xcf 24.0
set xcy [expr {$ux0 - [lindex [dict get $lay::devpins($ycap) bot] 0]}]
lay::place xcy $ycap $xcy 29.0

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

# channel heights on the right, over the ibias mirror and around the brake sink
set track(y) 14.0
set track(d3) 14.8
set track(pb) 15.6
set track(vout) 17.0
set track(p) 20.2

# gnd
foreach inst {xmn_0 xmnd xmn_1 xmn_2} {ea::jump $inst.S $r1}
foreach inst {xmnp xmb xmt xmtc xts xto xkb} {ea::jump $inst.S $r2}
foreach inst {xkqd xkm} {ea::jump $inst.S $r5}
ea::dummy dn1 $gn 0
ea::dummy dn2 $gn $nx
ea::dummy dp1 $gp 0
ea::dummy dp2 $gp $px
ea::dummy db1 $gb $bx0
ea::dummy db2 $gb $bx
ea::dummy dq1 $gsq $sx0
ea::dummy dq2 $gsq $sqx
lay::wire metal1 0 $ny 0 $r2
lay::wire metal1 $nx 0.9 [expr {$nx + 2}] 0.9
lay::wire metal1 $px 8.5 [expr {$px + 2}] 8.5
lay::wire metal1 $kx 8.5 $bx0 8.5
lay::wire metal1 $sx0 $by $sx0 $r5
lay::stack 3 $r1 1 3
lay::stack [expr {$cx - 3}] $r1 1 3
lay::track $r1 0 $cx
lay::portlabel gnd metal3 1 $r1

# vin
foreach inst {xmp1_0 xmp2_0 xmp2_1 xmp1_1 xmr xkq xkd xkt xkpu xkpd} {ea::jump $inst.S $r3}
# The source strip of the 0.3u diode is too short for a via clear of its gate, so it runs on metal1 to the
# ring at the strip's own top edge.
lassign [lay::pin xtd.S] x y
lay::fill metal1 $x [expr {$y - 0.2}] $ux [expr {$y + 0.075}]
foreach inst {xmpn xmps_0 xmpd_0 xmps_1 xmpd_1 xmps_2 xmpd_2 xmcb} {ea::jump $inst.S $sy}
ea::dummy dm1 $gm 0
ea::dummy dm2 $gm $mx
ea::dummy dk1 $gq $kx0
ea::dummy dk2 $gq $qx
ea::dummy ds1 $gs 0
ea::dummy ds2 $gs $sx
lay::wire metal1 $mx [expr {$r3 + 0.96}] [expr {$mx + 2}] [expr {$r3 + 0.96}]
lay::wire metal1 $rx [expr {$r3 + 0.96}] $kx0 [expr {$r3 + 0.96}]
lay::wire metal1 $qx [expr {$r3 + 0.96}] $ux0 [expr {$r3 + 0.96}]
lay::wire metal1 0 $my 0 $r4
lay::wire metal1 $rx $ry $rx $r4
lay::stack 3 $sy 1 3
lay::stack [expr {$sx - 3}] $sy 1 3
lay::track $sy 0 $sx
lay::portlabel vin metal3 1 $sy
lassign [lay::pin xcy.bot] x y
lay::stack $x [expr {$y - 1}] 1 4
lay::wire metal4 $x [expr {$y - 1}] $x $y

# ibias
ea::gates xmnp.G xkb.G $gb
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
set x [ea::x xm2c.G1]
lay::via 1 $x $bottom
lay::wire metal2 $x $bottom $x $tn
lay::via 2 $x $tn
lay::track $tn $x 92.0
lay::strap 92.0 $tn $tp $tn $tp
lay::track $tp 92.0 [ea::x xmcb.D]
ea::drop xmcb.D $tp

# casc
foreach pin {xmn_0.D xmn_1.D xmn_2.D xm2_0.D xm2_1.D xm2c.S1 xtk.S1 xtk.S3} {ea::drop $pin $tc}
lay::track $tc [ea::x xmn_0.D] [ea::x xtk.S3]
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
foreach pin {xmp2_0.D xmp2_1.D xmps_0.D xmps_1.D xmps_2.D xm2c.D0 xmr.G xkpu.D} {ea::drop $pin $to}
lassign [lay::pin xm2c.S1] x y
set x [expr {2 * $x - [ea::x xm2c.D0]}]
lay::via 1 $x $y
lay::wire metal2 $x $y $x $to
lay::via 2 $x $to
lay::track $to [ea::x xmp2_0.D] [ea::x xkpu.D]
lay::portlabel out metal3 60.0 $to

# y, with xtm's gate bridged over the two rings on metal2 and xcy's top plate on the bridge
set bridge [expr {$gu + 0.5}]
ea::diode xtd.D $gu
ea::stub xtd.G $gu
ea::stub xtm.G $gv
lay::wire metal2 [ea::x xtd.G] $bridge [ea::x xtm.G] $bridge
lassign [lay::pin xcy.top] x y
lay::stack $x $bridge 2 4
lay::wire metal4 $x $y $x $bridge
foreach pin {xts.D xtd.D} {ea::drop $pin $track(y)}
lay::track $track(y) [ea::x xts.D] [ea::x xtd.D]

# d3, with xtk's gates on its drains: from every drain of xtk (the last one carries no label) over the
# cascodes, and down between the rings so that it does not run beside out
ea::gates xtk.G0 xtk.G3 $gk
lassign [lay::pin xtk.D0] x y
lay::fill metal1 [expr {$x - 0.12}] $y [expr {$x + 0.3}] [expr {$gk + 0.08}]
# the bottom gate contacts of xtk are too small alone, so they are joined too
set bottom [expr {$gk - 5.44}]
lay::fill metal1 [ea::x xtk.G0] [expr {$bottom - 0.08}] [ea::x xtk.G3] [expr {$bottom + 0.08}]
set up [expr {$to - 0.8}]
set x [expr {2 * [ea::x xtk.D2] - [ea::x xtk.D0]}]
lassign [lay::pin xtk.D2] - y
lay::via 1 $x $y
lay::wire metal2 $x $y $x $up
lay::via 2 $x $up
foreach pin {xtk.D0 xtk.D2} {ea::drop $pin $up}
set x [expr {($kx + $bx0) / 2.0}]
lay::track $up [ea::x xtk.D0] $x
lay::via 2 $x $up
lay::wire metal2 $x $up $x $track(d3)
lay::via 2 $x $track(d3)
foreach pin {xto.D xtm.D} {ea::drop $pin $track(d3)}
lay::track $track(d3) $x [ea::x xtm.D]

# vout: xtm's source, the ring of its well and xcf's top plate
ea::drop xtm.S $track(vout)
lay::via 1 [ea::x xtm.S] $vy0
lassign [lay::pin xcf.top] x y
lay::strap $x $track(vout) $y $track(vout)
lay::track $track(vout) $x [ea::x xtm.S]
lay::portlabel vout metal3 [expr {$x + 20.0}] $track(vout)

# pb
ea::gates xkq.G xkt.G $gq
ea::diode xkd.D $gq
foreach pin {xkb.D xkd.D} {ea::drop $pin $track(pb)}
lay::track $track(pb) [ea::x xkd.D] [ea::x xkb.D]

# q, straight down from xkq into the sink's diode, and xcf's bottom plate
ea::gates xkqd.G xkm.G $gsq
ea::diode xkqd.D $gsq
ea::jump xkq.D [lindex [lay::pin xkqd.D] 1]
lassign [lay::pin xcf.bot] x y
lay::stack $x [expr {$r3 - 0.34}] 2 4
lay::wire metal4 $x [expr {$r3 - 0.34}] $x $y

# p
ea::gates xkpu.G xkpd.G $gu
ea::diode xkpd.D $gu
foreach pin {xkm.D xkt.D xkpd.D} {ea::drop $pin $track(p)}
lay::track $track(p) [ea::x xkm.D] [ea::x xkpd.D]
