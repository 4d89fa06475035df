# bogtag regulator

A nanopower series regulator for the power-management front end of a passive UHF RFID tag on IHP SG13G2. It takes the rectified antenna voltage (vin, 1.5 to 3.0 V) and holds a 1.20 V rail (vout) for the tag's clock, logic and memory from 0 to 70 C, untrimmed. A Vth0 subthreshold reference fed from the rail sets vref near 0.80 V, a nanoamp sg13_hv error amplifier drives a sg13_hv PMOS pass device, and a PMOS divider of ratio 2/3 closes the loop. The loop is compensated through the amplifier's output cascode with a damped gate, so the pass gate stays referred to vin, and a small replica of the pass device raises the amplifier's bias with the load. When vin falls below the rail, a dropout tracker in the amplifier lets go of the gate, which then follows vin at its working source-gate voltage, so the rail does not overshoot when vin comes back, and an overshoot brake lifts the gate when the rail rises faster than the loop can follow. A shunt limiter holds vin below 3.3 V.

```
 vin ──┬──────────────┬─────────────────────┬──────────────────────┐
       │              │                     │                      │ source
    limiter        startup            ea (from vin)           pass (hv PMOS)
       │           │     │ pulls    fb ──(+)    out ── gate ───────┤ gate
      gnd          │     └─ gate    vref ─(-)   casc ── Cc ──┐     │ drain
                   │ isense, kick       ibias                │     │
                   │                      │                  └─────┴── vout ──┬── tag load
                  ref (from vout) ── vref, ibias                               ├── Cout
                                                                               └── divider ── fb
```

Every block is drawn in Magic from the kit's device generators (`layout/`, see `doc/layout.rst`), and a top cell, `regulator`, places the six leaves and draws the routes between them. Every bench of the whole regulator simulates the top cell's one extraction; the benches of one leaf simulate that leaf's extraction.

## Results

The table holds the whole regulator on the top cell's extraction (the six drawn leaves with their routes, with the estimated n-well junctions of the divider and the limiter) at the tt, slow and fast corners (slow: ss, 0 C, 1.5 V; fast: ff, 70 C, 3.0 V, each with its resistor and capacitor corner), from `signoff run signoff/regulator.toml`, the run that CI makes, taken from its `spec/values.csv` as the range at each corner. The rows of one leaf (limiter, clamp, reference) run on that leaf's extraction. `doc/datasheet.rst` gives each row's limit and worst figure. Items still open stand in `signoff/pending`, which `signoff run` prints. It holds one, from the crossings run outside CI (`doc/crossings.rst`): at slow_bcs and 8 uA the rail takes 2984 us to come back after the sag to 0.8 V, over the 2000 us of sag_back.

| figure | tt | slow | fast | row |
|---|---|---|---|---|
| output, 1.5 to 3.0 V, 0 and 8 uA, 0 and 70 C (V) | 1.192 to 1.202 | 1.258 to 1.267 | 1.123 to 1.134 | vout_low, vout_high, met |
| output through the life bench (V) | 1.133 to 1.230 | 1.196 to 1.288 | 1.063 to 1.169 | function_tt_low, function_tt_high, function_low, function_high, met |
| PSRR from 10 to 100 Hz, 8 uA (dB) | 68.9 | 65.9 | 68.1 | psrr_band, met |
| least PSRR up to 10 MHz, 8 uA (dB) | 20.4 | 19.5 | 21.5 | psrr_wide, met |
| PSRR change from a 10 ohm to a 10 kohm source (dB) | 0.0003 | 0.001 | 0.003 | psrr_source, met |
| least phase margin, 0 and 8 uA (deg) | 50.8 | 50.1 | 52.6 | pm, met |
| settling after a 10 us ramp to 2.0 V, 0 and 8 uA (ms) | 0.22 to 0.25 | 0.24 to 0.29 | 0.21 to 0.23 | settle, met |
| output at the end of the start-up, 2.0 V and the corner's own supply, 0 and 8 uA (V) | 1.198 | 1.258 to 1.259 | 1.133 to 1.134 | startup_final, startup_corner, met |
| output after start-up, 12 mismatch samples, slow, 1.5 V, 8 uA (V) | | 1.214 to 1.289 | | startup_mismatch, met |
| output 40 ms after a 10 ms ramp to 1.5 V through 1 kohm, 8 uA (V) | 1.197 | 1.258 | 1.133 | startup_slow, met |
| rail's peak over the ramp set (V) | 1.198 to 1.212 | 1.262 to 1.314 | 1.133 to 1.143 | startup_peak, met |
| rail after a 30 us gap to 1.1 V (V) | 1.197 to 1.198 | 1.258 to 1.259 | 1.133 to 1.134 | pause_final, met |
| rail's peak after the gap, back to 1.5 or 3.0 V (V) | 1.198 to 1.203 | 1.259 to 1.263 | 1.136 to 1.140 | pause_peak, met |
| time back in the window after the gap (us) | 0.3 to 10.5 | 0.3 to 26.9 | 0.4 to 1.6 | pause_back, met |
| start-up enable after the return (V) | 0.014 | 0.016 | 0.010 | pause_en, met |
| rail's peak after four 3 us gaps to 0 V through 3 kohm (V) | 1.198 | 1.258 to 1.259 | 1.137 to 1.138 | gaps_peak, met |
| time back in the window after the gaps (us) | 6 to 9 | 34 to 51 | 1.4 to 13 | gaps_back, met |
| rail's peak after 200 us sags to 1.2 and 0.8 V through 3 kohm (V) | 1.202 to 1.205 | 1.261 to 1.262 | 1.166 to 1.167 | sag_peak, met |
| time back in the window after the sags (us) | 5 to 29 | 23 to 1055 | 5 to 15 | sag_back, met |
| rail 3 ms after the gaps and after the sags (V) | 1.198 | 1.258 to 1.259 | 1.133 to 1.134 | gaps_final, sag_final, met |
| limiter current at 2.2 V (nA) | 0.21 | 0.014 | 2.93 | limiter_leak, met |
| highest vin as 10 uA charges 1 nF from the corner's supply (V) | 2.90 | 3.29 | 2.66 | clamp, met |
| vref from the reference bench (V) | 0.7992 | 0.8397 | 0.7556 | vref_range, met |
| quiescent current, no load, 2.0 V (nA) | 250 | | | iq, met |
| quiescent current at 70 C (nA) | | | 361 | iq_hot (stretch), met |
| output drift, 0 to 70 C (ppm/C) | 106 | | | tc (stretch), met |
| output sigma, 30 mismatch samples, 8 uA (mV) | 29.0 | | | sigma, met |
| reference current from the rail (nA) | 110.5 | 86.3 | | ref_current, min_load, met |
| Verilog-A model against the transistors on vout over the input sweep (mV) | 0.33 | 0.40 | 0.26 | model, met |
| model's PSRR against the psrr bench at 100 Hz, 100 kHz and the least value (dB) | 1.97 | 2.14 | 1.97 | model_psrr, met |
| model's least PSRR at 8 uA (dB) | 22.2 | 21.5 | 23.0 | model_psrr_wide, met |

The leaves' own configuration, `signoff/core.toml`, checks the six drawn leaves (DRC, LVS, extraction) and holds each to a row of its own on its extraction: vref 0.7992, 0.8397 and 0.7556 V at tt, slow and fast, the amplifier's offset as a follower, the start-up's current after release, the divider's ratio error from power-up (0.018, 0.275 and 0.006%), the limiter's current at 2.2 V (0.21, 0.014 and 2.93 nA) and the pass leaf's gate resistance to vin at 300 kHz (6.30, 7.09 and 5.21 Mohm). The top cell's configuration, `signoff/top.toml`, checks the top cell (DRC, LVS against the whole schematic) and its start-up from zero at 8 uA. The IP takes 158,230 um2, of which the pass leaf with Cout is 96,005 um2.

A Verilog-A model (`model/regulator.va`, compiled by OpenVAF) is fitted at each corner from runs of the blocks alone by the model bench (`scripts/model.py`) and held to the transistors, as described in `doc/model.rst`. It carries the records too long for CI, which `make records` writes to `doc/records.rst` with a 300-sample mismatch run on the schematic. `make plots` draws the datasheet's curves. `xschem/regulator.sym` is the IP's symbol.

## Ports

| port | direction | function |
|---|---|---|
| vin | supply in | rectified input, 1.5 to 3.0 V |
| vout | supply out | regulated rail, 1.20 V, 0 to 8 uA |
| gnd | ground | |

## Commands

    make typical    # the regulator's benches at typical, printing each figure
    make test       # the layout, pytest, then signoff run on signoff/core.toml, signoff/top.toml and signoff/regulator.toml

Longer runs, not in CI: `make records` (doc/records.rst), `make plots` (the datasheet's curves) and `make layout-png` (the leaf and floorplan pictures in doc/layout.rst).

The IP has no logic, so the sign-off's logic rows (bench, reset test, flow, logic fault) do not apply.

## Tools

ngspice (45 was used), Magic (8.3), netgen, KLayout, OpenVAF for the Verilog-A model, xschem for the symbol (not run by CI), the IHP SG13G2 PDK under PDK_ROOT, Python 3 with numpy, matplotlib and pytest, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
