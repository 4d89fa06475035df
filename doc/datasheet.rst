bogtag regulator
================

A nanopower series regulator for a passive UHF RFID tag on IHP SG13G2. It takes the rectified antenna voltage (vin, 1.5 to 3.0 V) and holds a 1.20 V rail (vout) for the tag's logic and memory from 0 to 70 C, untrimmed, with a quiescent current of 250 nA at typical. A subthreshold Vth0 reference fed from the rail sets vref near 0.80 V, a nanoamp sg13_hv error amplifier drives an sg13_hv PMOS pass device, and a PMOS divider of ratio 2/3 closes the loop. The loop is compensated through the amplifier's output cascode with a damped gate, so the pass gate stays referred to vin and the rail rejects input ripple up to 10 MHz. A shunt limiter holds vin below 3.3 V. When vin falls below the rail and returns, a dropout tracker and an overshoot brake keep the rail in its window.

Block diagram
-------------

::

   vin ──┬──────────────┬─────────────────────┬──────────────────────┐
         │              │                     │                      │ source
      limiter        startup            ea (from vin)           pass (hv PMOS)
         │           │     │ pulls    fb ──(+)    out ── gate ───────┤ gate
        gnd          │     └─ gate    vref ─(-)   casc ── Cc ──┐     │ drain
                     │ isense, kick       ibias                │     │
                     │                      │                  └─────┴── vout ──┬── tag load
                    ref (from vout) ── vref, ibias                               ├── Cout
                                                                                 └── divider ── fb

Every block is drawn in Magic from the kit's device generators, and the top cell ``regulator`` places the six leaves with their routes (``doc/layout.rst``). ``doc/design.rst`` gives the design of each block.

Ports
-----

=====  ==========  ==================================================
port   direction   function
=====  ==========  ==================================================
vin    supply in   rectified input, 1.5 to 3.0 V
vout   supply out  regulated rail, 1.20 V, 0 to 8 uA
gnd    ground
=====  ==========  ==================================================

Operating conditions
--------------------

=================================  ==================================================================
condition                          range
=================================  ==================================================================
input vin                          1.5 to 3.0 V, from the rectifier's storage of at least 1 nF
load on vout                       0 to 8 uA DC, steps between 0.8 and 8 uA with 100 ns edges, with
                                   the tag's 20 pF. A step from no load to 8 uA takes the rail below
                                   its window at the fast corner (1.030 V on the life bench with no
                                   load as its low level, run outside CI).
temperature                        0 to 70 C
corners                            tt (27 C, 2.0 V); slow (ss, 0 C, 1.5 V, wcs resistors, capacitors
                                   and HBT); fast (ff, 70 C, 3.0 V, bcs)
trim                               none
=================================  ==================================================================

Characteristics
---------------

Every row of ``signoff/regulator.toml`` from ``signoff run signoff/regulator.toml`` (all benches at tt, slow and fast), with the worst figure over the corners and where it falls. The regulator rows run on the top cell's extraction, the six leaves with their routes; the reference, limiter and clamp rows run on that leaf's extraction alone, and divider_ratio on the divider's, in ``signoff/core.toml``. The sigma and startup_mismatch rows use seeded mismatch samples. The model rows compare the Verilog-A model (``doc/model.rst``) with the same transistor netlists.

==================  ============================================================  ======================  ================  ============================
row                 figure                                                        limit                   worst             where
==================  ============================================================  ======================  ================  ============================
vout_low            lowest vout, vin 1.5 to 3.0 V, 0 and 8 uA, 0, 70 C            at least 1.056 V        1.1226 V          fast, 8 uA, 0 C
vout_high           highest vout, same sweep                                      at most 1.344 V         1.2672 V          slow, 0 uA, 70 C
sigma               vout sigma, 30 mismatch samples                               at most 36 mV           29.0 mV           tt, 8 uA
psrr_band           least PSRR, 10 to 100 Hz, 8 uA                                at least 30 dB          65.9 dB           slow
psrr_wide           least PSRR up to 10 MHz, 8 uA                                 at least 12 dB          19.5 dB           slow
iq                  input current, no load, 2.0 V                                 at most 600 nA          250 nA            tt
iq_hot (stretch)    input current, no load, 2.0 V, 70 C                           at most 1500 nA         361 nA            fast
pm                  phase margin, 0 and 8 uA, every unity crossing                at least 45 deg         50.1 deg          slow, 8 uA
settle              within 2% after a 10 us ramp to 2.0 V                         at most 2 ms            0.29 ms           slow, 0 uA
limiter_leak        limiter current at 2.2 V                                      at most 10 nA           2.93 nA           fast
clamp               highest vin as 10 uA charges 1 nF from the corner's supply    at most 3.3 V           3.290 V           slow
function_tt_low     lowest vout through the life bench                            at least 1.056 V        1.1325 V          tt
function_tt_high    highest vout through the life bench                           at most 1.344 V         1.2297 V          tt
function_low        lowest vout through the life bench                            at least 1.056 V        1.0634 V          fast
function_high       highest vout through the life bench                           at most 1.344 V         1.2879 V          slow
tc (stretch)        drift, box method, 0 to 70 C                                  at most 200 ppm/C       106 ppm/C         tt
model               model against transistors on vout, input sweep                at most 10 mV           0.40 mV           slow
startup_final       vout after start-up at 2.0 V                                  1.056 to 1.344 V        1.1330 V          fast, 8 uA
startup_corner      vout after start-up at the corner's supply                    1.056 to 1.344 V        1.1333 V          fast, 8 uA
startup_mismatch    vout after start-up, 12 samples, 1.5 V, 8 uA                  1.056 to 1.344 V        1.2890 V          slow, sample 2
startup_slow        vout after a 10 ms ramp to 1.5 V via 1 kohm, 8 uA             1.056 to 1.344 V        1.1328 V          fast, 8 uA
startup_peak        rail's peak over 0.1 us, 10 us and 1 ms ramps                 at most 1.344 V         1.3141 V          slow, 8 uA, 3.0 V
psrr_source         PSRR change from a 10 ohm to a 10 kohm source                 at most 1 dB            0.003 dB          fast
divider_ratio       fb/vout error at 10 us, 1 ms and 100 ms                       at most 0.5%            0.27%             slow
vref_range          vref from zero at 1.2 V                                       0.75 to 0.95 V          0.7556 V          fast
ref_current         reference current from the rail                               at most 130 nA          110.5 nA          tt
min_load            reference current from the rail                               at least 50 nA          86.3 nA           slow
pause_final         vout 2 ms after a 30 us gap at 1.1 V                          1.056 to 1.344 V        1.1328 V          fast, 8 uA, 1.5 V
pause_peak          peak after the gap's return to 1.5 or 3.0 V                   at most 1.344 V         1.2629 V          slow, 8 uA, 3.0 V
pause_back          time back in the window after the return                      at most 2000 us         26.9 us           slow, 0.8 uA, 3.0 V
pause_en            start-up enable after the return                              at most 0.5 V           0.016 V           slow, 8 uA, 3.0 V
gaps_peak           peak after four 3 us gaps to 0 V through 3 kohm               at most 1.344 V         1.2586 V          slow, 0.8 uA
gaps_final          vout 3 ms after the gaps                                      1.056 to 1.344 V        1.1333 V          fast, 8 uA
gaps_back           time back in the window after the last gap                    at most 2000 us         51 us             slow, 0.8 uA
sag_peak            peak after 200 us sags to 1.2 and 0.8 V                       at most 1.344 V         1.2624 V          slow, 8 uA
sag_final           vout 3 ms after the sag to 0.8 V                              1.056 to 1.344 V        1.1333 V          fast, 8 uA
sag_back            time back in the window after either sag                      at most 2000 us         1055 us           slow, 8 uA
model_psrr          model against the psrr bench, 8 uA                            at most 3 dB            2.14 dB           slow
model_psrr_wide     the model's least PSRR, 8 uA                                  at least 12 dB          21.5 dB           slow
==================  ============================================================  ======================  ================  ============================

The life bench (reader dips of 0.2 V from 0.2 V above the corner's supply (3.0 V at fast), for 12.5 us every 25 us with 1 us edges, and load steps of 0.8 to 8 uA and back in 100 ns) gives these load-step figures, measured from the mean of vout over the 10 us before each step by ``make plots`` (``signoff sim signoff/regulator.toml psrr life --corner tt,slow,fast -j 3 --out build/plots``, top cell extracted). Each step falls on the falling edge of a reader dip, so the droop includes the input's 0.2 V step in 1 us.

==========================================  ============  ============  ============
figure                                      tt            slow          fast
==========================================  ============  ============  ============
droop on 0.8 to 8 uA (mV)                   70.0          67.6          74.4
time of the droop's minimum (us)            1.78          1.73          1.89
overshoot on 8 to 0.8 uA (mV)               30.5          28.2          34.3
time of the overshoot's maximum (us)        1.86          1.99          1.95
==========================================  ============  ============  ============

Curves
------

Output against input at no load and 8 uA, transistors (top cell extracted) and model, from the model bench's run (``make records-model``), drawn by ``make plots``:

.. image:: line.png

PSRR at the pin against frequency at 8 uA, from the psrr bench (top cell extracted, ``make plots``):

.. image:: psrr.png

Load steps of 0.8 to 8 uA and back through the life bench (top cell extracted, ``make plots``):

.. image:: loadstep.png

Output against temperature, from the model fitted at each corner (``make records-temperature``, drawn by ``make plots``). The model follows temperature through vref(T) and the thermal voltage only:

.. image:: temperature.png

Input below the rail
--------------------

When vin falls below vout the loop cannot hold the rail, which then follows the input down. What the IP holds is the return. The pass gate keeps its working source-gate voltage through the gap, so the pass device comes back with its own current, and the start-up stays disarmed while the reference runs. On the benches of the whole class, each after one start-up, on the top cell's extraction (rows above):

* a 30 us gap to 1.1 V through 10 ohm with 1 us edges, back to 1.5 or 3.0 V: the rail peaks at 1.263 V at most and is back in its window within 27 us;
* four 3 us gaps of the source to 0 V through 3 kohm into 1 nF, as a reader's amplitude modulation makes: the rail peaks at 1.259 V and is back within 52 us of the last gap;
* 200 us sags through 3 kohm to 1.2 V and to 0.8 V: the rail peaks at 1.262 V and is back within 1.06 ms.

In the deep gaps and the sag to 0.8 V at slow the rail collapses with the pin and the reference, fed from the rail, falls with it, so rail and reference come back together. During a gap at 1.1 V the rail sits 60 to 140 mV under the pin, below the window. The figures at each corner and load are in ``doc/design.rst``, and the crossings (slow at 3.0 V, fast at 1.5 V) in ``doc/crossings.rst``.

Area
----

==============================================================  ============
part                                                            area (um2)
==============================================================  ============
core leaves (ref, startup, ea)                                  18,204
divider                                                         10,546
pass leaf (pass device, Cout, Cc, damping network, xcg)         96,005
of which Cout, twenty 82 x 41 um cap_cmim halves                67,240
limiter                                                         686
whole IP, top cell ``regulator``, 543.39 x 291.115 um           158,230
==============================================================  ============

Areas are signoff's LVS figures (``signoff run signoff/core.toml`` and ``signoff/top.toml``). The
floorplan is in ``doc/layout.rst``.

Placing the IP
--------------

``xschem/regulator.sym`` is the IP's symbol, with vin (in), vout (out) and gnd (inout) in the order of
the subcircuit. Its netlist line is the instance alone, so the tag's deck includes the IP's netlists
(``netlist/regulator.spice`` and the blocks under it) or the top cell's extraction. A tag's top level
feeds vin from the rectifier's storage capacitor, takes its logic and memory supply from vout, and
ties gnd to the tag's substrate ground:

.. code-block:: text

   * tag top level
   .include regulator/netlist/regulator.spice
   .include regulator/netlist/core.spice
   * ... the six leaves' netlists, or the extraction in their place
   xrect rf_p rf_n vrect gnd rectifier
   cstore vrect gnd 1n
   xreg vrect vdd gnd regulator
   xlogic vdd gnd clk data tag_logic

In xschem the symbol is placed as any subcircuit (``C {regulator.sym} ...``), with label pins on its
three pins. The IP's own 100.8 pF output capacitor is inside the pass leaf, so the tag adds no
capacitor on vout; its rectifier's storage capacitor stands in front of vin. The layout's ports are the
vin strap over the limiter (metal4) and the vout and gnd trunks in the channel over the pass leaf
(metal5).

Records
-------

``doc/records.rst`` holds the records too long for CI, each with its make target and source: the output over 0 to 70 C at each corner and the ripple spectrum under the life bench's input (model), PSRR from 1 Hz to 10 MHz at 0, 0.8 and 8 uA (model), and 300 mismatch samples at typical on the schematic (sigma 25.1 mV, every sample inside the window).

Open items
----------

* At the crossing slow_bcs (ss, 0 C, 1.5 V, bcs passives) and 8 uA the rail is back in its window 2984 us after the 200 us sag to 0.8 V, over the 2000 us of sag_back (a run outside CI, ``doc/crossings.rst``); at the corners of CI the row holds, at most 1055 us at slow.
* The clamp row's peak at slow is 3.290 V, 10 mV inside its limit. With less storage on vin the input can rise above 3.3 V at slow.
* The life bench's lowest vout at fast is 1.0634 V, 7 mV inside the window.
* The model carries no start-up and no return from below the rail, its parameters other than vref(T) and the thermal voltage keep their values from the corner's own temperature, and its PSRR is held to the transistors only at 8 uA (``doc/model.rst``).
