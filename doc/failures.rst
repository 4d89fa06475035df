Design failures
===============

Divider well capacitance
   The PDK's model of the plain n-well junction was not accepted in the divider, so each well is an estimated plain capacitor, marked as such.

Divider capacitor ratio
   Compensating the strays at fb was first tuned with the stack removed and left the ratio 0.1% off. It was retuned with the stack in place.

Failed measure printing a figure
   A failed meas keeps its old value, so a bench printed a figure from a run that had failed. Every figure now starts at -1 and is printed only when found.

Limiter pull-down
   A long NMOS pull-down leaked too much at the fast corner, and a constant-current pull-down spread the onset too widely. A core NMOS at zero gate drive, whose leakage tracks the diodes' drop, holds the onset in place.

Limiter onset from a DC sweep
   A DC sweep found a false operating point of the limiter. Its figures come from transients.

Limiter sink size
   A 20u/1u sink overshot the clamp at a fast edge and a 10u/0.5u sink over-drove its gate. It is 40u/0.5u with four fingers.

Indirect compensation without damping
   Cc into the cascode's source alone left a resonance between the cascode's source conductance, the gate and the load, with negative phase margin at every corner in the linear deck. An extra current in the output cascode and a damped gate fixed it (see the design notes).

Load-tracking tail and start-up
   A 1% copy of the pass current into the amplifier's bias turned the amplifier on while the reference was still off. With vref near zero it pulled the gate up against the 12 nA start-up pull-down and held vout near 0.58 V. The copy was removed, and later put back at 1/120 (see the damping resistor below), where the start-up completes but takes about 1 ms longer at slow and 1.5 V.

Start-up at 8 uA
   With a scratch stand-in for the reference, start-up at 8 uA stalled near 0.5 V. On the transistor reference the same stall showed at tt, with the rail near 0.4 V for 50 to 100 ms at 8 uA and near 0.55 V for 5 ms at no load. The enable was pulled low by isense alone, and isense flows as soon as the kicked mirror conducts, so the start-up let go near 0.5 V. The reference then fell back towards its zero state, the amplifier was starved, and its current buffer held the gate up against nothing. The release now also needs vout above two gate-source drops (see the design notes).

Kick at full strength
   Pulling the kick line to ground forced the reference's mirror, ibias with it, to microamps. The amplifier's tail then pulled the gate down hard with vref near vout, and the rail ran to vin (2.0 V at tt) before the release. The kick is now a current-limited mirror of the start-up's bias.

Enable latch from a diode-topped chain
   An enable pull-up mirrored from a PMOS diode at the top of the start-up's bias chain left too little headroom at 1.5 V, and the start-up never began at tt or slow at 1.5 V. The diode and the pull-up were removed, because the release path no longer conducts while vout is low.

Reference with a short subtracted device
   A first reference subtracted one device of 820 fingers of 0.38u/0.45u, whose larger threshold shift over process cancelled most of the corner spread of vref. Its width ratio to the added device was over 200 and its pair ratio 39, which no matched layout holds, so the stack was rebuilt from L = 2 um devices with no ratio over 30, and vref now spreads with the kit's threshold.


Timestep too small at the release
   With ngspice's default abstol of 1 pA, the transient stopped with "timestep too small" at node vin when the start-up let go at 0 C and at the fast corner, 3.0 V. abstol is 0.1 pA for every run, which suits branches of a few nanoamps.

Operating point at zero input
   The source of the loop and psrr benches had no DC value, so the operating point was taken at vin = 0 and never matched the start-up transient. The source now has vdd as its DC value and keeps its ramp from zero. From scratch the operating point then fell into the zero state, so it is started from nodesets filled with the state at the end of the bench's own start-up.

Newton iterations from the nodesets
   At 0 C the operating point from the nodesets failed within the default 100 iterations, and gmin stepping then dropped the nodesets and found the zero state. The benches allow 2000 iterations for that solve.

Start-up plateau read as settled
   During the slow start-up the rail sits almost still (0.014 mV in 0.5 ms at 0.59 V, tt, 0 C, no load) while the gate and the reference still move, so a check of the rail's slope alone passed it. Every bench that reads a settled rail now also requires that state to be the operating point within 5 mV, and prints no figure otherwise.

Figures of an aborted transient
   At 3.0 V and 8 uA the ramp bench stopped with a time step too small at the start-up's release, and still printed the peak of the part that had run. Its steps are now at most 2 us, and every bench checks that its transient reached its stop time.

Worst value lost between runs
   A vector set inside a loop of runs belongs to the plot of that run, so the ramp and tc benches kept the last value instead of the worst. They keep their results in variables.

Temperature lost on reset
   The tc bench set the temperature before a reset, which brings back the deck's own temperature, so every point ran at 27 C and the coefficient read 0. The temperature is now set after each reset.

Clamp figure from the initial condition
   The clamp bench started its capacitor at the corner's supply, which at the fast corner is above the limiter's onset, so its peak was the starting voltage. The capacitor now starts at the supply but at most 2.0 V, and the bench prints the peak and the settled clamp voltage.

Start-up figures
   The startup bench wrote its trace under the column v(vout), which reduce.py settle does not read, and printed vout_final_v twice, once from meas and once from echo. The column is vout and each figure is printed once.

Damping resistor against a class-A pull-up
   The gate damping of 2 Mohm and 2 pF left 32.5 to 38.3 degrees at 8 uA and 5 to 11 dB of rejection near 400 kHz. Halving the resistor fixed both, but on a load release the gate must rise about 0.12 V while the 2 pF still holds the old voltage, and the amplifier's 25 nA pull-up could hold only 25 mV across 1 Mohm. The gate then followed the capacitor's slow charge and the rail overshot by 190 mV at tt (420 mV with 0.5 Mohm and 4 pF). A larger class-A buffer (60 nA) moved the overshoot little and shifted the rail at fast. The amplifier's bias now takes a 1/120 replica of the pass current, so its pull-up is large when the load was high, and the resistor is back at 2.5 Mohm.

Cascode bias from diodes to ground
   Two diodes to ground set the cascodes' gates, and at fast and 70 C they fell further than vref less the pair's gate-source voltage, leaving 22 mV across the pair and the rail 14 mV low. A 1u/40u diode from the cascode line to the tail now sets the drains 0.12 to 0.19 V above the tail at every corner.

Linear deck without the gate's ground capacitance
   The linear compensation deck gave 16 dB of rejection at 8 uA where the transistor loop gave 7 dB. The deck had no capacitance from the gate to ground, and about 80 fF of wiring and junctions there leaves the gate following vin by only 70% above 1 MHz, which with the loop's peaking set the minimum. The compensation is now chosen on the transistor benches, the deck was dropped, and 0.15 pF from gate to vin was added.

Small pass device with a small damping capacitor
   A 40u/0.5u pass device, to cut the gate charge on a load step, with 1 pF or less behind the damping resistor oscillated at every corner and at 0 and 8 uA. The pass device stayed at 80u/1u.

Cascode on the buffer's copy
   The buffer's NMOS copy has its drain near vin less 0.6 V while the sink at casc sits near 0.45 V, which leaves the rail about 4 mV low at fast. A cascode on the copy with its gate on the cascode line deadlocked at start-up (the line is fed from the copy's own mirror), and with its gate on vref the rail ran to vin before the reference started. The copy is left without a cascode.

Phase margin a whole turn off
   With the replica the loop's phase falls quickly near 50 kHz, and the continuous phase of the loop bench came out 360 degrees off, so the bench printed margins near 420 degrees. The margin is now brought into -180 to 180 degrees, and the sweep has 50 points a decade.

Operating point from part of the nodes
   With the new amplifier the operating point from nodesets on nine nodes fell into the zero state, or to vout near vin, in about one run in five. Every bench that takes an operating point now sets every named node of the regulator from the state its transient reached.

Timestep too small at fast and 70 C
   With trtol 1 the dc bench stopped at 91 us of its start-up at fast and 70 C, with a time step too small at node vin. A charge tolerance of 1e-16 C (chgtol) for every run lets it through, and so do reltol 1e-5 or trtol 3.

Life bench not settled at slow
   At slow the rail still crept by 1.07 mV in the 0.5 ms before the reader dips at 2 ms, over the bench's 1 mV limit, because the start-up from zero at 1.7 V is slower with the replica. The dips now start at 2.5 ms and the load steps at 3.5 ms. The rows still judge the rail from 2 ms on.

Gate latched at ground after an input gap
   With the buffer's sink mirrored from ibias, an input gap to 1.1 V for 30 us at 1.5 V and 0.8 uA left vout at 1.498 V and 12.5 uA from the input for good (tt, and likewise at slow and at fast on a return to 1.6 or 1.7 V). In dropout the replica carried about 4 uA into the bias, the sink at casc asked for 6.2 uA, and the PMOS copy that sources the gate had no headroom at 1.5 V and gave 2.26 uA, so the gate stayed at ground. The same state was a valid operating point, which some benches found. The sink is now mirrored from the PMOS side, so it starves with its copy, and the pause bench runs the gap at every corner. A 1.5 Mohm resistor in the replica's drain or source also capped the current, but it took the phase margin at 8 uA to 30 to 38 degrees.

Buffer out of balance from the finger width
   The first buffer mirrored from the PMOS side copied a 3u/10u device with a 1u/10u one on both sides. The narrow-width shift of the threshold left the sink a third stronger than the source, fb 40 mV above vref and the rail at 1.259 V at tt. Every buffer device is now built of 1u fingers, and fb sits within 1.5 mV of vref at tt, slow and fast, 0 and 8 uA.

Start-up in mismatch with the replica bias
   In 12 seeded mismatch samples at slow, 1.5 V and 8 uA, 7 start-ups stalled near 0.48 V and fell back towards zero over 200 ms, against 2 of 12 with the replica removed. While the reference is still off, the replica biases the amplifier from the pass current, and with vref near zero the amplifier pulls the gate up against the start-up's weak pull-down. A PMOS in the replica's drain with its gate on the buffer's diode node caps the replica at a few times the reference's own bias and shuts it off while the reference is off. It left 1 of the 12 samples stalled (the same sample stalls without the replica), but the phase margin at 8 uA fell to 24 to 37 degrees and the least PSRR to 9 to 13 dB (runs of the loop and psrr decks outside the project), so it was not kept. The start-up's gate pull-down (xms1) went from 0.3u to 1u wide instead, and all 12 samples start. 2u started them too, but it brought the rail near 0.5 V before the reference was ready, the start-up let go early, and a 1 ms ramp to 2.0 V at fast took 3.1 ms to settle.

Sigma from the reference's sinks
   The 30-sample sigma of the rail was 51.6 mV against the 36 mV limit, 49.8 mV of it from the reference. Each subtracted stack device carries the difference of a 20 nA sink and a 15 nA copy, so the sinks' errors and those of the self-biased pair that sets their gate count four times. The pair and the sinks went from 2 um to 10 um long, and the sigma fell to 24.4 mV. Their longer channel moved vref down by 5 to 7 mV and the drift up from 41 to 98 ppm/C at tt, and the sinks were narrowed by 1.3% to bring vref back.

Narrower kick against the rail's peak
   The rail peaks at 1.454 V at slow on a 0.1 us ramp to 3.0 V, because the kick current grows with vin and the kicked reference holds vref above its working value until the release. A kick mirror of 1u/2u instead of 2u/2u lowered the peak to 1.403 V, still over 1.344 V, and left the start-up at fast, 1.5 V and 0.8 uA still moving 4 ms after the ramp. 0.5u/2u left the start-up at fast and 2.0 V with no load taking 16 ms. The kick stays at 2u/2u and startup_peak stands open.


Loop near 1 MHz with the drawn core
   With the core drawn and extracted, the loop at 8 uA crossed 0 dB again near 1.13 MHz, with 31 to 42 degrees of margin at tt, slow and fast, and the least PSRR fell to 11.7 dB at slow (runs of the loop and psrr benches with the extracted ref, startup and ea). The schematic's loop gain at 8 uA already lay within about 1 dB of 0 dB from 0.45 to 1.2 MHz, and the junction and wiring capacitance of the drawn amplifier and reference lifted that plateau by about 2 dB. Each drawn leaf alone was enough to do it. The gate-to-vin capacitor went from 0.15 pF to 0.34 pF (15 um square), which lowers the plateau: the margin at 8 uA is 59 to 68 degrees over every crossing and the least PSRR 16.4 to 17.2 dB. 0.6 pF gave 67 to 75 degrees and 20 dB but took the life bench's lowest vout at fast to 1.053 V, under the window. A damping resistor of 1.5 Mohm, a 3.8 pF damping capacitor and a Cc of 3.75 pF each left at least one corner under 45 degrees.

Layout helpers drawing into a device cell
   The first layout helpers went back to the cell that Magic reported as the current one after drawing a device size, which after a placement is the selected device, so the rest of a leaf was drawn inside that device's cell. A wire given with its ends in decreasing order also came out 0.3 um short, and left the links of the start-up's PMOS chain open, where Magic's extraction then ran for more than 12 minutes. The helpers now clear the selection first and order a wire's ends.

Leaf variables shared in one Magic run
   Drawn in one Magic run, the ea leaf met an array of the same name that the start-up leaf had left behind. `make layout` now runs Magic once for each leaf.

Rows moved by the drawn core
   Against the same netlists on the schematic (``signoff sim signoff/regulator.toml ... --schematic`` over every bench at tt, slow and fast), the extracted core moved these rows by more than a quarter of their margin. The phase margin at tt and 8 uA fell from 68.4 to 59.1 degrees and the least PSRR at 8 uA from 18.4 to 16.5 dB at tt and from 18.3 to 16.4 dB at slow, because the drawn amplifier's and reference's junction and wiring capacitance lift the loop gain near 1 MHz by about 2 dB (see the note on the loop above). The rail's peak on a 0.1 us ramp to 3.0 V at tt rose from 1.333 to 1.336 V, 8 mV under the limit, with the start-up's own junctions and wiring on en and the gate. The open pause_peak at fast, 0.8 uA, on a return to 3.0 V fell from 1.433 to 1.360 V. startup_mismatch cannot be compared sample by sample, because the extracted netlist draws each finger's mismatch apart from the others; over the 12 samples the rail lies from 1.225 to 1.295 V extracted against 1.205 to 1.316 V on the schematic.

The attempts below on the rail's return were run on the schematic with ``signoff sim`` over the pause, ramp, startup, loop, psrr and life benches at tt, slow and fast, and the figures named are from those runs. Costs are given against the landed design on the same schematic runs (phase margin 64.7 to 72.5 degrees, least PSRR at 8 uA 18.3 to 18.8 dB, life bench 1.062 to 1.302 V, quiescent current 220 nA at tt).

Dropout freeze by taking the amplifier's bias
   A first hold compared vout with a diode below vin and, in dropout, drew the amplifier's ibias to ground, so that every current of the amplifier would stop. In the gap the pass replica fed ibias with microamps as the gate fell, ibias rose from 0.58 to 0.92 V against a steal of at most 400 nA, and the gate still reached 0.12 V (peak 1.50 V at tt, 0.8 uA, return to 3.0 V). The tracker now acts on the output cascode's source instead.

Dropout tracker into the tail
   Feeding the tail from the tracker turned the pair off within a microsecond, but as vout fell with vin the current through Cc, 0.2 uA, and the buffer's sink still drew on the gate through the output cascode. The gate's source-gate voltage rose 65 to 190 mV above its working level in the gap. The tracker now feeds casc itself through a device on the cascode's gate, so Cc and the sinks draw from the rail. Phase margin 67 to 73 degrees, least PSRR 17.3 dB, life 1.131 to 1.245 V and 244 nA, at tt.

Strong dropout tracker
   With a 16u/0.5u tracker device the gate held within 8 mV of its working level, but the tracker drew its own current from the rail and the rail sat at 0.93 to 0.97 V in a gap at 1.1 V. 2u/0.5u leaves the rail at 1.02 to 1.04 V with the gate within 17 mV.

Tracker tail at the slow corner
   At slow, 1.5 V and 8 uA the pass device has 0.24 V of headroom, and the exponential tail of the tracker, about a nanoamp, set the supply rejection from 10 to 100 Hz to 27.6 dB. A 5 nA sink (xto) now takes the tracker's first nanoamps, and the rejection is back at 66.3 dB.

Overshoot brake twenty times its sense
   A brake pull-up of 20u/1u pulled the gate to within 50 mV of vin on the return at fast, 0.8 uA, and the rail then fell to 1.028 V while the amplifier brought the gate back. 5u/0.5u with a 0.5 um diode gives the return's peak within 2 mV of the working level and no fall below the level in the gap.

Kick limited by a gate on the rail
   A kick limit of 0.3u/20u with its gate on vout grew with the rail while it was kicked, so vref, vout and the kick pushed each other up, and the rail reached 1.53 V at slow on a 0.1 us ramp to 3.0 V. The same limit on its own, after the kick was ended by vref (below), stalled the start-up at fast, 1.5 V and 8 uA near 0.3 V, because at 0.5 V on the rail it gave a fraction of a nanoamp. 2u/10u brought the peak at slow, 3.0 V to 1.374 V. 1u/10u starts every corner and leaves 1.308 V.

Kick ended by isense
   A kick switch pulled down by isense let go as soon as the reference conducted at all, at vref near 0.1 V, and the reference settled in a low state (vref 0.15 V, rail 1.38 V at tt, 2.0 V). The reference needs the kick until its vref turns on its own triode degeneration. The switch is now pulled down by vref.

Kick diverted by a diode on the rail
   A PMOS diode from vout beside the reference's mirror took half or three quarters of the kick, which lowered the peak at slow, 3.0 V to 1.380 and 1.341 V, but stalled the start-up at 1.5 V at tt and at fast.

Release gated by vref
   Replacing the release path's diode by a device on vref kept the start-up armed until the reference ran, but at 1.5 V the rail then stayed near 0.7 V at every corner, held by the amplifier against the weak chain.

Enable capacitor of 0.5 pF
   A smaller enable capacitor was tried so that the hold could keep en low on a return, but en then rose too little on a ramp to 1.5 V, and the start-up at fast, 1.5 V stalled near 0.5 V at 0 and 8 uA. The capacitor stays at 1 pF and the hold is 800 times isense.

Slow release with the vref-ended kick
   With the release path's sink at 4u/2u, as before, en took tens of microseconds to fall once the release held, and the gate pull-down lifted the rail to 1.340 V at slow, 3.0 V with no load. 40u/1u empties en within microseconds.

Timestep too small in the ramp bench
   The 1 ms ramp at slow, 3.0 V with no load stopped at 0.76 ms with a time step too small at node vin on the schematic, after the bench's two shorter ramps. The same run passed with the hold's sink at 40u instead of 80u, or with 5 fF on eh or on run, so it is left as it is and the extracted runs are watched for it.

Larger Cc against the life bench's droop
   The life bench's lowest vout at fast is 1.062 V on the schematic, as before the change. A Cc of 7 pF raised it by 2.8 mV but took the phase margin at tt and 8 uA from 64.9 to 55.7 degrees and the least PSRR to 15.7 dB, so Cc stays at 5.2 pF.

Cost of the chosen tracker, brake and start-up
   On the same schematic runs the chosen circuit gives a phase margin of 64.9 to 80.5 degrees (the brake and tracker add damping at 8 uA), a least PSRR at 8 uA of 16.5 to 17.4 dB, 1.3 to 1.9 dB below the landed design (0.4 to 0.7 dB of it from xtk's capacitance on casc and ncas), a life bench of 1.062 to 1.295 V (the brake takes the overshoot at fast from 55 to 42 mV), and 251 nA of quiescent current at tt, 31 nA more than before.

Blocking device of the tracker on gnd
   The tracker first fed casc through a PMOS with its gate on gnd, to keep xto's sink from drawing on casc when the tracker is off. At the fast corner and 70 C that PMOS still conducted with casc, about 0.45 V, on its source, so xto took its 5 nA out of casc, and the amplifier's offset as a follower was 18.4 mV at no load and 10.0 mV at 8 uA (the ea row, schematic and extracted alike). Its gate on casc fixed the offset (0.7 mV), but the drawn route from casc to it coupled 7.3 fF onto the brake's p node. xtk is now a diode from d3 into casc, which cannot conduct backwards, and the PMOS is gone.

Follower offset from an operating point
   With the diode xtk the ea bench's operating point, the follower alone, failed to converge at tt with no load and at slow with no load in turn, and printed -775 and -1611 mV from the failed solution. The offset is now read at the end of a 2 ms transient that must have settled within 50 uV.

Loop plateau with the drawn amplifier
   With the tracker and brake drawn, the loop gain at 8 uA lay 1.2 to 1.5 dB over 0 dB from 0.4 to 0.9 MHz instead of 0.5 to 0.7 dB under it on the schematic, so it crossed again near 0.87 MHz with 38.8 to 48.8 degrees (loop bench, extracted core, tt, slow and fast). Lumped capacitances of the drawn amounts added to the schematic's out, casc and ibias moved the margin by under 1 degree, so the loss is in the drawn amplifier as a whole. A gate-to-vin capacitor of 0.42 pF gave 46.1 degrees and took the life bench's lowest vout at fast to 1.058 V, and 0.50 pF gave 54.0 degrees and 1.055 V, under the window. Cout of 45.4 pF gave 49.6 degrees at slow, and 50.4 pF, five 82 um units, gives 59.8 to 69.0 degrees, 16.8 to 17.8 dB of least PSRR and 1.064 V at fast on the life bench, for 6,720 um2 more of cap_cmim.

Model of the amplifier as a transconductance
   The first model had the amplifier as a transconductance into the gate and the cascode's source, with its output conductance from the DC law. It met the model row (0.35 mV at tt) but its PSRR at 8 uA was 5.6 dB too high at 100 kHz and 2.8 dB too low at the least value. A probe of the regulator's AC run showed casc following vout at 100 kHz (0.78 of it, against 0.40 in the model): with the gate held, the amplifier alone moves casc by 0.25 V for each volt of the pass gate's source-gate voltage, through the replica and its bias. The model now fits that response and the output current's with shared poles.

Model with linear bias terms
   The bias responses, first fitted as linear in the source-gate voltage and in the gate's own level, gave the model a second DC solution with the gate near 9.6 V and vout at 0 V, where the operating point of the model's records landed. The replica's input is now the pass current bent to a volt, and the gate's swing is taken above 160 Hz. With channel-length modulation as (1 + lambda vsd) the reverse current also turned sign below vsd of -56 V, and a third solution near 30 kV appeared; the modulation now acts on the forward drop only.

Model's offset as a quadratic in vin
   With three input levels the offset's slope at 3.0 V came out 0.135 mV/V against 0.20 mV/V from runs of the amplifier at 2.8, 2.9 and 3.0 V, and the model's PSRR at 100 Hz at the fast corner was 3.8 dB too high. Five levels and a quartic bring it within 1.2 dB.

Model fault caught by a crash
   A slip that puts the amplifier's bias on isense at the core's instance, that ties its rail port to vin, or that swaps vref and isense at the start-up's instance made the dc bench stop with an error before its sweep (a time step too small, or a rail still moving by 6 to 13 mV), and a crash is no catch. The model's fault moves Cc onto the pass gate instead, which every bench runs through.


Cout units over the MIM limit
   The kit's deck refuses more than 5,625 um2 of MIM in one device (MIM.g), and each Cout unit was 82 x 82 um. Each unit is drawn and netlisted as two 82u x 41u halves in parallel, which adds 0.07% of perimeter capacitance.

Vias on the resistor's heads
   The kit's rhigh generator puts a via1 on each head by default, and the 25 segments of the damping resistor came out with metal2 pads under the least area (M2.d). The segments are drawn with vias 0, and only the two ends of the chain carry a via.

Resistor lost in the top cell
   The first top cell was written by the Magic run that had drawn the leaves. Magic wrote the implants afresh, the rhigh segments' pSD left their cell, and the top cell's LVS found no rhigh (gate and gd unmatched) though the pass leaf alone matched. The top cell is now drawn in a Magic run of its own that reads the leaves' GDS as they are (readonly), after scripts/rhigh_layers.py has added the resistor's layers to the pass leaf.

Pass fingers the other way round
   The loop bench opens the loop in the top cell's flat extraction by moving the pass device's gate terminals onto a probe net, and it checks that the moved fingers add up to 80 um. The extraction gave four of the eight fingers with drain and source exchanged, so it found 40 um and stopped. A finger is now taken in either orientation.

Damping network in the model
   With the damping resistor drawn as 25 segments, each with its own body capacitance, the gate's admittance to vin at 10 MHz no longer fitted a capacitor beside a series R-C, and the model bench stopped at tt and slow. The fit now takes 100 Hz to 2 MHz, where the lumped network holds; the model's PSRR stays within 2.11 dB of the transistors' (model bench, tt, slow and fast, top cell extracted).

Divider ratio on the extraction
   On the drawn divider with the estimated wells (36 fF on each net, against 20 fF before) and its extracted wiring, the ratio 10 us after power-up was 0.6625 at tt, 0.62% under 2/3 and over the 0.5% of the divider_ratio row. xcf went from 11.15 to 12.9 um (187 to 250 fF), which gives at most 0.27% (at slow) on the extracted leaf at tt, slow and fast.

Start-up with mismatch on the top cell
   On the top cell's extraction, seeded sample 3 of the 12 at slow, 1.5 V and 8 uA does not start (startup bench, startup_mismatch row). The rail stops near 0.24 V with en high, nbs at 0.58 V and the gate at 0.75 V, so the pass device carries the load at that rail, and the reference never starts (vref 0.01 V). The 1u/2u pull-down xms1 loses to the amplifier's buffer, which the pass replica biases before the reference runs. With the core alone extracted, the 12 samples had ended from 1.224 to 1.297 V; the extraction of every leaf draws each finger's mismatch apart, so the samples are new draws. A longer run (0.4 s) did not help. With the compensation of the entry on the phase margin below (smaller Cc, 1u cascodes, a new pass leaf and amplifier leaf, so again new draws), all 12 seeded samples start, from 1.214 to 1.289 V, and a second draw of 12 (seed 2, outside CI) from 1.207 to 1.290 V. Neither the pull-down nor the replica changed, so the case is not shown to be gone, only not met in these 24 samples.

Start-up stalled by a slow input ramp
   On the top cell's extraction at ff, 70 C, with the input ramped to 1.5 V in 10 ms through 1 kohm into 1 nF and 8 uA drawn (startup bench, row startup_slow), the rail rises to about 0.3 V and falls back: 0.039 V at 50 ms and still falling at fast, 0.086 V at tt with 70 C (a run outside CI); tt and slow at their own temperatures end at 1.197 and 1.258 V. en is lifted only through its 1 pF, about 150 pA on that ramp, and the release path, 400 times isense, empties it while the reference has only begun to conduct on a rail near 0.25 V; the gate pull-down lets go, the loaded rail falls, the reference goes back to its zero state, and nothing lifts en at a steady input. The benches' other ramps (0.1 us to 1 ms) couple 1.5 nA or more into en. An ideal 1 nA source from vin into en, in a scratch copy of the run deck outside the project, brought the rail up at tt and fast, 70 C. Three drawn sources were tried, each with the release at 40 times isense (xms2 as eight 0.5u/1u fingers) and ks held up while en is high by 0.15u/50u from vin through a 1u/1u switch on en; the start-up leaf and the top cell were redrawn for them (DRC and LVS clean, 146.86 x 37.72 um). 1: 0.15u/1000u with its gates at ground as ten 100 um devices. On the schematic ngspice stopped with a time step too small at 2 of the startup bench's 15 points; a deck of the stack alone drove its inner nodes to -2.4 V with 50 um devices and -7.5 V with 100 um ones, which no physical circuit does, and not with 10 to 30 um ones. 2: the same as forty 25 um devices. Every startup bench point met on the schematic, but its current at 3.0 V (about 14.5 nA at tt, scaled from a deck of a 300 um device alone) would flow into the hold after release, against the 5 nA of release_current. 3: the same with its gates on the rail. On the schematic 200 ms ramps to 1.5 V started at slow, fast and tt with 70 C. On the extraction startup_slow ended at 1.133 to 1.258 V, all 12 startup_mismatch samples started (1.215 to 1.321 V), release_current was 3.92 nA at fast and core and top signed off, but ngspice stopped with a time step too small in the dc bench (tt, 0 C, no load, 4 of 12 runs) and in the model bench at two corners, and the ramp bench's operating point at slow fell into the zero state, because the node list has no entry for the source's 41 inner nodes. That design was not landed. 4: a lift from vin of two 0.15u/25u PMOS in series, the first on vout and the second on the pass gate, with xms2 left at 400 times isense, so that the lift and the gate pull-down hold each other on until the release outruns them. It met every startup bench point on the schematic and startup_slow on the extraction (1.133 to 1.258 V), but after a 200 ms ramp to 1.5 V at fast (a run outside CI) the rail stayed at 3 uV: until en rises the gate follows vin, 70 mV under it, so the lift is off, and the release path's leakage held en at 0.03 V against the capacitor's 7.5 pA. Fix: a 1u/1u NMOS on ks from the lift's middle node into en, so the lift also runs while the reference has not started, whatever the gate does; ks is already held up by its own leaker until vref pulls it down. On the extraction startup_slow now ends at 1.133 to 1.258 V, and runs outside CI of the same bench start at tt, 70 C after a 10 ms ramp (1.201 V) and after 200 ms ramps to 1.5 V at fast with 0 and 70 C, tt with 70 C and slow with 0 and 70 C, and to 3.0 V at fast (1.123 to 1.266 V).

Rows moved by the drawn leaves and the routes
   Against the last run before the top cell (``signoff run signoff/regulator.toml`` with the core extracted and the divider, pass leaf and limiter on their schematics with estimated wire loads), two rows moved by more than a quarter of their margin on the top cell's extraction. No run with every block on its schematic was made for this comparison, because the benches' node list now follows the flat extraction's names. The least phase margin fell from 59.8 to 51.6 degrees (tt, 8 uA; 51.6 at slow), where the loop gain at 8 uA comes back near 0 dB around 0.8 MHz: the drawn pass leaf and the routes give the gate 16.5 fF to vin and 6.5 fF to ground against the 20 fF to ground that was estimated, and casc 33 fF of Cc's bottom plate. It stayed over 45 degrees, so the circuit was left as it is; that bench's break left the replica's loop through the gate closed (see the phase margin entry below). The clamp row's peak at slow rose from 3.197 to 3.290 V, against 3.3 V, while the settled clamp level is 2.720 V: at slow and 0 C the stack's picoamp currents must now charge the estimated well junctions (26 fF on each of n1, n2 and n3) and the drawn sink's gate before the sink turns on, so vin runs past its clamp level under the 10 uA source. The estimates are kept as they are. Every other row moved by less than a quarter of its margin.

Phase margin at 8 uA with every gate on the pass gate cut
   The loop bench moved only the pass fingers' gates onto its probe and left the amplifier's replica xmr (0.67u/1u), whose gate is the same net, on the amplifier's side, so a loop through the gate stayed closed and the bench read 51.6 degrees. With every device whose gate is the pass gate on the probe's side (the fingers, xmr and the start-up's xmu2), the top cell's extraction gives 23.3 degrees at slow, 24.6 at tt and 27.7 at fast at 8 uA (unity gain near 0.88 MHz) and 63.0 to 68.2 at no load. At 8 uA the loop gain has a plateau of 11 to 13 dB from 0.2 to 0.4 MHz, near gm*Cc*Rd/Cout for the inner loop from vout through Cc, the cascode, the damping resistor and the pass device, and two close poles near 1 MHz end it. Three changes were run on the loop and life decks of the top cell's extraction with ideal elements added, outside the project. 1: the damping resistor cut to 0.3 to 0.4 Mohm with 1 pF gave 55 to 64 degrees at 0 and 8 uA, but the life bench's lowest vout at fast fell to 1.044 V (droop 96 mV against 74.5), because the same inner loop sets the response to the 0.8 to 8 uA step (unity gain at 0.8 uA from 174 to 76 kHz); 20 pF more Cout left it at 1.048 V. 2: a damping conductance in proportion to the replica's current, so that only a high load lowers the resistor, gave 61 to 76 degrees and 1.033 V at 34 S/A, and 44.7 degrees at slow and 1.044 V at 15 S/A. 3: a resistor in series with Cc gave 46.8 to 62 degrees and 1.007 V at 600 kohm. Halving Cc gave 40 to 44 degrees at no load and 35 to 41 at 8 uA, and 100 or 200 pF more Cout took the no-load margin to 42 to 48 and 34 to 39 degrees. In this loop the step's droop follows gm*Cc*Rd and the margin at 8 uA follows gm*Cc*Rd/Cout, so both limits together need several times the Cout or a separate fast path for load steps. Two further runs of the same kind looked at such a path, with 1 pF more from the gate to vin (50.5 to 55.8 degrees at 0 and 8 uA, life at fast 1.031 V). An ideal pull-down on the gate of ten times 0.5 pF times the rail's fall rate, less 5 nA, brought the life bench at fast back to 1.094 V and kept the pause bench's peaks under 1.264 V, though the gaps bench's peak at fast and 0.8 uA rose to 1.313 V. The same pull-down sensed from vin rather than from ground fired on every input return (rail up to 2.97 V). Drawn as transistors (a 0.5 pF capacitor from vout into the source of a common-gate NMOS, a PMOS mirror from vin and a tenfold NMOS pull-down held off at rest by twice the mirror's current), it fired only half a microsecond into the step and left the life bench at fast at 1.035 V, and with 1 pF of sensing, a smaller output mirror or a lower threshold at most 1.046 V. The common-gate device carries 5 nA at rest, so its source must fall about 90 mV, with its gate following through its own capacitance, before it passes ten times that, and the sensed current lags the rail; a faster sense node needs tens of nanoamps standing.

   The mend was found on copies of the top cell's loop and life decks, again with the netlists changed outside the project. Probes of the opened loop at tt and 8 uA showed casc following vout to within 0.5 dB at 1 MHz, so that Cc no longer fed the cascode as a current there, and ncas, the tail and the buffer's bias node np turned 110 to 170 degrees from their low-frequency phase by 1 MHz. A quarter of the Cc with four times the damping resistor gave 51.8 to 58.3 degrees at 0 and 8 uA, but the life bench at fast fell to 1.038 V. Cc alone at a quarter gave 57.5 to 68.7 degrees at 8 uA and 25.4 to 28.4 at no load; the resistor alone at four times gave 96 to 98 degrees at no load and 19 at 8 uA. Four times Cd in place of four times the resistor gave 35 to 41 degrees at no load (with 20 pF more Cout and Cc at 1.6 pF). More replica current took the margin at 8 uA down (1.34u: 23.8 to 26.1 degrees; 2.68u: 23.1 to 23.8, with no value at slow), and an ideally filtered replica raised it by 3 to 7 degrees but the overshoot on a load release at fast by about 10 mV. With the margin held near 50 degrees by Cc, the droop fell, of the changes tried, only with Cout: 25 and 50 pF more with Cc at 1.9 and 2.0 pF gave the life bench at fast 1.0564 and 1.0598 V (45.7 and 50.3 degrees), and 50 pF more with Cc at 2.4 pF and 1u output cascodes gave 1.0636 V (51.6 degrees). Output cascodes of 0.5u gave 12 degrees more at 8 uA but 8 mV more droop, and 1u cascodes with 0.2 pF more Cc gave 4 degrees more and 1.5 mV less droop. Drawn, the design with 100.8 pF of Cout, 2.4 pF of Cc and 10 Mohm gave 59 to 63 degrees at 8 uA but 1.044 V at fast, which the next note explains, and with the resistor's body on vin and Cc at 3.2 pF the top cell's extraction now gives 50.1 to 67.8 degrees over tt, slow and fast at 0 and 8 uA (49.2 degrees at the worst crossing of the ranges, fast, 0 C, 1.5 V and 8 uA) and 1.0634 V at fast on the life bench.

Damping resistor's body on ground
   Drawn at 10 Mohm as 25 segments of 135.2 um on a grounded ring of substrate taps, the damping resistor gave the life bench at fast 1.044 V on the top cell's extraction, where a netlist with 7.5 Mohm ideal in series with the old 2.74 Mohm of rhigh had given 1.062 V. The kit's rhigh carries a capacitance to its body terminal, about 0.24 pF over the whole resistor as the model's fit finds it, so the resistor was a distributed R-C to ground that held the gate back on the input's dips, and at 8 uA it gave 7 degrees more margin. With the body terminal floating the same netlist gave 1.059 V, and on vin 1.055 V. The resistor now lies in an n-well with a ring of well taps on vin, and Cc went from 2.4 to 3.2 pF to use the margin that the distributed capacitance left (50.1 degrees at slow and 8 uA, 1.063 V at fast).

Start-up peak with the smaller Cc
   With Cc at 3.2 pF and 0.5 pF on the brake's sense node, the ramp bench's 0.1 us ramp to 3.0 V at slow peaked at 1.362 V with 8 uA and 1.354 V with no load, over the 1.344 V limit, against 1.318 V before. When the reference starts, vref passes fb within 4 us and the amplifier pulls the gate 67 mV down, and the rail then rose 0.36 V within 4 us. A smaller Cc lifts the gate less as the rail rises: on the extracted netlist, Cc back at 5.2 pF gave 1.341 V, and the brake's capacitor at 1 pF and 2 pF gave 1.314 and 1.279 V. It is 1 pF, drawn in the ea leaf.

Model of the damping network as one R-C
   The model fitted the gate's admittance to vin, 100 Hz to 2 MHz, with a capacitor beside one series R-C. With the 10 Mohm resistor's distributed capacitance that fit failed its error bound at every corner above 100 kHz (the model bench stopped with an error, and the model rows gave no value). The model now takes the resistor in two halves with its body capacitance between them, which fits with an error of 0.011 to 0.016 against the bound of 0.44 at tt, slow and fast.

Cascodes of 1u in the amplifier's layout
   The amplifier's layout placed the via onto the bottom gate contact of xm2c at a fixed x and the second drain 2.38 um from its source, both for 2u fingers. With 1u cascodes the via landed beside the gate (Metal1 area) and ncas lost the cascodes' gates (LVS). Both now come from the device's pins, and the cascode row keeps its former width with 2.12 um between devices, so the rows over it do not move.

Rail's return after the deep sag at slow_bcs (open)
   At the crossing slow_bcs (ss, 0 C, 1.5 V, bcs passives) with 8 uA, the sag bench's rail is not back in its window 2.8 ms after the 200 us sag to 0.8 V, where the bench ends (top cell's extraction, run outside CI); with the run extended to 14 ms it is back after 2984 us, over the 2000 us of sag_back. The design before the compensation's mend gave 876 us there on its own extraction, and at the slow corner of CI the row went from 486 to 1055 us. After the return the reference, fed from the low rail, is left half running and the start-up released. The loop holds fb within 20 mV of vref, but vref is only 0.52 to 0.57 V, so rail and reference climb together on about 15 nA of surplus. A larger Cc leaves the rail higher at the end of the sag (0.52 against 0.41 V with 5.2 pF), and the climb then starts higher. On the extracted netlist with one element changed, Cc at 3.6, 4.0 and 5.2 pF gave 1928, 1294 and 571 us, against a margin at slow and 8 uA of 47.2, 45.0 and 40.3 degrees (the loop bench on the same extraction with the same change); half the Cout gave 5474 us, the old damping resistor 2762 us, and the brake's old capacitor 3068 us. The case is listed in signoff/pending and in the crossings; a mend that does not give back the margin is not found yet.
