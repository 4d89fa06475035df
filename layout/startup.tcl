# floorplan, bottom to top
#   p ring (gnd): mv and mvd side by side, then a column of ms2 under mbd, then mis under the
#     small row msw ms1 mk mkl
#   n ring (vin) over the middle of the p ring: mlk, and the stack mb1 (top) to mb5 (bottom)
#   xcen to the left of both rings, its en plate led out at its right edge

namespace eval startup {}

# x of every diffusion stripe of an 8-finger device, left to right; the generator labels no last
# stripe, so it is mirrored from the first about the gate centre
proc startup::stripes {inst} {
    set xs {}
    foreach pin {D0 S1 D2 S3 D4 S5 D6 S7} {lappend xs [lindex [lay::pin $inst.$pin] 0]}
    set centre [expr {([lindex [lay::pin $inst.G3] 0] + [lindex [lay::pin $inst.G4] 0]) / 2.0}]
    lappend xs [lay::grid [expr {2 * $centre - [lindex $xs 0]}]]
    return $xs
}

# via1 at (x, y0), metal2 to y, via2 onto the track at y
proc startup::drop {x y0 y} {
    lay::via 1 $x $y0
    lay::wire metal2 $x $y0 $x $y
    lay::via 2 $x $y
}

set nrow 6.32
set prow 16.52
set pitch 1.6
set xs 24.17

# device cells
set wide [lay::mos sg13_hv_nmos 10 1 8]
set n4l2 [lay::mos sg13_hv_nmos 4 2]
set n2l2 [lay::mos sg13_hv_nmos 2 2]
set n1l10 [lay::mos sg13_hv_nmos 1 10]
set n1l2 [lay::mos sg13_hv_nmos 1 2]
set n1l1 [lay::mos sg13_hv_nmos 1 1]
set leak [lay::mos sg13_hv_pmos 0.3 1]
set chain [lay::mos sg13_hv_pmos 0.15 10]
set cap [lay::cmim 25.8 25.8]

# placement
lay::place xcen $cap -16.25 13.0
lay::place xmv $wide 6.62 $nrow
lay::place xmvd $wide 18.62 $nrow
lay::place xms2 $n4l2 26.3 3.52
lay::place xmbd $n4l2 26.3 9.32
lay::place xmis $n1l10 33.68 5.025
lay::place xmsw $n1l1 29.18 10.32
lay::place xms1 $n1l2 32.01 10.32
lay::place xmk $n1l1 34.84 10.32
lay::place xmkl $n2l2 37.67 10.32
lay::place xmlk $leak 16.0 $prow
for {set k 1} {$k <= 5} {incr k} {
    set py($k) [expr {$prow + (5 - $k) * $pitch}]
    lay::place xmb$k $chain $xs $py($k)
}

# rings
lay::ring p 0 0 39.97 12.64
lay::ring n 13.55 14.8 31.11 24.64
lay::fill nwell 13.55 14.8 31.11 24.64

# en
lay::strap -1.35 4.32 13.4 4.32 13.4
lay::track 4.32 -1.35 34.84
foreach {d s} [startup::stripes xmv] {startup::drop $d 6.325 4.32}
startup::drop 29.18 9.6 4.32
startup::drop 34.84 9.6 4.32
lay::track 13.4 -1.35 17.1
lay::wire metal1 16.67 $prow 17.1 $prow 0.16
startup::drop 17.1 $prow 13.4

# ed
foreach {d s} [startup::stripes xmv] {if {$s ne ""} {startup::drop $s 6.325 8.32}}
foreach {d s} [startup::stripes xmvd] {startup::drop $d 6.325 8.32}
lay::track 8.32 2.485 24.14
# xmvd's upper gate contacts, joined by a metal1 bar
lay::fill metal1 13.31 11.46 23.93 11.62
startup::drop 17.93 11.54 8.32

# ev
foreach {d s} [startup::stripes xmvd] {if {$s ne ""} {startup::drop $s 6.325 3.52}}
lay::track 3.52 14.485 25.11
lay::stack 25.11 3.52 1 3

# vout
# xmv's lower gate contacts, joined by a metal1 bar
lay::fill metal1 1.31 1.02 11.93 1.18
startup::drop 5.93 1.1 -0.8
lay::track -0.8 5.43 6.43
lay::portlabel vout metal3 6.25 -0.8

# isense
lay::wire metal1 27.2 5.745 28.8 5.745 0.16
lay::fill metal1 28.36 5.2 28.8 5.825
lay::stack 28.0 5.745 1 3
lay::track 5.745 28.0 40.6
lay::portlabel isense metal3 40.45 5.745

# nbs
lay::fill metal1 27.2 11.0 27.62 11.625
lay::wire metal1 27.49 10.325 28.49 10.325 0.26
startup::drop 28.49 10.325 8.3
startup::drop 32.01 9.6 8.3
startup::drop 37.67 9.095 8.3
lay::track 8.3 28.49 37.67

# nb1 to nb5
# the stack is chained at alternate ends, mb1's left end on vin and mb5's right end on nb5
lay::wire metal1 [expr {$xs + 5.33}] $py(1) [expr {$xs + 5.33}] $py(2) 0.26
lay::wire metal1 [expr {$xs - 5.33}] $py(2) [expr {$xs - 5.33}] $py(3) 0.26
lay::wire metal1 [expr {$xs + 5.33}] $py(3) [expr {$xs + 5.33}] $py(4) 0.26
lay::wire metal1 [expr {$xs - 5.33}] $py(4) [expr {$xs - 5.33}] $py(5) 0.26
lay::wire metal1 [expr {$xs + 5.33}] $prow [expr {$xs + 5.7}] $prow 0.16
lay::via 1 29.87 $prow
lay::wire metal2 29.87 10.325 29.87 $prow
lay::via 1 29.87 10.325

# kx
lay::wire metal1 35.53 10.325 36.48 10.325 0.26

# kick
lay::stack 34.15 10.325 1 3
lay::track 10.325 34.15 40.6
lay::portlabel kick metal3 40.45 10.325

# gate
lay::drop xms1.S 11.125
lay::track 11.125 33.2 40.6
lay::portlabel gate metal3 40.45 11.125

# gnd
lay::wire metal1 27.63 0 27.63 3.0 0.26
lay::wire metal1 38.875 5.025 39.97 5.025 0.26
lay::wire metal1 24.98 10.0 24.98 12.64 0.26
lay::wire metal1 30.68 10.3 30.68 12.64 0.26
lay::wire metal1 38.86 10.325 39.97 10.325 0.26
# One metal1 plate covers the stack's gate contacts, fed from the p ring through metal2.
lay::fill metal1 [expr {$xs - 4.5}] [expr {$py(5) - 0.385}] [expr {$xs + 4.5}] [expr {$py(1) + 0.385}]
lay::via 1 21.0 12.64
lay::wire metal2 21.0 12.64 21.0 $prow
lay::via 1 21.0 $prow
lay::stack 3.0 0 1 3
lay::track 0 2.5 3.5
lay::portlabel gnd metal3 3.35 0

# vin
lay::fill metal1 15.18 $prow 15.6 [expr {$prow + 0.45}]
lay::wire metal1 13.55 $prow 15.25 $prow 0.16
lay::wire metal1 13.55 $py(1) [expr {$xs - 5.3}] $py(1) 0.16
lay::strap -29.45 13.0 20.0 20.0
lay::track 20.0 -29.45 13.55
lay::stack 13.55 20.0 1 3
lay::portlabel vin metal4 -29.45 16.0
