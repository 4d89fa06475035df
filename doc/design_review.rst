Design review
=============

Findings on the plan and on the later changes to the reference and the start-up, with the test, row or run that covers each. A row that is not met yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 16 30 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - blocks psrr_wide
     - Miller Cc from gate to vout gives about 0 dB of rejection between crossover and gm_pass/C_L
     - Cc into the ea's output cascode, gate damped to vin and tied to it by 0.34 pF, chosen on the transistor benches
     - psrr bench (25 points a decade, frequency of the minimum printed), reduce.py notch test; psrr_wide row met at tt, slow and fast
   * - R2
     - blocks vout rows, pm
     - the diode stack alone sets fb from its capacitances
     - matched cap_cmim divider tuned for fb's strays, minimum load from the reference
     - divider_ratio row (met at tt, slow, fast)
   * - R3
     - blocks psrr_band
     - the pair's tail starves at slow with a low vref
     - vref near 0.80 V, hv pair 10u/5u
     - dc rows at every corner; an ea block bench is not built yet
   * - R4
     - overstresses the reference
     - the rail follows a fast input ramp
     - gate referred to vin, start-up pull-down below the ea's pull-up
     - startup_peak row over the ramp set
   * - R5
     - blocks function rows
     - load-step droop with a slow ea
     - Cc current buffer pulls the gate on a droop, and a replica of the pass current raises the amplifier's bias with the load
     - life bench at every corner, reduce.py droop tests
   * - R6
     - blocks psrr_band
     - fu too low for 30 dB at 100 Hz
     - tail and Cc set on the transistor loop and psrr benches
     - psrr_band and pm rows
   * - R7
     - lets high-line rows pass
     - source resistance divides the ripple
     - ripple referred to the vin pin, 10 ohm source
     - psrr bench at the pin, psrr_source row (the same pin through 10 kohm, at most 1 dB apart) at tt and fast
   * - R8
     - lets settle and AC rows pass
     - a stuck rail or a zero-state operating point
     - start-up benches from zero, AC benches stop when their operating point is 5 mV off the transient
     - startup_final row, 5 mV check in psrr and loop
   * - R9
     - outside the input range
     - the pass conducts backwards when vin drops
     - stated in the datasheet
     - pause bench, in the pending list
   * - R10
     - cosmetic
     - fb on the inverting input latches
     - fb on the mirror-diode side, out rises with fb
     - loop bench phase, startup_final
   * - S1
     - lets settle pass wrongly
     - the divider's slow drift is read as the final value
     - capacitor units sized for fb's strays, the start-up bench runs 200 ms and takes its end as the DC state
     - divider_ratio row, startup bench
   * - S2
     - overstresses lv devices
     - isense or kick could put vin on an lv device
     - isense sourced from vout into an hv NMOS diode, kick only pulled down, start-up and ea all sg13_hv
     - ramp bench; the limiter's one lv pull-down sees at most the gate of the sink, about 1.1 V at 1 mA
   * - L1
     - blocks iq or sigma
     - only L = 0.45 um puts V0 on 2/3 or 3/4, where a 1 um2 device takes 240 nA or a small one has 10 mV of sigma
     - stack of L = 2 um devices at IC near 0.1, pair ratios 17 (width) and 3 (current), none over 30
     - sizing.py tests (ratios over 30 and of 1 refused), ref bench at tt, slow and fast, sigma row
   * - L2
     - blocks pm, psrr_wide and the function rows
     - the Cc node with the pair's branch current forms a high-Q pole pair with the pass device at 60 to 150 kHz
     - the node carries three branch shares, the gate is damped by 10 Mohm and 2 pF, and the adaptive bias drives the damping network on a load release
     - loop bench takes the worst margin over every unity crossing; pm, psrr_wide and function rows met at tt, slow and fast
   * - L3
     - blocks startup_peak
     - a 0.1 us ramp to 3.0 V at fast with the reference starting only near 1.0 V
     - the kick is current-limited, so the amplifier regulates near vref while the reference is kicked, and the release needs vout above two gate-source drops
     - startup_peak row over the ramp set at every corner
   * - L4
     - none for the landed design
     - a limiter driven straight from an hv NMOS diode stack cannot meet leak and clamp at once
     - none: the limiter uses hv PMOS diodes and a leakage-tracking pull-down
     - limiter_leak and clamp rows at every corner
   * - L5
     - moves vout 3 to 5% off 1.20 V
     - a zero-drift stack lands 25 to 40 mV below V0 of its output device
     - k/N = 2/3 kept, vref near 0.80 V reached with a bias current rising about as T^1.9
     - ref bench vref and drift at tt, tc row, sizing.py test against a typed-in stack
   * - L6
     - blocks vout rows after an input gap (latch)
     - a review of the changed loop (adaptive bias, cascode bias from the tail, new compensation), given only the specification and the changed design: an input gap to 1.1 V for 30 us at 1.5 V left vout at 1.498 V for good, because in dropout the replica's microamps made the buffer's sink outrun its PMOS copy
     - the sink is mirrored from the PMOS side and starves with it
     - pause bench at tt, slow and fast, 0.8 and 8 uA, returns to 1.5 and 3.0 V; pause_final row
   * - L7
     - overstresses the rail
     - the same review: after a gap the rail follows the returning input (1.92 V at slow on a return to 3.0 V) while the damping capacitor holds the gate near ground
     - the dropout tracker in the amplifier holds the gate at its working level through the gap (F1)
     - pause_peak row at tt, slow and fast
   * - L8
     - blocks start-up at the fast, hot, low-supply crossing
     - the same review: at fast, 70 C and 1.5 V with a load the start-up stalls with vref starved near 0.4 V; it stalls without the replica too
     - the kick's switch is ended by vref and its limit follows the rail, and en is lifted by 1 pF; the start-up at fast, 1.5 V completes at 0 and 8 uA
     - startup_corner, pause_final at fast, 1.5 V, 8 uA, and the fast, 1.5 V crossing
   * - L9
     - may block pm
     - the same review: the loop broken at fb shows a peak near 1.3 MHz at 8 uA, read as a pole pair with a damping near 0.27 (estimate)
     - the bench had left the replica's loop through the gate closed (23 to 28 degrees with every gate cut); Cc 3.2 pF, 10 Mohm damping on vin and 100.8 pF give 50 degrees or more (see the failure notes)
     - pm row at tt, slow and fast over every gate on the net; the ranges' crossings run once outside CI
   * - S3
     - blocks settle and startup_final
     - release by isense alone let go near 0.5 V at tt and the reference fell back, so the rail sat near 0.4 V for up to 100 ms at 8 uA
     - the release path needs isense and vout above two gate-source drops in series
     - startup bench at tt, 0 and 8 uA; settle and startup_final rows
   * - S4
     - overstresses the rail
     - a kick to ground forced the reference and the amplifier to microamps, and the rail ran to vin
     - current-limited kick
     - ramp bench, startup_peak row
   * - F1
     - blocks pause_peak, gaps and sags
     - pause bench with the drawn core, return from 30 us at 1.1 V to 3.0 V in 1 us: the gate sits at 0.12 to 0.15 V in the gap (source-gate 0.95 to 0.98 V against 0.47 to 0.57 V in regulation), the damping capacitor holds it, and the rail peaks at 1.85 V at tt and 1.92 V at fast within the edge
     - dropout tracker in the amplifier: once vout comes within a few UT of vin it feeds the output cascode's source from the rail, so the pair, the buffer's sink and Cc stop drawing on the gate, which then follows vin on its capacitors at its working source-gate voltage; an overshoot brake lifts the gate when vout rises faster than the loop can follow
     - pause_peak, pause_final and pause_back at tt, slow and fast, 0.8 and 8 uA, returns to 1.5 and 3.0 V; the pause bench prints the gate's and gd's source-gate shifts in the gap and at the return (no row; figures in the design notes)
   * - F2
     - a latent start-up fault, ties pause_peak to startup_peak
     - on the same return en rises from about -0.4 V to 0.8 to 0.9 V through its 1 pF to vin, the start-up's bias chain wakes, its gate pull-down fights the amplifier and the kick lifts vref by 10 to 25 mV
     - a hold holds en at ground while the reference runs and the chain is off (800 times isense, no standing current), and the kick's own switch ks is held down by vref
     - pause bench saves en and the pull-down mirror's gate nbs; pause_en row (en under 0.5 V, where the pull-down still draws well under 1 nA), at every corner and return
   * - F3
     - makes the all-drawn sign-off optimistic
     - route estimates and n-well capacitance are missing once every leaf is drawn alone
     - the top cell regulator places the six leaves with hand-drawn routes, and regulator.toml lists it with its layout, so every regulator bench runs on its one flat extraction; the divider's and limiter's wells are estimated lines that scripts/wells.py adds to the extraction
     - every regulator row on the top cell's extraction at tt, slow and fast; top_startup row in signoff/top.toml
   * - F4
     - turns CI red once the divider is drawn
     - divider_tap patches only the schematic
     - divider_tap and cc_on_gate patch the schematic and the layout together, with build = "make layout"
     - divider_tap caught by divider_ratio (signoff/core.toml), cc_on_gate by model_psrr_wide, each at tt, slow and fast
   * - F5
     - makes the model's spectra wrong
     - a model of DC elements only misses the rejection near 1 MHz
     - the model takes the amplifier's gm, pole, cascode conductance and bias responses, Cc, Cout, the gate's capacitances to vin and ground, the damping network and the pass device's gm and gds from block runs at each corner
     - model_psrr row (model against the psrr bench at 100 Hz, 100 kHz and the least value, within 3 dB) and model_psrr_wide at tt, slow and fast; the cc_on_gate fault
   * - P1
     - blocks startup_peak
     - startup_peak at 1.459 V at slow on a 0.1 us ramp to 3.0 V, because the kick's current grows with vin and the kicked reference holds vref above its working value until the release
     - the kick's limit has its gate on the rail, not on the chain from vin, its switch is pulled down by vref so the kick ends as vref nears its level, and the release empties en within microseconds
     - startup_peak row over the ramp set at tt, slow and fast, 0 and 8 uA, 2.0 and 3.0 V
   * - P2
     - overstresses the rail in a tag
     - a tag input that dips below the rail through the rectifier's own few kohm (a reader's modulation at slow's supply, a brown-out at fast) peaked at 1.59 V and 1.49 V on the return
     - the same tracker and brake (F1)
     - gaps bench (four 3 us gaps to 0 V through 3 kohm and 1 nF) and sag bench (200 us at 1.2 V and at 0.8 V through 3 kohm and 1 nF); gaps_peak, gaps_final, gaps_back, sag_peak, sag_final and sag_back at tt, slow and fast, 0.8 and 8 uA
   * - P3
     - blocks the README's first command
     - on a fresh clone ``make typical`` failed for ten of its benches because the layout was not drawn
     - every target that simulates the regulator has the layout as a prerequisite
     - ``make typical`` on a fresh clone
   * - P4
     - blocks startup_slow
     - 10 ms ramp to 1.5 V, 8 uA, 70 C: en, on 1 pF alone, emptied before the reference ran, rail near zero
     - a DC lift into en through xmu1 on vout, then xmus on ks or xmu2 on the pass gate, off once the reference runs
     - startup_slow row at tt, slow and fast
