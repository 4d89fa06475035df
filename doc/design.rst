Design
======

Reference
---------

The reference puts out the NMOS threshold voltage extrapolated to 0 K, after Ueno, Hirose, Asai and Amemiya ("A 300 nW, 15 ppm/C, 20 ppm/V CMOS voltage reference circuit consisting of subthreshold MOSFETs", IEEE JSSC, 2009, Sections II and III). It runs from vout, so its whole current is the rail's minimum load. A self-biased current source (an 8:1 pair over a triode MOS resistor whose gate is on vref) sets 15 nA a branch in a PMOS mirror whose gate line is the kick port. Five branches feed a stack of sg13_hv NMOS of L = 2 um:

    vref = VGS(xma) - VGS(xmb) + VGS(xmc) - VGS(xmd) + VGS(xme)

The added devices (xma, xmc, xme) are single 1.1u/2u units at an inversion coefficient near 0.1. Each subtracted device (xmb, xmd) is 17 units at a third of the current, so each pair has a width ratio of 17 and a current ratio of 3 (K = 51), and no ratio in the reference exceeds 30. The pairs add the PTAT voltage that cancels the fall of the added gate-source voltages. The stack sits on the common substrate, and xmb with xmc and xmd with xme share their sources, so most of the body effect cancels within each pair. Cascodes with their gates on vref hold the subtracted devices' drains near 0.35 V against the rail. The copies ibias (20 nA into the amplifier's bias diode) and isense (5 nA into the start-up's hv NMOS diode) are PMOS fingers of the same mirror.

``scripts/sizing.py`` predicts the stack from the kit's fit (``scripts/vthfit.json``, made by ``scripts/vthfit.py``) at each device's own inversion level. For these sizes it predicts 0.7959 V with every bulk at its source and 0.8088 V on the common substrate, where zero drift would ask for a second pair of K = 84. With 2 um sinks the transistor stack on the common substrate reached near-zero drift (41 ppm/C at tt) with both pairs at K = 51 and 0.7996 V, because the bias current rises about as T^1.9, faster than the T^1.2 of I_spec at this length. The pair ratio was set then by runs of the reference alone at vdd 1.2 V, tt, with both pairs swept over 10, 14, 17, 20, 24 and 30 units. Of these, 17 gave the least drift and the vref nearest 0.80 V. The sinks are now 10 um long for matching (below), which raised the drift to 98 ppm/C at tt.

Figures from the reference bench (schematic, ``signoff sim signoff/regulator.toml ref --corner C``), with vdd = 1.2 V from zero:

=====================================  ============  ============  ============
figure                                 tt            slow          fast
=====================================  ============  ============  ============
vref (V)                               0.8003        0.8407        0.7568
vref at 0 C (V)                        0.7968        0.8407        0.7507
vref at 70 C (V)                       0.8023        0.8456        0.7568
drift, box over 0 to 70 C (ppm/C)      98            82            115
current from vdd (nA)                  111.1         86.9          148.9
ibias (nA)                             20.4          16.0          27.3
isense (nA)                            5.1           4.0           6.8
vref over vdd 1.056 to 1.344 V (mV)    0.36          0.38          0.36
=====================================  ============  ============  ============

vref moves by 5.1% at the slow corner and 5.4% at the fast one, the kit's own spread of the threshold voltage, and this is the largest term of the output's accuracy over corners. The reference does not start by itself from zero (vref stays near 19 mV without the kick), so the start-up must kick it.

Each subtracted device (xmb, xmd) carries only the 5 nA that its sink (20 nA) leaves after the added device's 15 nA, so a sink's error counts four times in its current, and with 2 um sinks the rail's mismatch sigma was 51.6 mV. Runs of the startup bench's mismatch samples outside the project, with the mismatch switched off in all but some devices, put 27.5 mV of it in the self-biased pair (xmn1, xmn2), 28.9 mV in the sinks (xs1, xs2), 14.5 mV in the stack and 5.3 mV in the amplifier. The pair and the sinks are now 10 um long, five times the area, and the sinks 1.3% narrower (7.9u) to put vref back near 0.80 V. The 30-sample sigma at tt and 8 uA is 24.4 mV (``sigma``).

Start-up
--------

An enable node en is lifted with vin by a 1 pF capacitor and held by an off PMOS. On a slow input ramp the capacitor carries little (about 150 pA on a 10 ms ramp to 1.5 V), so en is also fed by a DC lift from vin through xmu1, a 0.15u/25u PMOS with its gate on vout, and then either xmus, a 1u/1u NMOS on the kick's switch node ks (below), or xmu2, a second 0.15u/25u PMOS with its gate on the pass gate. xmus lifts en at power-up while ks is high, whatever the gate does and however slowly the input rises. xmu2 and the gate pull-down then hold each other on, so en stays high until the release path outruns the lift, even where ks falls before the release. With the gate at ground, xmu1 and xmu2 source 33 to 56 nA at 1.5 V and up to 334 nA at 3.0 V; once the reference runs (ks at ground) and the amplifier holds the gate near vin, the lift falls to picoamps at 1.5 V and at most 1.44 nA with the gate 0.6 V under a 3.0 V input (a DC deck of the pair alone at tt, ss and ff, 0 and 70 C, outside the project). While en is high, a bias chain from vin (five 0.15u/10u PMOS) pulls the pass gate down through a mirror (xms1). The amplifier is biased from a replica of the pass current (see Adaptive bias) even before the reference runs, and xms1 is sized so that its pull-up cannot then hold the gate against the start-up.

The reference is kicked by pulling its mirror's gate line low through a switch on a node of its own, ks, which is lifted with vin by 54 fF like en and pulled down by a 1u/10u NMOS on vref. The kick therefore ends when vref nears its working level, not at the release, and a kicked reference cannot hold vref above its level while the rail rises. The kick's limit is a 1u/10u NMOS with its gate on vout, so its current follows the rail and not the input. The reference needs the kick until vref turns on its own triode degeneration, which is why a switch pulled down by isense, at the first nanoamps of the reference, did not serve (see the failure notes).

The enable falls only through a series path that needs both the reference's isense copy and vout above two gate-source drops (xmv and xmvd), so the start-up is released only once the rail can hold the reference in its working state. The path's sink is 400 times isense, so en empties within microseconds once the condition holds, against the lift's few hundred nanoamps at most. After release the chain and both mirrors carry no current. Every start-up device is sg13_hv and no lv device connects to it.

Once released, en is held at ground while the reference runs. An inverter from vout on the chain's diode node nbs drives run high while the chain is off, and xmh1 on run in series with xmh2 on vref sinks the 2 uA that a 1.9 V edge in 1 us couples into en through its capacitor. The hold carries only the lift's remainder while en sits at ground, and it lets go when the reference stops (vref falls) or the rail collapses (run falls with vout), so the start-up re-arms after a sag deep enough to stop the reference and only then. The pause bench prints en's highest level after the return (``pause_en``). The gate pull-down draws 1 nA with en at 0.75 V at the fast corner and 70 C and needs more elsewhere (a DC sweep of the start-up alone at tt, ss and ff, 0 and 70 C, outside the project), so the row's limit is 0.5 V.

The start-up bench runs at each corner's own supply with no load and 8 uA (``startup_corner``), and at 1.5 V and 8 uA after a 10 ms input ramp through 1 kohm into 1 nF, held 40 ms (``startup_slow``); the ramp bench over 0.1 us, 10 us and 1 ms ramps to 2.0 and 3.0 V (``startup_peak``). 12 seeded mismatch samples at slow, 1.5 V and 8 uA (``startup_mismatch``) must start too.

Loop
----

The pass device is an sg13_hv PMOS of 80u/1u (eight fingers), which carries 8 uA at about 0.72 V source-gate at the slow corner, so the gate stays above 0.7 V at 1.5 V input. Cout is 100.8 pF of cap_cmim (ten 82 um units, 67,240 um2) and the tag adds 20 pF. At 8 uA the loop's last unity crossing is that of the inner loop from vout through Cc, the cascode and the gate, near gm_pass Cc / (2 pi C_gate C_out), and the amplifier's own nodes add phase lag from a few hundred kilohertz up. Cc is therefore kept small, which holds that crossing near 0.7 MHz, and Cout is large, because the rail's droop on a load step follows the load current over Cout times the same crossing.

The error amplifier is an NMOS pair (10u/5u) with a PMOS mirror from vin and NMOS cascodes over the pair. The tail carries the reference's ibias, 20 nA at typical. The cascodes' gate line hangs from the tail through a 1u/40u diode fed with a quarter of ibias, so the pair's drains stay 0.12 to 0.19 V above the tail over tt, slow and fast, at 0 and 8 uA, and follow vref less the pair's gate-source voltage. The earlier bias from two diodes to ground left the pair with 22 mV across it at fast and 70 C, and the rail 14 mV low.

Cc (3.2 pF) runs from vout into the source of the output cascode, so the gate is driven by a vin-referenced mirror and never tied to vout. That node carries its own 30 nA at typical, three times the pair's branch. A PMOS diode sources the same current into the gate and, through a second PMOS copy and an NMOS mirror, sets the sink at casc, so source and sink come from one branch. In dropout the PMOS copies run out of headroom, and the sink then starves with them rather than pinning the gate at ground. Every device of the buffer is built of 1u fingers, because a 1u device against a 3u one left the buffer a third out of balance from the narrow-width shift of the threshold, and the rail 40 mV high. The gate is damped by 10 Mohm of rhigh in series with 2 pF to vin, which sets the margin at no load. The resistor lies in an n-well on vin, so its capacitance to its body (about 0.24 pF, spread along it) also holds the gate to vin. A direct 0.34 pF from gate to vin keeps the gate following vin above 1 MHz, where the wiring and junctions to ground would otherwise hold back about 30% of a ripple. The output cascodes are 1u long. The larger tail and buffer raised the regulator's quiescent current to 220 nA at typical, from 163 nA with a 10 nA tail and a 20 nA buffer.

Adaptive bias
-------------

A replica of the pass device (0.67u/1u, gate on the pass gate, source on vin) adds its current into the amplifier's bias diode. Its drain sits lower than the pass device's, so it copies between 1/120 (tt) and 1/100 (slow) of the pass current. At 8 uA it adds about 70 nA to the 20 nA from the reference, so the tail, the buffer and the cascode bias all rise four to six times, and the ratios that set the offset are kept. At no load it adds under 1 nA, so the quiescent current is unchanged.

The gate's damping network is what needs it. When the load falls from 8 to 0.8 uA, the gate must rise about 0.12 V within a microsecond, while 2 pF behind the damping resistor still holds the old gate voltage, and the class-A pull-up of the buffer must carry the difference through the resistor. With the replica the pull-up is about four times larger exactly when the load was high.

A copy of 1% of the pass current once stalled the start-up, because it biased the amplifier while vref was still near zero and the amplifier then pulled the gate up (see the failure notes). At 1/120 it still biases the amplifier before the reference runs, and the start-up's gate pull-down was widened to overcome it (see Start-up above). At slow and 1.5 V the loop bench's own start-up now comes within 2% of its end value after 0.57 ms at no load and 0.70 ms at 8 uA.

In dropout the replica would carry microamps. With the buffer's sink mirrored from ibias, as first built, the sink then outran its PMOS copy at 1.5 V and the gate stayed at ground after the input came back from a gap below the rail, with vout latched at vin. The pause bench covers that case (below), and the dropout tracker now keeps the gate, and so the replica, at its working level.

Figures
-------

From ``signoff run signoff/regulator.toml`` (the loop and psrr benches at 0 and 8 uA, the life bench) on the top cell's extraction, and at 0.8 uA from ``signoff sim signoff/regulator.toml loop psrr --corner tt,slow,fast --at iload=0.8u`` on the same netlist:

=========================================  ============  ============  ============
figure                                     tt            slow          fast
=========================================  ============  ============  ============
phase margin, no load (deg)                62.1          67.8          58.3
phase margin, 0.8 uA (deg)                 96.9          96.8          97.5
phase margin, 8 uA (deg)                   50.8          50.1          52.6
last unity crossing at 8 uA (kHz)          728           721           707
least PSRR at 8 uA (dB)                    20.4          19.5          21.5
frequency of that minimum (kHz)            174           174           174
least PSRR at 0.8 uA (dB)                  26.6          26.0          27.7
PSRR from 10 to 100 Hz at 8 uA (dB)        68.9          65.9          68.1
life, lowest vout (V)                      1.133         1.196         1.063
life, highest vout (V)                     1.230         1.288         1.169
life, droop on 0.8 to 8 uA (mV)            70.0          67.6          74.4
life, overshoot on 8 to 0.8 uA (mV)        30.5          28.2          34.3
=========================================  ============  ============  ============

The loop bench opens the loop at the pass gate with every device whose gate is that net on its probe's side (the pass fingers, the replica and the start-up's xmu2), so that every loop through the gate is cut at once, and takes the worst margin over every unity crossing. At the crossings of the ranges (tt, slow and fast, each at 0 and 70 C and at 1.5 and 3.0 V, ``signoff sim signoff/regulator.toml loop --corner tt,slow,fast --at temp=0,70 --at vdd=1.5,3.0 --at iload=0,8u``, outside CI) the least margin is 49.2 degrees at 8 uA (fast, 0 C, 1.5 V) and 52.5 degrees at no load (fast, 0 C), and the process and passive crossings give 49.0 degrees at slow_bcs and 8 uA (``doc/crossings.rst``). The life bench's load step falls on the falling edge of a reader dip, so each droop includes the input's 0.2 V step in 1 us.

Input below the rail
--------------------

When vin falls below vout the loop can no longer hold the rail, and what matters is the return: the gate must come back at its working source-gate voltage, because the pass device then carries whatever that voltage allows from the first nanosecond of the edge, and 8 pC above 1.20 V (0.14 V on Cout and the tag at the bcs corner) is all the margin there is. The gate is held by two additions to the amplifier.

The dropout tracker compares vout with a diode below vin. xtd, a 0.3u/0.5u PMOS diode from vin carrying 20 nA from the ibias line, sets y, and xtm, 2u/0.5u with its source on vout, conducts once vout comes within a few UT of vin. A 150 fF capacitor from y to vin lets y follow a fast input edge. xto takes the first 5 nA of xtm's current, so its exponential tail at the slow corner's 0.24 V of headroom never reaches the loop. The rest flows through xtk, a diode from d3 into casc, so that xto pulling d3 low cannot draw on casc and casc rises at most a diode below d3. In dropout the pair, the buffer's sink and Cc then draw from the rail instead of from the gate. The gate, no longer driven, follows vin on its own capacitors at the source-gate voltage it had, and the damping capacitor keeps its charge. The tracker's current scales with ibias, so its threshold holds at every load. In a gap at 1.1 V the pass device sits near the edge of saturation and the rail 60 to 140 mV under vin.

The overshoot brake lifts the gate when vout rises faster than the loop can follow, the one direction in which the class-A buffer is weak. A 1 pF capacitor from vout lifts q above its 2.5 nA bias, and once xkm, its mirror, outruns a 5 nA source at p, the PMOS diode at p drives xkpu, five times its size, onto the gate. At rest p sits at vin and xkpu is off, so the brake has no small-signal gain, though its devices' and wiring's capacitance on the gate counts near 1 MHz. It also carries the start-up's end: as the reference starts, vref passes fb within a few microseconds and the amplifier pulls the gate down, and the brake stops the rail's rise. On the top cell's extraction, a 0.1 us ramp to 3.0 V at slow and 8 uA peaks at 1.314 V with the 1 pF capacitor and at 1.362 V with 0.5 pF (the ramp bench, with the capacitor changed in the extracted netlist outside the project).

The tracker and the brake add 31 nA to the quiescent current at tt (251 nA, schematic), and the two together cost 1.3 to 1.9 dB of the least PSRR at 8 uA near 1 MHz (see the failure notes).

Three benches return the input from below the rail after one start-up each. The pause bench drops the input through 10 ohm to 1.1 V for 30 us with 1 us edges and brings it back to 1.5 or 3.0 V. The gaps bench drives the source four times to 0 V for 3 us with 1 us edges, 25 us apart, through 3 kohm into 1 nF, with the source raised by the drop across 3 kohm at the corner's supply so that each gap starts from vdd at the pin. The sag bench takes the source through the same 3 kohm to 1.2 V and then to 0.8 V for 200 us each, with 10 us edges. ``scripts/reduce.py returns`` reads each bench's trace and events, stops with an error if the pin did not fall below vout in a gap of the gaps bench, and prints the pin's minimum, the rail's peak after the first return, the time from each judged return until the rail stays in its window, and the final rail.

Figures on the top cell's extraction, from ``signoff run signoff/regulator.toml`` (the pause, gaps and sag benches at tt, slow and fast, 0.8 and 8 uA and, for the pause bench, returns to 1.5 and 3.0 V). The source-gate voltages are given against their level before the gap:

==================================================  ================  ================  ================
figure                                              tt                slow              fast
==================================================  ================  ================  ================
pause, peak after the return (V)                    1.198 to 1.203    1.259 to 1.263    1.136 to 1.140
pause, time back in the window (us)                 0.3 to 10.5       0.3 to 26.9       0.4 to 1.6
pause, gate's highest source-gate shift (mV)        -65 to 30         -230 to 11        12 to 22
pause, gate's lowest source-gate shift (mV)         down to -434      down to -432      down to -189
pause, gate's source-gate shift at the return (mV)  -65 to 30         -407 to 9         9 to 13
pause, gd's source-gate shift at the return (mV)    -230 to 6         -216 to 1         -18 to 9
pause, rail at the end of the gap at 1.1 V (V)      0.964 to 1.032    0.981 to 1.030    1.025 to 1.038
pause, en's highest level after the return (V)      0.003 to 0.014    0.003 to 0.016    0.002 to 0.010
gaps, peak after the first return (V)               1.198             1.258 to 1.259    1.137 to 1.138
gaps, back in the window after the last (us)        6 to 9            34 to 51          1.4 to 13
sag, peak after either return (V)                   1.202 to 1.205    1.261 to 1.262    1.166 to 1.167
sag, back in the window (us)                        5 to 29           23 to 1055        5 to 15
==================================================  ================  ================  ================

At 8 uA the gate never rises more than 22 mV above its working level in the gap, and at the return it sits within 13 mV of it at every corner, so the pass device comes back with its own current. At 0.8 uA the gate's source-gate voltage falls by up to 0.43 V in the gap, and at slow after a fall from 3.0 V it is still 0.41 V low at the return, with gd 0.22 V low behind the damping resistor. The rail, at 1.03 V at the end of that gap, then comes back into its window only as the loop brings the gate back, which is the 26.9 us of pause_back. Both depart from the working level on the side that lowers the pass current, not the side that sets the peak.

In the gaps and the 0.8 V sag at slow the rail collapses with the pin and the reference, fed from the rail, falls with it, so rail and reference come back together, which is what the longest times back are. During a gap at 1.1 V the rail sits 60 to 140 mV under the pin, below the window.

Choice of the scheme
--------------------

The compensation was chosen on the transistor loop, psrr and life benches. The linear small-signal deck used first had no capacitance from the gate to ground. A linear model of the same loop, run outside the project, came near the transistor loop at tt and 8 uA (8.7 against 7.3 dB, 41 against 38 degrees) only once about 80 fF from the gate to ground was added, because that capacitance, not the crossover, sets the rejection near 1 MHz. The deck was dropped.

The local loop formed by the pass device, Cc and the cascode's source conductance is a double integrator above gm_c/(2 pi Cc), and with the first damping network (2 Mohm and 2 pF) it crossed near 350 kHz with 33 to 38 degrees at 8 uA. Halving the damping resistor fixes the margin, but every ohm taken from it costs pull-up current on a load release. The schemes below were run on the project's loop, psrr and life decks at tt, slow and fast with the netlists changed as named, outside the project (schematic). The margins cover 0, 0.8 and 8 uA, and the life column gives the lowest and highest vout over the three corners.

.. list-table::
   :header-rows: 1

   * - scheme
     - phase margin (deg)
     - least PSRR at 8 uA (dB)
     - life bench, vout (V)
   * - 2 Mohm and 2 pF damping, Cc 3 pF, 20 nA buffer (before)
     - 32.5 to 82.9
     - 5.2 to 10.8
     - 1.026 to 1.362
   * - 1 Mohm and 2 pF, Cc 3 pF, cascode bias from the tail
     - 59.3 to 80.0
     - 13.2 to 17.4
     - 1.011 to 1.455
   * - 0.5 Mohm and 4 pF, Cc 6 pF
     - 55.5 to 68.7
     - 17.1 to 20.2
     - 1.004 to 1.617
   * - 1 Mohm and 2 pF, with a 1/160 replica
     - 60.9 to 83.5
     - 16.3 to 20.3
     - 1.021 to 1.350
   * - 2.5 Mohm and 2 pF, 1/120 replica, 20 nA tail, 40.3 pF, sink mirrored from ibias
     - 67.6 to 76.3
     - 14.8 to 16.1
     - 1.059 to 1.292
   * - the same, sink mirrored from the PMOS side (with the 2 um reference sinks, schematic)
     - 66.9 to 79.9
     - 13.8 to 15.2
     - 1.060 to 1.299
   * - the same, 0.15 pF gate to vin, core extracted
     - 31.4 to 74.1
     - 11.7 to 14.1
     - 1.067 to 1.296
   * - the same, 0.34 pF gate to vin, core extracted (chosen before)
     - 59.1 to 79.0
     - 16.4 to 17.2
     - 1.064 to 1.300
   * - 10 Mohm in an n-well on vin and 2 pF, Cc 3.2 pF, 100.8 pF, 1u output cascodes, 1 pF brake capacitor, top cell extracted (chosen)
     - 50.1 to 97.5
     - 19.5 to 21.5
     - 1.063 to 1.288

The margins in every row but the last come from a loop bench that moved only the pass fingers' gates onto its probe and left the replica's loop through the gate closed. With every gate on the pass gate on the probe's side, the scheme chosen before gives 23.3 to 27.7 degrees at 8 uA on the top cell's extraction, and the last row is chosen on that bench (see the failure notes).

Planted faults
--------------

Each circuit fault patches a block's schematic and its layout together, so that LVS still matches and the extraction carries the slip; signoff applies it to a copy of the project, rebuilds the layout (``make layout``) and reruns the row at tt, slow and fast. ``tests/faults/divider_tap.patch`` moves the divider's output to its lower node in the subcircuit's header, the divider's port label and the top cell's route, a slip that puts fb at a third of vout, and the divider_ratio row of ``signoff/core.toml`` reads an error of 50% at each corner. ``tests/faults/cc_on_gate.patch`` puts Cc's bottom plate on the pass gate in the pass leaf's schematic and layout, and the model_psrr_wide row reads the model's least PSRR at -0.03 to 0.16 dB (``doc/model.rst``). The layout's planted fault is described with the layout.

