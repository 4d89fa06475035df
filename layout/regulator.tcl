# Floorplan: the pass leaf along the bottom with its ports on its top edge, a channel over it for the
# vout, gnd and fb trunks on metal5, then the divider, the limiter, the start-up and the amplifier in
# one row, a second channel, and the reference over the start-up and the amplifier. The start-up's
# ports face the amplifier's left edge across a vertical channel, which also carries isense and kick
# up to the reference.
#
# Routes: metal5 runs horizontally in the channels (and a few um up from the pass leaf's ports) and over the leaves where they have no capacitor,
# metal4 runs vertically, down into a leaf through via3 onto its metal3 track or through via4 onto its
# metal4 strap. The leaves' own metal4 is a few straps, so each drop is placed clear of them.
# Instance names follow the schematic's hierarchy, so the flat extraction keeps its net names.

namespace eval top {
    variable w4 0.5     ;# metal4 drops
    variable w5 0.5     ;# metal5 runs
    variable wt 1.0     ;# metal5 trunks
}

proc top::x {pin} {return [lindex [lay::pin $pin] 0]}
proc top::y {pin} {return [lindex [lay::pin $pin] 1]}

# metal4 drop at x from y0 to y1
proc top::drop {x y0 y1} {
    lay::wire metal4 $x $y0 $x $y1 $top::w4
}

# metal5 run at y from x0 to x1
proc top::run {y x0 x1 {w ""}} {
    if {$w eq ""} {set w $top::w5}
    lay::wire metal5 $x0 $y $x1 $y $w
}

# a metal3 stub at y from a leaf's track end at x0 to a drop at x1, with via3 onto the drop
proc top::stub {y x0 x1} {
    lay::wire metal3 $x0 $y $x1 $y 0.3
    lay::via 3 $x1 $y
}

# The leaves come from their own GDS, kept as they are (readonly), so that the layers added after Magic
# (the rhigh implants) stay in them.
gds readonly true
foreach cell {pass ea startup ref divider limiter} {gds read $cell.gds}
load regulator -silent
units microns
foreach cell {pass ea startup ref divider limiter} {lay::leaf $cell}

# placement
set ptop [lindex $lay::devbox(pass) 3]
set yrow [expr {$ptop + 10.5}]
lay::place xpass pass 0 0
lay::place xcore_xea ea 380 $yrow
lay::place xcore_xstartup startup 317.8 $yrow
lay::place xcore_xref ref 292 [expr {$yrow + 44.5}]
lay::place xdivider divider 12 [expr {$yrow + 1}]
set xlim 230.7
set ylim [expr {$yrow + 1.5}]
lay::place xlimiter limiter $xlim $ylim

# the channels' run heights
set yvout [expr {$ptop + 2.5}]
set ygnd [expr {$ptop + 5.0}]
set yfb [expr {$ptop + 7.5}]
set yea [expr {$yrow + [lindex $lay::devbox(ea) 3]}]
set yvin [expr {$yea + 1.5}]
set yvref [expr {$yea + 3.5}]
set yvdd [expr {$yea + 5.0}]
set yibias [expr {$yea + 6.5}]

# the vertical channel between the start-up and the amplifier
set xsu [expr {317.8 + [lindex $lay::devbox(startup) 2]}]
set xvref [expr {$xsu + 2.8}]
set xkick [expr {$xsu + 1.3}]
set xgate [expr {$xsu + 4.3}]
set xisense [expr {$xsu + 5.8}]
set xfb [expr {$xsu + 9.3}]

# vout: trunk from the pass device, drops to the start-up, the amplifier, the reference and the divider
set x [top::x xpass.vout]
lay::via 4 $x [expr {$ptop - 1}]
lay::wire metal5 $x [expr {$ptop - 1}] $x $yvout $top::wt
set xea_vout [expr {[top::x xcore_xea.vout] - 14.8}]
top::run $yvout 7.5 $xea_vout $top::wt
lay::via 4 $xea_vout $yvout
top::drop $xea_vout $yvout $yvdd
lay::via 3 $xea_vout [top::y xcore_xea.vout]
lay::via 4 $xea_vout $yvdd
set x [top::x xcore_xref.vdd]
top::drop $x $yvdd [top::y xcore_xref.vdd]
lay::via 4 $x $yvdd
top::run $yvdd $x $xea_vout
set x [expr {[top::x xcore_xstartup.vout] + 15.7}]
lay::via 4 $x $yvout
top::drop $x $yvout [top::y xcore_xstartup.vout]
lay::via 3 $x [top::y xcore_xstartup.vout]
lay::via 4 7.5 $yvout
top::drop 7.5 $yvout [top::y xdivider.top]
top::stub [top::y xdivider.top] [top::x xdivider.top] 7.5
lay::portlabel vout metal5 [expr {$xea_vout - 20}] $yvout

# gnd: trunk from the pass leaf's corner, drops to the divider, the limiter, the start-up, and the
# amplifier's bottom track on the way up to the reference's strap
set x [top::x xpass.gnd]
lay::via 4 $x [expr {$ptop - 1}]
lay::wire metal5 $x [expr {$ptop - 1}] $x $ygnd $top::wt
set xref_gnd [top::x xcore_xref.gnd]
top::run $ygnd $x $xref_gnd $top::wt
lay::via 4 5.5 $ygnd
top::drop 5.5 $ygnd [top::y xdivider.gnd]
top::stub [top::y xdivider.gnd] [top::x xdivider.gnd] 5.5
# the limiter's gnd pad and vin strap on its bottom edge
set x [expr {$xlim + 47.05}]
set y [expr {$ylim + 1.0}]
lay::via 4 $x $ygnd
top::drop $x $ygnd $y
lay::via 3 $x $y
set x [expr {[top::x xcore_xstartup.gnd] - 0.3}]
lay::via 4 $x $ygnd
top::drop $x $ygnd [top::y xcore_xstartup.gnd]
lay::via 3 $x [top::y xcore_xstartup.gnd]
lay::via 4 $xref_gnd $ygnd
top::drop $xref_gnd $ygnd [top::y xcore_xref.gnd]
lay::via 3 $xref_gnd [top::y xcore_xea.gnd]
lay::portlabel gnd metal5 [expr {$xref_gnd - 60}] $ygnd

# vin: up from the pass leaf's plane to the amplifier's top track, then along the upper channel to the
# start-up's strap and the limiter's
# the pass leaf's vin track runs 6 um under its top edge
set xvin [expr {[top::x xcore_xea.vin] + 109}]
top::drop $xvin [expr {$ptop - 6}] $yvin
lay::via 3 $xvin [top::y xcore_xea.vin]
lay::via 4 $xvin $yvin
set xsu_vin [top::x xcore_xstartup.vin]
set xlim_vin [expr {$xlim + 42.89}]
top::run $yvin $xlim_vin $xvin $top::wt
top::drop $xsu_vin [top::y xcore_xstartup.vin] $yvin
lay::via 4 $xsu_vin $yvin
lay::wire metal4 $xlim_vin [expr {$ylim + 5.0}] $xlim_vin $yvin 3.0
foreach dy {-0.6 0 0.6} {lay::via 4 $xlim_vin [expr {$yvin + $dy}]}
lay::portlabel vin metal4 $xlim_vin [expr {$yvin - 5}]

# gate: from the pass leaf straight up to the amplifier's out track; the start-up's pull-down joins it
# over the amplifier on metal5
set xg [top::x xpass.gate]
set yout [top::y xcore_xea.out]
top::drop $xg [expr {$ptop - 1}] $yout
lay::via 3 $xg $yout
set y [top::y xcore_xstartup.gate]
top::stub $y [top::x xcore_xstartup.gate] $xgate
lay::via 4 $xgate $y
lay::fill metal4 [expr {$xgate - 0.2}] [expr {$y - 0.2}] [expr {$xgate + 0.2}] [expr {$y + 0.2}]
top::run $y $xgate $xg
lay::via 4 $xg $y

# casc: from the pass leaf straight up to the amplifier's casc track
set x [top::x xpass.casc]
top::drop $x [expr {$ptop - 1}] [top::y xcore_xea.casc]
lay::via 3 $x [top::y xcore_xea.casc]

# fb: from the divider's left edge down to its trunk, across to the vertical channel and up to the
# amplifier's left edge
set y [top::y xdivider.fb]
top::stub $y [top::x xdivider.fb] 9.5
top::drop 9.5 $yfb $y
lay::via 4 9.5 $yfb
top::run $yfb 9.5 $xfb $top::wt
lay::via 4 $xfb $yfb
top::drop $xfb $yfb [top::y xcore_xea.fb]
top::stub [top::y xcore_xea.fb] [top::x xcore_xea.fb] $xfb

# vref: from the reference's right strap, down to the upper channel and into the vertical channel, to
# the start-up's and the amplifier's tracks
set x [top::x xcore_xref.vref]
top::drop $x $yvref [top::y xcore_xref.vref]
lay::via 4 $x $yvref
top::run $yvref $xvref $x
lay::via 4 $xvref $yvref
top::drop $xvref [top::y xcore_xstartup.vref] $yvref
top::stub [top::y xcore_xstartup.vref] [top::x xcore_xstartup.vref] $xvref
top::stub [top::y xcore_xea.vref] [top::x xcore_xea.vref] $xvref

# ibias: from the reference's left strap, down to the upper channel and into the amplifier
set x [top::x xcore_xref.ibias]
top::drop $x $yibias [top::y xcore_xref.ibias]
lay::via 4 $x $yibias
set xea_ibias [top::x xcore_xea.ibias]
top::run $yibias $x $xea_ibias
lay::via 4 $xea_ibias $yibias
top::drop $xea_ibias [top::y xcore_xea.ibias] $yibias
lay::via 3 $xea_ibias [top::y xcore_xea.ibias]

# isense: up the vertical channel and over the reference to its top edge
top::stub [top::y xcore_xstartup.isense] [top::x xcore_xstartup.isense] $xisense
top::drop $xisense [top::y xcore_xstartup.isense] [top::y xcore_xref.isense]
lay::via 3 $xisense [top::y xcore_xref.isense]

# kick: up the vertical channel into the reference, then over it on metal5 to its left strap
set y [expr {[top::y xcore_xref.kick]}]
top::stub [top::y xcore_xstartup.kick] [top::x xcore_xstartup.kick] $xkick
top::drop $xkick [top::y xcore_xstartup.kick] $y
lay::via 4 $xkick $y
top::run $y [top::x xcore_xref.kick] $xkick
lay::via 4 [top::x xcore_xref.kick] $y
