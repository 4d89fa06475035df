Layout
======

The core's three leaf cells (ref, startup and ea) are drawn in Magic by ``layout/core.tcl``. Each device
size is drawn once by the kit's own generator (``sg13g2::sg13_hv_nmos_draw`` and the like, and
``sg13g2::cap_cmim_draw`` with guard 0), and the leaf files place those cells and wire them by hand.
``layout/lib.tcl`` holds the few drawing helpers that the leaves share: a device cell, a placement, a
drop from a pin to a track, a track, a strap, a via stack, a guard ring from the kit's own
``sg13g2::guard_ring``, and a port label. Every path, track and strap is written in the leaf's file.

The divider, the pass device with its capacitors, and the limiter stay schematic, with their estimated
wire loads.

Leaf cells
----------

=========  ===================  =============  =======================================
leaf       size (um)            area (um2)     devices and ports matched by LVS
=========  ===================  =============  =======================================
ref        186.87 x 50.215      9,385          21 devices, 6 ports
startup    79.15 x 29.86        2,364          23 devices, 7 ports
ea         164.34 x 35.5        5,836          37 devices, 8 ports
=========  ===================  =============  =======================================

The three leaves hold 17,585 um2. Sizes are printed by ``make layout``, areas by signoff's LVS.

Layers are used the same way in every leaf. Metal1 stays inside the devices, the guard rings, the
gate lines that join facing rows, and short local links. Metal2 carries vertical drops from a pin to a
channel, metal3 the horizontal tracks in the channels between rows, and metal4 the straps between
channels and the ports. Every row of NMOS sits in a ring of substrate taps on gnd, and every row of
PMOS in one n-well with a ring of well taps on the leaf's PMOS bulk (vdd for ref, vin for startup and
ea). The PMOS devices whose bulk is vout (xmrp in startup, xtm and xtp in ea) sit in n-wells of
their own. Each matched row has a dummy at each end with every terminal tied to its ring, and every
unit of a matched group has its drain on the same side.

Reference
---------

From bottom to top: the threshold chain in its own ring, a channel, the sinks and the third
current-source row in one ring, a channel, the first two current-source rows in one ring, a channel,
the two PMOS mirror rows in one n-well, and a last channel. xkb, xkd, xmr0 and xmr1 sit to the right in a
ring of their own, with the 42 x 42 um filter capacitor over it.

.. image:: layout_ref.png

========================  ================================================================================
group                     arrangement
========================  ================================================================================
threshold chain           one row of 37 units of 1.1u/2u and two dummies, at 3.3 um pitch. xma, xmc and xme
                          are in the middle; xmb and xmd alternate outwards and mirror each other about xmc,
                          except the pair next to the middle, which is split (b on the left, d on the right),
                          so that a - b + c - d + e cancels a linear gradient.
current source            three rows of ``D xmn2 x4, xmn1, xmn2 x4 D``: the three xmn1 units form the middle
                          column, so the 1:8 ratio holds row by row and both centroids coincide.
sinks                     ``D xs1 xs2 xs2 xs1 xs1 xs2 xs2 xs1 D`` beside the third current-source row, on its
                          n1 gate line.
PMOS mirror               two rows of ten 2u/10u units, point-symmetric about the middle of the pair of rows:
                          ``D xpb xmp1 xpa xpe xmp1 xpa xpc xmp2 xpe xpb D`` and
                          ``D xpb xpe xmp2 xpc xmp2 xpc xps xpa xmp1 xpb D``. Each three-unit copy's centroid
                          lies within a sixth of the pitch of the middle, except xpe (half a pitch); xpb's is
                          on it, and xps, one unit, is 1.5 pitches off.
========================  ================================================================================

Error amplifier
---------------

From bottom to top: the nn mirror beside the cascode-bias diode chain, the input pair with the
cascodes and the ibias mirror, the PMOS mirror row, and the np mirror. The PMOS mirror row continues
to the right with the adaptive-bias replica, the brake mirror, a ring that holds the brake's pull-up
with its diode and the tracker's diode xtd, and the tracker pair xtm and xtp. That pair has its bulk
on vout, so it sits in an n-well of its own, 1.9 um from the vin well. The brake sink has a ring of
its own between the ibias mirror and the brake mirror, with the drain of xkqd straight under that of
xkq. xcf (18.3 um) lies over the brake mirror and xcy (10 um) over the pull-up ring.

.. image:: layout_ea.png

The channel under the pair carries nn, ncas, casc, tail and d1, and fb and vref run over the pair to
the left edge. The channel over the ibias mirror carries y, d3, pb, vout, d4 and p to the rings on the
right. d4 leaves xtk over the cascodes and drops between the cascode and ibias rings, because it
would otherwise run beside out for 100 um. out runs under the PMOS rows as far as the pull-up, over the
substrate, so its capacitance to vin stays near 6 fF (20 fF in all); casc carries about 14 fF.

==================  ============================================================================
group               arrangement
==================  ============================================================================
input pair          two 5u/5u units each: ``D xm1 xm2 xm2 xm1 D``
PMOS mirror         two 1u/10u units each: ``D xmp1 xmp2 xmp2 xmp1 D``
ibias mirror        ``D xmnp xmb xmt xmtc xts xto xkb D``, each at its schematic width
nn mirror           ``D xmn xmnd xmn xmn D`` (1u units)
np mirror           ``D xmpn xmps xmpd xmps xmpd xmps xmpd xmcb D`` (1u units)
cascodes            xm1c, xm2c and xtk side by side on one gate line
brake mirror        ``D xkq xkd xkt D``, with 1u/10u dummies
brake sink          ``D xkqd xkm D`` (1u/2u units)
tracker             xtd at the right end of its vin ring, beside xtm in ``xtm xtp`` on vout, the gate
                    strips of both rings at one height
==================  ============================================================================

Start-up
--------

The bottom ring of substrate taps holds xmv and xmvd side by side (eight 10u/1u fingers each), then
xms2 (eight 5u/1u fingers) under the small row of xmsw, xms1, xmrn and xmk, and at the right end a
column of the 1u/10u devices xmis, xmik and xmkl. The lower gate contacts of xms2 and the lower gate
strip of xmis share one isense bar. A second ring over the left holds the hold pair, xmh1 and xmh2
(two 5u/1u fingers each, xmh2's gates on vref through a metal4 strap from the vref track), beside xmbd. xmrp sits above it in an n-well ring on vout. The vin
n-well ring over the right holds the chain xmb1 to xmb5 under the leakers xmlk and xmlks, and the
6 um kick capacitor xcks lies over that ring. The 25.8 um enable capacitor sits to the left.
isense, vref, gate and kick leave on short metal3 tracks at the right edge.

.. image:: layout_startup.png

Checks
------

``make layout`` draws the three leaves into ``build/layout/LEAF.gds`` (Magic runs once for each leaf).
``signoff run signoff/core.toml`` runs the kit's KLayout DRC deck (one thread) and Magic and netgen LVS
on each leaf, extracts each with its wiring capacitance, and runs the core's own rows on the extracted
leaves: the reference's vref at tt, slow and fast (vref_range), the amplifier's offset as a unity
follower through the pass device (ea_offset), and the start-up's current from vin after release
(release_current). ``signoff run signoff/regulator.toml`` simulates every row of the regulator with the
three leaves from their extraction, the 30-sample mismatch row too: it gives a sigma of 22.5 mV there,
against 24.4 mV with the same netlists on the schematic (``signoff sim signoff/regulator.toml startup
--schematic``, 30 samples at tt). ``make layout-png`` redraws the three pictures
(``doc/layout_LEAF.png``) from the GDS with ``scripts/layout_png.py``. The capacitor plates, the
thick-oxide and pSD layers and the devices' terminal letters are hidden in them, and the n-well and
MIM layers are drawn in outline.

A planted layout fault, ``tests/faults/pair_finger_swapped.patch``, wires one fb finger of the input pair
onto the casc track; LVS of the ea leaf catches it.
