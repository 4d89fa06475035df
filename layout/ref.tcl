# floorplan, bottom to top, every row centred on x = xc
#   stack ring: threshold chain, 37 units of 1.1u/2u, with the tracks s1 and s2 over its lower side
#   channel 1: chain tracks and sink drains
#   ring b: sinks (8 units of 1.975u/10u) under current-source row 3, gate line n1 between them
#   channel 2
#   ring a: current-source rows 1 and 2 (each 1 unit of xmn1 and 8 of xmn2), gate line n1 between them
#   channel 3
#   pmos ring: mirror rows 1 and 2 (20 units of 2u/10u), gate line kick between them
#   channel 4
# to the right, xkb, xkd, xmr0 and xmr1 in a ring of their own, with xcf over it

namespace eval ref {
    variable reach      ;# reach(Y) = x of every drop onto the track at height Y
}

# a row of unit cells from x0 to the right; unit(ROW,DEVICE) lists the instances of each device
proc ref::row {row cell x0 pitch y devices} {
    set i 0
    foreach device $devices {
        set inst ${row}_$i
        lay::place $inst $cell [expr {$x0 + $i * $pitch}] $y
        lappend ::unit($row,$device) $inst
        incr i
    }
}

# source to the ring line at yr, beside the strip to clear the end of the gate contact
proc ref::tie {inst yr} {
    lassign [lay::pin $inst.S] x y
    set edge [expr {$yr < $y ? $y + 0.08 : $y - 0.08}]
    lay::fill metal1 [expr {$x + 0.07}] $edge [expr {$x + 0.37}] $yr
}

# drain, source and the gate contact on the ring's side all onto the ring line at yr
proc ref::dummy {inst yr} {
    lassign [lay::pin $inst.D] xd y
    lassign [lay::pin $inst.S] xs
    set edge [expr {$yr < $y ? $y - 0.2 : $y + 0.2}]
    lay::fill metal1 [expr {$xd - 0.13}] $edge [expr {$xs + 0.13}] $yr
}

# drain strip onto the gate line at yg
proc ref::link {inst yg} {
    lassign [lay::pin $inst.D] x y
    set edge [expr {$yg > $y ? $y + 0.5 : $y - 0.5}]
    lay::fill metal1 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] $yg
}

# drain strip onto the unit's own top gate contact
proc ref::diode {inst} {
    lassign [lay::pin $inst.D] x y
    lassign [lay::pin $inst.G] xg yg
    lay::fill metal1 [expr {$x - 0.13}] [expr {$y + 0.3}] [expr {$x + 0.29}] [expr {$yg + 0.08}]
}

# a gate line over the contacts of two facing rows, from the first unit's gate to the last one's
proc ref::gateline {first last y0 y1 {half 4.98}} {
    set x0 [expr {[lindex [lay::pin $first.G] 0] - $half}]
    set x1 [expr {[lindex [lay::pin $last.G] 0] + $half}]
    lay::fill metal1 $x0 $y0 $x1 $y1
}

proc ref::drop {pin y {dx 0}} {
    variable reach
    lay::drop $pin $y $dx
    lappend reach($y) [expr {[lindex [lay::pin $pin] 0] + $dx}]
}

# via1 at (x, y0) on a wide metal1 shape, metal2 to y1, via2 onto the track there
proc ref::riser {x y0 y1} {
    variable reach
    lay::via 1 $x $y0
    lay::wire metal2 $x $y0 $x $y1
    lay::via 2 $x $y1
    lappend reach($y1) $x
}

# the track at y over every drop onto it and the given x
proc ref::track {y args} {
    variable reach
    set xs [concat $reach($y) $args]
    lay::track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

proc ref::step {y} {
    return [lay::grid [expr {$y + 0.8}]]
}

# cells
set punit [lay::mos sg13_hv_pmos 2 10]
set nunit [lay::mos sg13_hv_nmos 2 10]
set sinkunit [lay::mos sg13_hv_nmos 1.975 10]
set chainunit [lay::mos sg13_hv_nmos 1.1 2]
set cascode [lay::mos sg13_hv_nmos 10 0.5 8 {botc 0}]
set degeneration [lay::mos sg13_hv_nmos 0.3 10]
set filter [lay::cmim 42 42]

set xc 70.1
set long 11.3
set short 3.3

# heights: ring lines, rows and the tracks of each channel, at 0.8 um
set ch0(s1) 0.8
set ch0(s2) 1.6
set ring(stack) {1.0 5.0}
set row(stack) 3.0

set y 5.0
foreach net {db dd v1 v3 vref s2 s1} {set ch1($net) [set y [ref::step $y]]}
set y [ref::step $y]
set ring(b) [list $y [expr {$y + 8.0}]]
set row(k) [expr {$y + 2.4}]
set row(c3) [expr {$row(k) + 3.2}]

set y [lindex $ring(b) 1]
foreach net {kick x0 n1} {set ch2($net) [set y [ref::step $y]]}
set y [ref::step $y]
set ring(a) [list $y [expr {$y + 8.0}]]
set row(c1) [expr {$y + 2.4}]
set row(c2) [expr {$row(c1) + 3.2}]

set y [lindex $ring(a) 1]
foreach net {kick x0 n1 ibias v1 v3 vref} {set ch3($net) [set y [ref::step $y]]}
set y [ref::step $y]
set ring(p) [list $y [expr {$y + 8.8}]]
set row(p1) [expr {$y + 2.7}]
set row(p2) [expr {$row(p1) + 3.4}]

set y [lindex $ring(p) 1]
foreach net {ibias vref v3 v1 n1 isense} {set ch4($net) [set y [ref::step $y]]}
set ytop $y

# threshold chain
# a, c and e sit in the middle with b and d alternating outwards; the b and d pair next to the
# middle is split so that a - b + c - d + e cancels a linear gradient.
ref::row s $chainunit [expr {$xc - 19 * $short}] $short $row(stack) {
    dummy
    xmb xmd xmb xmd xmb xmd xmb xmd xmb xmd xmb xmd xmb xmd xmb xmd xmb
    xma xmc xme
    xmd xmd xmb xmd xmb xmd xmb xmd xmb xmd xmb xmd xmb xmd xmb xmd xmb
    dummy
}

# sinks, abba abba
ref::row k $sinkunit [expr {$xc - 4.5 * $long}] $long $row(k) {dummy xs1 xs2 xs2 xs1 xs1 xs2 xs2 xs1 dummy}

# current source, xmn1 in the middle of each of the three rows
foreach r {c3 c1 c2} {
    ref::row $r $nunit [expr {$xc - 5 * $long}] $long $row($r) \
        {dummy xmn2 xmn2 xmn2 xmn2 xmn1 xmn2 xmn2 xmn2 xmn2 dummy}
}

# pmos mirror, point symmetric about the middle of the two rows
ref::row p1 $punit [expr {$xc - 5.5 * $long}] $long $row(p1) \
    {dummy xpb xmp1 xpa xpe xmp1 xpa xpc xmp2 xpe xpb dummy}
ref::row p2 $punit [expr {$xc - 5.5 * $long}] $long $row(p2) \
    {dummy xpb xpe xmp2 xpc xmp2 xpc xps xpa xmp1 xpb dummy}

# cascodes, degeneration and filter
set xm0 [expr {$xc + 71.4}]
set xm1 [expr {$xm0 + 42.0}]
set ring(m) {1.0 14.6}
set ym 8.2
lay::place xkb $cascode [expr {$xm0 + 5.0}] $ym
lay::place xkd $cascode [expr {$xm0 + 14.0}] $ym
lay::place xmr0 $degeneration [expr {$xm0 + 24.3}] $ym
lay::place xmr1 $degeneration [expr {$xm0 + 35.6}] $ym
set xcap [expr {$xm0 + 21.6}]
set ycap [expr {$ytop + 0.15 - 21.6}]
lay::place xcf $filter $xcap $ycap

# rings
lay::ring p [expr {$xc - 65.2}] [lindex $ring(stack) 0] [expr {$xc + 65.2}] [lindex $ring(stack) 1]
lay::ring p [expr {$xc - 65.2}] [lindex $ring(b) 0] [expr {$xc + 65.2}] [lindex $ring(b) 1]
lay::ring p [expr {$xc - 65.2}] [lindex $ring(a) 0] [expr {$xc + 65.2}] [lindex $ring(a) 1]
lay::ring n [expr {$xc - 69.2}] [lindex $ring(p) 0] [expr {$xc + 69.2}] [lindex $ring(p) 1]
lay::fill nwell [expr {$xc - 69.2}] [lindex $ring(p) 0] [expr {$xc + 69.2}] [lindex $ring(p) 1]
lay::ring p $xm0 [lindex $ring(m) 0] $xm1 [lindex $ring(m) 1]

# gnd: the p rings joined on the left and to the right-hand ring
lay::wire metal1 [expr {$xc - 65.2}] [lindex $ring(stack) 0] [expr {$xc - 65.2}] [lindex $ring(a) 1]
lay::wire metal1 [expr {$xc + 65.2}] [lindex $ring(stack) 0] $xm0 [lindex $ring(m) 0]

# gnd: sources and dummies
ref::tie [lindex $unit(s,xma) 0] [lindex $ring(stack) 0]
foreach inst $unit(s,dummy) {ref::dummy $inst [lindex $ring(stack) 0]}
foreach inst $unit(k,xs1) {ref::tie $inst [lindex $ring(b) 0]}
foreach inst $unit(k,xs2) {ref::tie $inst [lindex $ring(b) 0]}
foreach inst $unit(k,dummy) {ref::dummy $inst [lindex $ring(b) 0]}
ref::tie [lindex $unit(c3,xmn1) 0] [lindex $ring(b) 1]
foreach inst $unit(c3,dummy) {ref::dummy $inst [lindex $ring(b) 1]}
ref::tie [lindex $unit(c1,xmn1) 0] [lindex $ring(a) 0]
foreach inst $unit(c1,dummy) {ref::dummy $inst [lindex $ring(a) 0]}
ref::tie [lindex $unit(c2,xmn1) 0] [lindex $ring(a) 1]
foreach inst $unit(c2,dummy) {ref::dummy $inst [lindex $ring(a) 1]}
ref::tie xmr1 [lindex $ring(m) 0]

# gnd: filter's bottom plate
# The stack's pad would leave a notch against the ring's corner, so the corner is filled.
lassign [lay::pin xcf.bot] x y
set yline [lindex $ring(m) 1]
lay::stack $x $yline 1 4
lay::fill metal1 [expr {$xm0 - 0.08}] [expr {$yline - 0.15}] [expr {$x + 0.16}] [expr {$yline + 0.08}]
lay::strap $x $yline $y
lay::portlabel gnd metal4 $x [expr {($y + $yline) / 2.0}]

# vdd: sources and dummies
foreach device {xmp1 xmp2 xpa xpc xpe xpb} {
    foreach inst $unit(p1,$device) {ref::tie $inst [lindex $ring(p) 0]}
}
foreach device {xmp1 xmp2 xpa xpc xpe xpb xps} {
    foreach inst $unit(p2,$device) {ref::tie $inst [lindex $ring(p) 1]}
}
foreach inst $unit(p1,dummy) {ref::dummy $inst [lindex $ring(p) 0]}
foreach inst $unit(p2,dummy) {ref::dummy $inst [lindex $ring(p) 1]}

# vdd: cascode drains on a track of their own, strapped from the pmos ring
set yvdd 12.2
foreach inst {xkb xkd} {
    foreach strip {-3.52 -1.76 0 1.76 3.52} {
        lay::stack [expr {[lindex [lay::pin $inst.D0] 0] + 3.52 + $strip}] $yvdd 1 3
    }
}
set xvdd [expr {$xc + 69.2}]
set ymid [expr {($row(p1) + $row(p2)) / 2.0}]
lay::stack $xvdd $ymid 1 4
lay::track $yvdd $xvdd [expr {[lindex [lay::pin xkd.D0] 0] + 7.04}]
lay::strap $xvdd $yvdd $ymid $yvdd
lay::portlabel vdd metal4 $xvdd [expr {$ymid - 2.0}]

# kick: gate line between the mirror rows, xmp2 diodes onto it
set line(p) [expr {($row(p1) + $row(p2)) / 2.0}]
ref::gateline p1_1 p1_10 [expr {$row(p1) + 1.14}] [expr {$row(p2) - 1.14}]
foreach inst $unit(p1,xmp2) {ref::link $inst $line(p)}
foreach inst $unit(p2,xmp2) {ref::link $inst $line(p)}

# n1: gate lines between the current-source rows, xmn1 diodes onto them
set line(a) [expr {($row(c1) + $row(c2)) / 2.0}]
ref::gateline c1_1 c1_9 [expr {$row(c1) + 1.14}] [expr {$row(c2) - 1.14}]
ref::link [lindex $unit(c1,xmn1) 0] $line(a)
ref::link [lindex $unit(c2,xmn1) 0] $line(a)

# n1: the sinks' row is shorter, so row 3's gate contacts are joined on their own past its ends
set line(b) [expr {($row(k) + $row(c3)) / 2.0}]
ref::gateline k_1 k_8 [expr {$row(k) + 1.14}] [expr {$row(c3) - 1.14}]
ref::gateline c3_1 c3_9 [expr {$row(c3) - 1.30}] [expr {$row(c3) - 1.14}]
ref::link [lindex $unit(c3,xmn1) 0] $line(b)

# chain diodes
foreach device {xma xmc xme} {ref::diode [lindex $unit(s,$device) 0]}

# s1 and s2: the chain's sources go down, because the sinks' drains fall between them in channel 1
set strap(s1) [expr {$xc - 63.6}]
set strap(s2) [expr {$xc - 62.8}]

# s1
foreach inst [concat $unit(s,xmb) $unit(s,xmc)] {ref::drop $inst.S $ch0(s1)}
foreach inst $unit(k,xs1) {ref::drop $inst.D $ch1(s1)}
ref::track $ch0(s1) $strap(s1)
ref::track $ch1(s1) $strap(s1)
lay::strap $strap(s1) $ch0(s1) $ch1(s1) $ch0(s1) $ch1(s1)

# s2
foreach inst [concat $unit(s,xmd) $unit(s,xme)] {ref::drop $inst.S $ch0(s2)}
foreach inst $unit(k,xs2) {ref::drop $inst.D $ch1(s2)}
ref::track $ch0(s2) $strap(s2)
ref::track $ch1(s2) $strap(s2)
lay::strap $strap(s2) $ch0(s2) $ch1(s2) $ch0(s2) $ch1(s2)

# db
set strips {-2.64 -0.88 0.88 2.64}
foreach inst $unit(s,xmb) {ref::drop $inst.D $ch1(db)}
foreach strip $strips {lay::stack [expr {[lindex [lay::pin xkb.D4] 0] + $strip}] $ch1(db) 1 3}
ref::track $ch1(db) [expr {[lindex [lay::pin xkb.D4] 0] + 2.64}]

# dd
foreach inst $unit(s,xmd) {ref::drop $inst.D $ch1(dd)}
foreach strip $strips {lay::stack [expr {[lindex [lay::pin xkd.D4] 0] + $strip}] $ch1(dd) 1 3}
ref::track $ch1(dd) [expr {[lindex [lay::pin xkd.D4] 0] + 2.64}]

# straps on the left
set strap(kick) [expr {$xc - 68.4}]
set strap(x0) [expr {$xc - 67.6}]
set strap(n1) [expr {$xc - 66.8}]
set strap(ibias) [expr {$xc - 66.0}]
set strap(v1) [expr {$xc - 65.2}]
set strap(v3) [expr {$xc - 64.4}]

# v1
foreach inst [concat $unit(s,xma) $unit(s,xmb)] {ref::drop $inst.G $ch1(v1)}
foreach inst $unit(p1,xpa) {ref::drop $inst.D $ch3(v1)}
foreach inst $unit(p2,xpa) {ref::drop $inst.D $ch4(v1)}
ref::track $ch1(v1) $strap(v1)
ref::track $ch3(v1) $strap(v1)
ref::track $ch4(v1) $strap(v1)
lay::strap $strap(v1) $ch1(v1) $ch4(v1) $ch1(v1) $ch3(v1) $ch4(v1)

# v3
foreach inst [concat $unit(s,xmc) $unit(s,xmd)] {ref::drop $inst.G $ch1(v3)}
foreach inst $unit(p1,xpc) {ref::drop $inst.D $ch3(v3)}
foreach inst $unit(p2,xpc) {ref::drop $inst.D $ch4(v3)}
ref::track $ch1(v3) $strap(v3)
ref::track $ch3(v3) $strap(v3)
ref::track $ch4(v3) $strap(v3)
lay::strap $strap(v3) $ch1(v3) $ch4(v3) $ch1(v3) $ch3(v3) $ch4(v3)

# n1: both gate lines and the xmp1 drains
set xn1 [expr {$xc + $long - 2.5}]
ref::riser $xn1 $line(b) $ch2(n1)
ref::riser $xn1 $line(a) $ch3(n1)
foreach inst $unit(p1,xmp1) {ref::drop $inst.D $ch3(n1)}
foreach inst $unit(p2,xmp1) {ref::drop $inst.D $ch4(n1)}
ref::track $ch2(n1) $strap(n1)
ref::track $ch3(n1) $strap(n1)
ref::track $ch4(n1) $strap(n1)
lay::strap $strap(n1) $ch2(n1) $ch4(n1) $ch2(n1) $ch3(n1) $ch4(n1)

# kick: xmn2 drains and the pmos gate line
foreach r {c3 c1} {
    foreach inst $unit($r,xmn2) {ref::drop $inst.D $ch2(kick)}
}
foreach inst $unit(c2,xmn2) {ref::drop $inst.D $ch3(kick)}
ref::riser [expr {$xc + 0.5 * $long - 2.5}] $line(p) $ch3(kick)
ref::track $ch2(kick) $strap(kick)
ref::track $ch3(kick) $strap(kick)
lay::strap $strap(kick) $ch2(kick) $ch3(kick) $ch2(kick) $ch3(kick)
lay::portlabel kick metal4 $strap(kick) [expr {($ch2(kick) + $ch3(kick)) / 2.0}]

# x0: xmn2 sources, down to xmr0 on the right
set xx0 [expr {[lindex [lay::pin xmr0.D] 0] - 0.8}]
foreach r {c3 c1} {
    foreach inst $unit($r,xmn2) {ref::drop $inst.S $ch2(x0)}
}
foreach inst $unit(c2,xmn2) {ref::drop $inst.S $ch3(x0)}
ref::track $ch2(x0) $strap(x0)
ref::track $ch3(x0) $strap(x0) $xx0
lay::strap $strap(x0) $ch2(x0) $ch3(x0) $ch2(x0) $ch3(x0)
lassign [lay::pin xmr0.D] x y
lay::fill metal1 [expr {$xx0 - 0.3}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
lay::stack $xx0 $y 1 4
lay::strap $xx0 $y $ch3(x0) $ch3(x0)

# x1
lassign [lay::pin xmr0.S] x0 y
lassign [lay::pin xmr1.D] x1
lay::fill metal1 [expr {$x0 - 0.13}] [expr {$y - 0.08}] [expr {$x1 + 0.13}] [expr {$y + 0.08}]

# ibias
foreach inst $unit(p1,xpb) {ref::drop $inst.D $ch3(ibias)}
foreach inst $unit(p2,xpb) {ref::drop $inst.D $ch4(ibias)}
ref::track $ch3(ibias) $strap(ibias)
ref::track $ch4(ibias) $strap(ibias)
lay::strap $strap(ibias) $ch3(ibias) $ch4(ibias) $ch3(ibias) $ch4(ibias)
lay::portlabel ibias metal4 $strap(ibias) [expr {($ch3(ibias) + $ch4(ibias)) / 2.0}]

# isense
foreach inst $unit(p2,xps) {ref::drop $inst.D $ch4(isense)}
ref::track $ch4(isense) [expr {[lindex [lay::pin [lindex $unit(p2,xps) 0].D] 0] - 2.0}]
lay::portlabel isense metal3 [lindex [lay::pin [lindex $unit(p2,xps) 0].D] 0] $ch4(isense)

# vref: xme, xpe drains, cascode and degeneration gates, the filter's top plate on the right
set xvref [lindex [lay::pin xcf.top] 0]
foreach inst $unit(s,xme) {ref::drop $inst.G $ch1(vref)}
foreach inst $unit(p1,xpe) {ref::drop $inst.D $ch3(vref)}
foreach inst $unit(p2,xpe) {ref::drop $inst.D $ch4(vref)}
lassign [lay::pin xkb.G0] x0 ygate
lassign [lay::pin xkd.G7] x1
lay::fill metal1 [expr {$x0 - 0.23}] [expr {$ygate - 0.08}] [expr {$x1 + 0.23}] [expr {$ygate + 0.08}]
ref::riser [expr {[lindex [lay::pin xkb.D4] 0] + 4.5}] $ygate $ch1(vref)
set ygate [lindex [lay::pin xmr0.G] 1]
ref::gateline xmr0 xmr1 [expr {$ygate - 0.08}] [expr {$ygate + 0.08}]
ref::riser [lindex [lay::pin xmr0.G] 0] $ygate $ch1(vref)
ref::track $ch1(vref) $xvref
ref::track $ch3(vref) $xvref
ref::track $ch4(vref) $xvref
lay::strap $xvref $ch1(vref) $ch4(vref) $ch1(vref) $ch3(vref) $ch4(vref)
lay::portlabel vref metal4 $xvref [expr {($ch1(vref) + $ycap) / 2.0}]
