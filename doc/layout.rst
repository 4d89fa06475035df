Layout
======

The regulator's six leaf cells (ref, startup, ea, divider, pass and limiter) are drawn in Magic by
``layout/core.tcl``, and the top cell ``regulator`` places them and draws the routes between them. Each device
size is drawn once by the kit's own generator (``sg13g2::sg13_hv_nmos_draw`` and the like, and
``sg13g2::cap_cmim_draw`` with guard 0), and the leaf files place those cells and wire them by hand.
``layout/lib.tcl`` holds the few drawing helpers that the leaves share: a device cell, a placement, a
drop from a pin to a track, a track, a strap, a via stack, a guard ring from the kit's own
``sg13g2::guard_ring``, a port label, and a drawn leaf taken as a cell to place (its port labels as pins). Every path, track and strap is written in the leaf's file.

The kit's extraction has no n-well capacitance, and LVS takes no plain capacitor, so the divider's and
the limiter's well junctions are estimated lines (``*well:``) in their schematics, at 0.1 fF/um2 of well
area and 0.5 fF/um of perimeter, a usual figure for an n-well on a p substrate. ``scripts/wells.py``
adds them to Magic's extraction of each leaf and of the top cell (``build/wells/CELL.spice``), which is
the netlist that every check simulates.

Leaf cells
----------

=========  ===================  =============  =======================================
cell       size (um)            area (um2)     devices and ports matched by LVS
=========  ===================  =============  =======================================
ref        186.87 x 50.215      9,385          21 devices, 6 ports
startup    79.15 x 32.56        2,578          26 devices, 7 ports
ea         164.34 x 37.96       6,240          36 devices, 8 ports
divider    127.6 x 82.65        10,546         14 devices, 3 ports
pass       518.22 x 185.26      96,005         49 devices, 5 ports
limiter    50.12 x 13.67        686            6 devices, 2 ports
regulator  543.39 x 291.115     158,230        the six leaves, 3 ports
=========  ===================  =============  =======================================

The six leaves hold 125,440 um2 of the top cell's 158,230 um2; the rest is the channels and the room
left beside the reference and over the divider. Sizes are printed by ``make layout``, areas by
signoff's LVS.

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
xkq. xcf (25.8 um) lies over the brake mirror and xcy (10 um) over the pull-up ring.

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
(two 5u/1u fingers each, xmh2's gates on vref through a metal4 strap from the vref track), then xmus, its gate on a metal4 strap from the ks track, and xmbd. xmrp sits above it in an n-well ring on vout. The vin
n-well ring over the right holds the chain xmb1 to xmb5 under the leakers xmlk and xmlks, and the
6 um kick capacitor xcks lies over that ring. A third n-well ring on vin, over the chain's and sharing its top line, holds the lift xmu1 over xmu2 (0.15u/25u each); xmu1's gate plate is led to the vout ring on metal2 and metal3, and xmu2's comes up a metal4 strap from the gate track. The 25.8 um enable capacitor sits to the left.
isense, vref, gate and kick leave on short metal3 tracks at the right edge.

.. image:: layout_startup.png

Limiter
-------

The four diodes of the stack (0.5u/10u) sit two by two on the left, each in an n-well of its own with
a ring of well taps on its source. The chain starts at xp1 (top right, on vin), runs left to xp2, down
to xp3 and right to xp4, whose drain is g. Each drain is tied to its own gate and jumps on metal2 onto
the next ring, and xp3 and xp4 take their right stripe as drain so that the chain turns back towards
the sink. The rings stand 0.6 um from the devices rather than 1 um, because each well's junction loads
n1, n2 or n3, and every well is 14.76 x 4.58 um. One ring of substrate taps on the right holds the
pull-down xpd and the sink xs (four 10u/0.5u fingers). xpd is a thin-oxide device, so it stands 2.5 um
from the sink, which keeps the thick-oxide marker grown around the sink and the ring clear of it. g
runs on metal2 from xp4 over the drain of xpd to both gate bars of the sink.

.. image:: layout_limiter.png

Every stripe of the sink carries via1 and metal2 along its whole length. The three drain stripes rise
through via2 into a metal3 vin plate over the upper half of the device, and the two source stripes into
a metal3 gnd plate over the lower half. Both plates are 4.8 um tall and run on to the right edge. The
gnd plate also reaches the bottom edge beside the ring, whose right side it picks up through a column
of vias, and a 3 um metal4 strap carries vin from its plate down to the bottom edge. xp1's ring joins
the vin plate on a 0.5 um metal3 track.

====  ======  ==================================  ============  ======
port  layer   pad (um)                            label (um)    edge
====  ======  ==================================  ============  ======
vin   metal3  x 40.98 to 49.3, y 5.71 to 10.51    47.8, 8.11    right
vin   metal4  x 41.39 to 44.39, y -1.33 to 10.51  42.89, -0.83  bottom
gnd   metal3  x 44.8 to 49.3, y -1.33 to 5.31     47.8, 2.91    right
gnd   metal3  the same pad                        47.05, -0.83  bottom
====  ======  ==================================  ============  ======

Pad coordinates are from the leaf's origin, the bottom left ring line of the diode stack. The
thick-oxide marker around the p ring sets the bottom edge, 0.27 um below its taps.

Divider
-------

The diode stack sits at the bottom in one ring of substrate taps, with xcf and xcn to its right, and
the capacitor array fills the rest of the leaf in two rows of four 29.7 um units. Each of the stack's
5u/1u units has an n-well of its own inside a ring of well taps on its source, and the wells are 2 um
apart. The lower capacitor row is turned half a turn, so the array is point-symmetric about its middle,
leads included. Every unit has both taps on the edge that faces the channel between the rows. The
bottom plate is tapped through a via4 on its margin, and the top plate is led out on TopMetal1 past
the bottom plate. Each tap reaches its track on a metal4 stub 0.2 to 3.5 um long. xcf and xcn are drawn
the same way, turned so that their taps face the channel over the stack.

.. image:: layout_divider.png

The channel over the stack carries gnd, n1, fb and top, and so does the channel between the capacitor
rows. They are joined by metal4 straps in the three gaps of the lower row (fb, n1, gnd), and top runs
down under the bottom plate of a c3 unit, which is on top itself. The three ports are metal3 pads at
the left edge: gnd and top at the ends of their tracks over the stack, and fb at the end of its track
between the rows.

================  ====================================================================================
group             arrangement
================  ====================================================================================
diode stack       two 5u/1u units each: ``D xm1 xm2 xm3 xm3 xm2 xm1 D``, drains all on the left, every
                  unit and dummy in its own 5.16 x 8.48 um n-well (43.8 um2, 27.3 um perimeter)
capacitor array   two 29.7 um units each: ``D xc1 xc2 xc3`` over ``xc3 xc2 xc1 D``, with 1 um between
                  bottom plates; the dummies have both plates on gnd
================  ====================================================================================

Magic's extraction gives the top plates about 5.6 aF/um2 to the substrate, because it does not treat
the MIM bottom plate as a shield. About 20 fF of the 23.5 fF it reports from fb to gnd comes from this,
and about 10 fF of the figure from n1 to gnd.

Pass device
-----------

Cout fills the left 416 um of the leaf as twenty 82 x 41 um halves in four rows of five, abutted so that
their metal5 plates form one gnd plate, and one TopMetal1 plate covers them all on vout. The kit allows
at most 5,625 um2 of MIM in one device (MIM.g), so each 82 um unit of the schematic is drawn, and
netlisted, as two halves. Cc sits 2 um to the right, its top plate joined to Cout's on TopMetal1. The
pass device lies over Cc in a vin ring of well taps, with xcg beside it, and its drains come down on
metal2 to a metal3 bus that a via stack carries up to Cc's top plate. xcd takes the right end, with the
damping resistor over it in an n-well with a ring of well taps on vin, as tall as Cout. The leaf holds
no NMOS and no substrate tap, so in the top cell its substrate is tied by the rings of the leaves over it. Magic writes rhigh without nSD and EXTBlock, so
``scripts/rhigh_layers.py`` adds them to the GDS after Magic, as the kit's PCell draws them, before
every check. It finds the bodies by their cell's name (``rhigh...``), because Magic writes rppd with
the same layers.

.. image:: layout_pass.png

Along the top edge, gate runs on metal3 to xcg's top plate and the resistor's first segment, and vin
runs on metal4 from the pass device's ring over the resistor's ring, which it takes through a via stack,
to a strap down the right edge onto xcd's bottom plate. Every port is a metal4 strap that ends at the top
edge: gnd over Cout's top left corner (also reachable from the left edge), then casc, vout and gate
beside the pass device, and vin at the top right corner (also reachable from the right edge). The
leaf's extraction gives the gate 21.7 fF to the substrate and 16.7 fF to vin, and vout 191 fF of
wiring (174 fF of it to gnd and the substrate). casc carries 38 fF, 30 fF of it to the substrate and
gnd, nearly all from Cc's bottom plate.

==================  ============================================================================
group               arrangement
==================  ============================================================================
pass device         eight 10u/1u fingers, the five drain stripes outermost, gate contacts on one
                    metal1 bar at the top, sources jumping to the ring's top side on metal2
Cout                ``xco1 .. xco5`` left to right in the lower two rows and ``xco6 .. xco10`` in
                    the upper two, the halves ``_1`` below ``_2``, MIMs 1.2 um apart
damping resistor    25 straight 0.5u/135.2u segments at 1.4 um pitch, joined on metal1 at the
                    bottom and the top in turn, gate at the top of the leftmost and gd at the
                    bottom of the rightmost, just over xcd
==================  ============================================================================

Top cell
--------

``layout/regulator.tcl`` reads the six leaves from their GDS (kept as they are, so the rhigh layers
that ``scripts/rhigh_layers.py`` adds to the pass leaf stay in it) and places them: the pass leaf along
the bottom with its ports on its top edge, a 10 um channel over it, then the divider, the limiter, the
start-up and the amplifier in one row, a second channel, and the reference over the start-up and the
amplifier. The start-up's ports face the amplifier's left edge across a 12 um vertical channel. The
instances are named after the schematic's hierarchy (``xcore_xea`` and so on), so the flat extraction
keeps the schematic's net names.

.. image:: layout_regulator.png

Routes are drawn by hand in that file. Metal5 runs horizontally in the channels and over the leaves
where they hold no capacitor, and metal4 runs vertically, down into a leaf through via3 onto its
metal3 track or through via4 onto its metal4 strap, placed clear of the leaves' own straps. The lower
channel carries the vout, gnd and fb trunks (metal5, 1 um). gate and casc rise straight from the pass
leaf into the amplifier's out and casc tracks, and vin rises from the pass leaf's vin track to the
amplifier's top track and runs along the upper channel to the start-up and the limiter. The vertical
channel carries vref, gate, kick, isense and fb between the start-up and the amplifier, and isense and
kick on up into the reference. vref, vdd (vout), gnd and ibias come down from the reference's straps
into the upper channel. The IP's ports are labelled on the vin strap over the limiter (metal4) and on
the vout and gnd trunks (metal5). Metal5 is hidden in the picture, with the plates.

Checks
------

``make layout`` draws the six leaves into ``build/layout/CELL.gds`` in one Magic run, adds the rhigh
layers to the pass leaf, draws the top cell in a second run, extracts the divider, the limiter and the
top cell (``signoff extract``) and adds the well estimates. ``signoff run signoff/core.toml`` runs the
kit's KLayout DRC deck (one thread) and Magic and netgen LVS on each leaf, extracts each with its wiring
capacitance, and runs a row on each leaf alone: vref (vref_range), the amplifier's offset as a unity
follower through the pass leaf (ea_offset), the start-up's current after release (release_current),
the divider's ratio from power-up (divider_ratio), the limiter's current at 2.2 V (limiter_current),
and the pass leaf's gate resistance to vin at 300 kHz (gate_resistance), which LVS cannot give because
it does not compare resistor bodies. ``signoff run signoff/top.toml`` checks the top cell (DRC, LVS
against the whole schematic, extraction) and its start-up from zero at 8 uA (top_startup).
``signoff run signoff/regulator.toml`` simulates every bench of the whole regulator on the top cell's
one extraction, and the benches of one leaf (ref, limleak, clamp) on that leaf's extraction.
``make layout-png`` redraws the pictures (``doc/layout_CELL.png``) from the GDS with
``scripts/layout_png.py``. The capacitor plates, metal5, the thick-oxide and pSD layers and the
devices' terminal letters are hidden in them, and the n-well and MIM layers are drawn in outline.

A planted layout fault, ``tests/faults/pair_finger_swapped.patch``, wires one fb finger of the input pair
onto the casc track; LVS of the ea leaf catches it.
