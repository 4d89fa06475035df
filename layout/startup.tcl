# floorplan, bottom to top
#   p ring (gnd): mv and mvd side by side, then ms2 under the small row msw ms1 mrn mk, and at the
#     right end the column mis, mik, mkl
#   p ring (gnd) over the left: the hold pair mh1 mh2, mus, and mbd
#   n ring (vout) over that: mrp, in a well of its own
#   n ring (vin) over the right: the stack mb1 (top) to mb5 (bottom) under mlk and mlks, with xcks over it
#   n ring (vin) over both, sharing the line between them: the lift mu1 (top) over mu2
#   xcen to the left of the rings, its en plate led out at its right edge

namespace eval startup {}

# x of every diffusion stripe of a device of nf fingers, left to right; the generator labels no last
# stripe, so it is mirrored from the first about the gate centre
proc startup::stripes {inst nf} {
    set xs {}
    for {set k 0} {$k < $nf} {incr k} {
        set kind [expr {$k % 2 ? "S" : "D"}]
        lappend xs [lindex [lay::pin $inst.$kind$k] 0]
    }
    set first [lindex [lay::pin $inst.G0] 0]
    set last [lindex [lay::pin $inst.G[expr {$nf - 1}]] 0]
    lappend xs [lay::grid [expr {$first + $last - [lindex $xs 0]}]]
    return $xs
}

# the drain stripes (even) and the source stripes (odd)
proc startup::drains {inst nf} {
    set xs {}
    foreach {d s} [startup::stripes $inst $nf] {lappend xs $d}
    return $xs
}

proc startup::sources {inst nf} {
    set xs {}
    foreach {d s} [startup::stripes $inst $nf] {if {$s ne ""} {lappend xs $s}}
    return $xs
}

# via1 at (x, y0), metal2 to y, via2 onto the track at y
proc startup::drop {x y0 y} {
    lay::via 1 $x $y0
    lay::wire metal2 $x $y0 $x $y
    lay::via 2 $x $y
}

# via1 at (x, y0), metal2 to y, via1 down onto a ring line or a gate bar at y
proc startup::jump {x y0 y} {
    lay::via 1 $x $y0
    lay::wire metal2 $x $y0 $x $y
    lay::via 1 $x $y
}

# metal1 bar at y over the gate contacts from the first finger to the last, each half wide
proc startup::bar {first last y half} {
    set x0 [expr {[lindex [lay::pin $first] 0] - $half}]
    set x1 [expr {[lindex [lay::pin $last] 0] + $half}]
    lay::fill metal1 $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
}

proc startup::x {pin} {
    return [lindex [lay::pin $pin] 0]
}

# row heights
set ya 6.32
set ysmall 10.82
set yb 18.46
set yp 26.51
set prow 16.52
set pitch 1.6
set xs 41.59

# gate contact heights, w / 2 + 0.22 from a device's centre
set gtop [expr {$ya + 5.22}]
set gsmall [expr {$ysmall + 0.72}]
set gbtop [expr {$yb + 2.72}]

# device cells
set wide [lay::mos sg13_hv_nmos 10 1 8]
set sink [lay::mos sg13_hv_nmos 5 1 8]
set holdswitch [lay::mos sg13_hv_nmos 5 1 2]
set n4l2 [lay::mos sg13_hv_nmos 4 2]
set n1l10 [lay::mos sg13_hv_nmos 1 10]
set n1l2 [lay::mos sg13_hv_nmos 1 2]
set n1l1 [lay::mos sg13_hv_nmos 1 1]
set p1l10 [lay::mos sg13_hv_pmos 1 10]
set leak [lay::mos sg13_hv_pmos 0.3 1]
set chain [lay::mos sg13_hv_pmos 0.15 10]
set lift [lay::mos sg13_hv_pmos 0.15 25]
set cap [lay::cmim 25.8 25.8]
set kickcap [lay::cmim 6 6]

# placement
lay::place xcen $cap -16.25 14.0
lay::place xmv $wide 6.62 $ya
lay::place xmvd $wide 18.62 $ya
lay::place xms2 $sink 30.62 3.82
lay::place xmsw $n1l1 26.43 $ysmall
lay::place xms1 $n1l2 29.27 $ysmall
lay::place xmrn $n1l2 32.61 $ysmall
lay::place xmk $n1l1 35.45 $ysmall
lay::place xmis $n1l10 42.29 1.82
lay::place xmik $n1l10 42.29 $ya
lay::place xmkl $n1l10 42.29 $ysmall
lay::place xmh1 $holdswitch 2.48 $yb
lay::place xmh2 $holdswitch 15.86 $yb
lay::place xmus $n1l1 20.5 $yb
lay::place xmbd $n4l2 29.05 [expr {$yb + 0.5}]
lay::place xmrp $p1l10 6.91 $yp
for {set k 1} {$k <= 5} {incr k} {
    set py($k) [expr {$prow + (5 - $k) * $pitch}]
    lay::place xmb$k $chain $xs $py($k)
}
set yleak [expr {$py(1) + $pitch}]
lay::place xmlk $leak 37.05 $yleak
lay::place xmlks $leak 46.13 $yleak
lay::place xcks $kickcap 42.5 25.0
set xu 30.8
set yu2 27.96
set yu1 [expr {$yu2 + $pitch}]
lay::place xmu2 $lift $xu $yu2
lay::place xmu1 $lift $xu $yu1

# rings
lay::ring p 0 0 48.58 12.64
lay::ring p 0 14.64 31.34 22.28
lay::ring n 0 24.44 13.82 28.58
lay::fill nwell 0 24.44 13.82 28.58
lay::ring n 34.6 14.8 48.58 26.24
lay::fill nwell 34.6 14.8 48.58 26.24
lay::ring n 16.3 26.24 45.3 31.28
lay::fill nwell 16.3 26.24 45.3 31.28

# en
lay::strap -1.35 4.32 23.8 4.32 12.84 17.1 23.8
lay::track 4.32 -1.35 12.14
foreach x [startup::drains xmv 8] {startup::drop $x 6.325 4.32}
lay::track 12.84 -1.35 [startup::x xmsw.G]
startup::drop [startup::x xmsw.G] $gsmall 12.84
lay::track 17.1 -1.35 3.86
foreach x [startup::drains xmh1 2] {startup::drop $x [expr {$yb + 0.005}] 17.1}
# the leaker's stripe is led out sideways, to keep via1 clear of its gate contacts
lay::wire metal1 37.72 $yleak 38.15 $yleak 0.16
startup::drop 38.15 $yleak 23.8
# mu2's stripe is led out sideways, to keep via1 clear of its gate contacts
lay::wire metal1 [startup::x xmu2.S] $yu2 [expr {$xu + 13.35}] $yu2 0.16
lay::track 23.8 -1.35 [expr {$xu + 13.35}]
startup::drop [expr {$xu + 13.35}] $yu2 23.8

# eu, and the lift's gates: mu1 on vout, led left to the vout ring, and mu2 on the pass gate, up a
# metal4 strap from the gate track
lay::wire metal1 [expr {$xu - 12.84}] $yu2 [expr {$xu - 12.84}] $yu1 0.26
foreach y [list $yu2 $yu1] {
    lay::fill metal1 [expr {$xu - 12}] [expr {$y - 0.385}] [expr {$xu + 12}] [expr {$y + 0.385}]
}
lay::stack 19.5 $yu1 1 3
lay::track $yu1 12.0 19.5
lay::via 2 12.0 $yu1
lay::wire metal2 12.0 28.58 12.0 $yu1
lay::via 1 12.0 28.58
lay::strap 35.0 8.5 $yu2 8.5
lay::stack 35.0 $yu2 1 4
# mus: drain up metal2 to a metal1 link between the lift's rows, onto eu; source to the en track;
# gate up a metal4 strap from the ks track
set ylink [expr {$yu2 + $pitch / 2}]
lay::via 1 [startup::x xmus.D] $yb
lay::wire metal2 [startup::x xmus.D] $yb [startup::x xmus.D] $ylink
lay::via 1 [startup::x xmus.D] $ylink
lay::wire metal1 [expr {$xu - 12.84}] $ylink [startup::x xmus.D] $ylink 0.16
startup::drop [startup::x xmus.S] $yb 23.8
lay::strap [startup::x xmus.G] 7.6 [expr {$yb + 0.72}] 7.6
lay::stack [startup::x xmus.G] [expr {$yb + 0.72}] 1 4

# ed
foreach x [startup::sources xmv 8] {startup::drop $x 6.325 8.32}
foreach x [startup::drains xmvd 8] {startup::drop $x 6.325 8.32}
lay::track 8.32 2.485 24.14
startup::bar xmvd.G0 xmvd.G7 $gtop 0.48
startup::drop 17.93 $gtop 8.32

# ev
foreach x [startup::sources xmvd 8] {startup::drop $x 6.325 3.52}
foreach x [startup::drains xms2 8] {startup::drop $x 3.825 3.52}
lay::track 3.52 14.485 36.14

# isense
# the bottom gate contacts of ms2 and the lower gate strip of mis share one bar
set gbar 1.1
lay::fill metal1 25.31 1.015 37.5 1.18
lay::fill metal1 36.97 $gbar 37.23 1.5
lay::stack 45.0 2.54 1 3
lay::track 2.54 45.0 49.2
lay::portlabel isense metal3 49.05 2.54

# vout
startup::bar xmv.G0 xmv.G7 $gtop 0.48
startup::drop 5.93 $gtop 13.64
startup::drop 39.0 $gsmall 13.64
lay::track 13.64 5.93 39.0
lay::portlabel vout metal3 6.5 13.64
lay::wire metal1 12.1 $yp 13.82 $yp 0.26
lay::stack 8.0 24.44 1 4
lay::strap 8.0 13.64 24.44 13.64

# vref, also up a metal4 strap to the gate bar of the hold's mh2
lay::stack 45.0 5.6 1 3
lay::track 5.6 25.79 49.2
lay::portlabel vref metal3 49.05 5.6
lay::strap 25.79 5.6 $gbtop 5.6 $gbtop
lay::track $gbtop 25.79 [startup::x xmh2.G1]
lay::stack [startup::x xmh2.G1] $gbtop 1 3
startup::bar xmh2.G0 xmh2.G1 $gbtop 0.48

# gate
startup::drop [startup::x xms1.D] $ysmall 8.5
lay::track 8.5 [startup::x xms1.D] 49.2
lay::portlabel gate metal3 49.05 8.5

# kick
lay::stack [startup::x xmk.D] $ysmall 1 3
lay::track $ysmall [startup::x xmk.D] 49.2
lay::portlabel kick metal3 49.05 $ysmall

# kx
lay::wire metal1 36.14 $ysmall 37.1 $ysmall 0.26

# ks
startup::drop [startup::x xmk.G] [expr {$ysmall - 0.72}] 7.6
startup::drop 37.1 [expr {$ya + 0.005}] 7.6
lay::track 7.6 [startup::x xmus.G] 47.5
lay::wire metal1 45.03 $yleak 45.46 $yleak 0.16
lay::stack 45.03 $yleak 1 3
lay::track $yleak 45.03 47.5
lay::strap 47.5 7.6 25.0 7.6 $yleak

# nbs
startup::drop [startup::x xmsw.D] $ysmall 9.3
startup::drop [startup::x xms1.G] [expr {$ysmall - 0.72}] 9.3
startup::drop [startup::x xmrn.G] [expr {$ysmall - 0.72}] 9.3
lay::track 9.3 [startup::x xmsw.D] [startup::x xmrn.G]
# the gate of ms1 carries nbs up from its top contact to the bottom gate contact of mbd
startup::jump [startup::x xms1.G] $gsmall [expr {$yb + 0.5 - 2.22}]
lay::fill metal1 27.73 [expr {$yb + 0.5}] 28.16 [expr {$gbtop + 0.08}]
startup::drop 29.6 $gbtop 23.0
startup::drop 11.0 [expr {$yp - 0.72}] 23.0
lay::track 23.0 11.0 29.6

# run
startup::drop [startup::x xmrn.D] $ysmall 14.44
lay::track 14.44 1.72 [startup::x xmrn.D]
lay::via 2 1.72 14.44
lay::wire metal2 1.72 14.44 1.72 $yp
lay::via 1 1.72 $gbtop
lay::via 1 1.72 $yp
startup::bar xmh1.G0 xmh1.G1 $gbtop 0.48

# eh
startup::drop [startup::x xmh1.S1] [expr {$yb + 0.005}] 19.8
foreach x [startup::drains xmh2 2] {startup::drop $x [expr {$yb + 0.005}] 19.8}
lay::track 19.8 [startup::x xmh1.S1] 26.9

# nb1 to nb5
# the stack is chained at alternate ends, mb1's right end on vin and mb5's left end on nb5
lay::wire metal1 [expr {$xs - 5.33}] $py(1) [expr {$xs - 5.33}] $py(2) 0.26
lay::wire metal1 [expr {$xs + 5.33}] $py(2) [expr {$xs + 5.33}] $py(3) 0.26
lay::wire metal1 [expr {$xs - 5.33}] $py(3) [expr {$xs - 5.33}] $py(4) 0.26
lay::wire metal1 [expr {$xs + 5.33}] $py(4) [expr {$xs + 5.33}] $py(5) 0.26
lay::wire metal1 [expr {$xs - 5.7}] $prow [expr {$xs - 5.33}] $prow 0.16
startup::drop [expr {$xs - 5.7}] $prow 12.84
startup::drop [startup::x xmsw.S] $ysmall 12.84
lay::track 12.84 [startup::x xmsw.S] [expr {$xs - 5.7}]

# gnd
foreach x [startup::sources xms2 8] {startup::jump $x 3.825 0}
foreach inst {xms1 xmrn} {startup::jump [startup::x $inst.S] $ysmall 12.64}
foreach x [startup::sources xmh2 2] {startup::jump $x [expr {$yb + 0.005}] 14.64}
foreach y [list 1.82 $ya $ysmall] {lay::wire metal1 47.485 $y 48.58 $y 0.26}
lay::wire metal1 30.24 [expr {$yb + 0.5}] 31.34 [expr {$yb + 0.5}] 0.26
lay::wire metal1 0 12.64 0 14.64
lay::wire metal1 31.34 12.64 31.34 14.64
# One metal1 plate covers the stack's gate contacts, fed from the p ring through metal2.
lay::fill metal1 [expr {$xs - 4.5}] [expr {$py(5) - 0.385}] [expr {$xs + 4.5}] [expr {$py(1) + 0.385}]
startup::jump 44.5 12.64 $prow
lay::stack 3.0 0 1 3
lay::track 0 2.5 3.5
lay::portlabel gnd metal3 3.35 0

# vin
lay::wire metal1 [expr {$xs + 5.3}] $py(1) 48.58 $py(1) 0.16
lay::wire metal1 [startup::x xmu1.S] $yu1 45.3 $yu1 0.16
lay::wire metal1 34.6 $yleak 36.43 $yleak 0.16
lay::fill metal1 36.23 $yleak 36.65 [expr {$yleak + 0.45}]
lay::wire metal1 46.75 $yleak 48.58 $yleak 0.16
lay::fill metal1 46.53 $yleak 46.95 [expr {$yleak + 0.45}]
lay::strap -29.45 14.0 20.5 20.5
lay::track 20.5 -29.45 34.6
lay::stack 34.6 20.5 1 3
lay::wire metal4 39.2 25.0 39.2 26.24
lay::stack 39.2 26.24 1 4
lay::portlabel vin metal4 -29.45 17.0
