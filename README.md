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

ref, startup and ea form the core, drawn in Magic from the kit's device generators (`layout/`, see `doc/layout.rst`); every simulation uses their extracted netlists. The divider, the pass device with Cout and Cc, and the limiter stay schematic, with estimated wire loads.

## Results

The table holds the whole regulator with the core extracted (ref, startup and ea from their layout, the other blocks schematic) at the tt, slow and fast corners (slow: ss, 0 C, 1.5 V; fast: ff, 70 C, 3.0 V, each with its resistor and capacitor corner), from `signoff run signoff/regulator.toml`, the run that CI makes, taken from its `spec/values.csv` as the range at each corner. `doc/datasheet.rst` gives each row's limit and worst figure. Items still open stand in `signoff/pending`, which `signoff run` prints.

| figure | tt | slow | fast | row |
|---|---|---|---|---|
| output, 1.5 to 3.0 V, 0 and 8 uA, 0 and 70 C (V) | 1.192 to 1.202 | 1.258 to 1.267 | 1.122 to 1.134 | vout_low, vout_high, met |
| output through the life bench (V) | 1.133 to 1.235 | 1.194 to 1.293 | 1.064 to 1.178 | function_tt_low, function_tt_high, function_low, function_high, met |
| PSRR from 10 to 100 Hz, 8 uA (dB) | 69.7 | 66.2 | 68.8 | psrr_band, met |
| least PSRR up to 10 MHz, 8 uA (dB) | 17.0 | 16.7 | 17.8 | psrr_wide, met |
| PSRR change from a 10 ohm to a 10 kohm source (dB) | 0.0005 | 0.001 | 0.003 | psrr_source, met |
| least phase margin, 0 and 8 uA (deg) | 59.8 | 61.8 | 61.1 | pm, met |
| settling after a 10 us ramp to 2.0 V, 0 and 8 uA (ms) | 0.26 to 0.28 | 0.29 to 0.33 | 0.24 to 0.26 | settle, met |
| output at the end of the start-up, 2.0 V and the corner's own supply, 0 and 8 uA (V) | 1.198 | 1.258 to 1.259 | 1.133 to 1.134 | startup_final, startup_corner, met |
| output after start-up, 12 mismatch samples, slow, 1.5 V, 8 uA (V) | | 1.224 to 1.297 | | startup_mismatch, met |
| rail's peak over the ramp set (V) | 1.198 to 1.201 | 1.258 to 1.310 | 1.133 to 1.136 | startup_peak, met |
| rail after a 30 us gap to 1.1 V (V) | 1.197 to 1.198 | 1.258 to 1.259 | 1.133 to 1.134 | pause_final, met |
| rail's peak after the gap, back to 1.5 or 3.0 V (V) | 1.198 to 1.201 | 1.258 to 1.261 | 1.134 to 1.157 | pause_peak, met |
| time back in the window after the gap (us) | 0.2 to 0.6 | 0.2 to 16.6 | 0.3 to 0.9 | pause_back, met |
| start-up enable after the return (V) | 0.013 | 0.018 | 0.011 | pause_en, met |
| rail's peak after four 3 us gaps to 0 V through 3 kohm (V) | 1.198 | 1.258 | 1.134 | gaps_peak, met |
| time back in the window after the gaps (us) | 8 to 22 | 67 to 249 | 0.5 to 11 | gaps_back, met |
| rail's peak after 200 us sags to 1.2 and 0.8 V through 3 kohm (V) | 1.199 to 1.202 | 1.258 to 1.260 | 1.172 to 1.186 | sag_peak, met |
| time back in the window after the sags (us) | 2 to 23 | 46 to 507 | 0 to 12 | sag_back, met |
| rail 3 ms after the gaps and after the sags (V) | 1.198 | 1.258 | 1.133 to 1.134 | gaps_final, sag_final, met |
| limiter current at 2.2 V (nA) | 0.21 | 0.014 | 2.93 | limiter_leak, met |
| input against a 10 uA source (V) | 2.83 | 3.20 | 2.64 | clamp, met |
| divider ratio error from power-up (%) | 0.006 | 0.230 | 0.002 | divider_ratio, met |
| vref from the reference bench (V) | 0.7992 | 0.8397 | 0.7556 | vref_range, met |
| quiescent current, no load, 2.0 V (nA) | 250 | | | iq, met |
| quiescent current at 70 C (nA) | | | 361 | iq_hot (stretch), met |
| output drift, 0 to 70 C (ppm/C) | 107 | | | tc (stretch), met |
| output sigma, 30 mismatch samples, 8 uA (mV) | 22.7 | | | sigma, met |
| reference current from the rail (nA) | 110.5 | 86.3 | | ref_current, min_load, met |
| Verilog-A model against the transistors on vout over the input sweep (mV) | 0.35 | 0.46 | 0.26 | model, met |
| model's PSRR against the psrr bench at 100 Hz, 100 kHz and the least value (dB) | 1.98 | 1.95 | 1.89 | model_psrr, met |
| model's least PSRR at 8 uA (dB) | 15.0 | 14.7 | 15.9 | model_psrr_wide, met |

The core's own configuration, `signoff/core.toml`, checks the three drawn leaves (DRC, LVS, extraction) and holds each to a row of its own on its extracted netlist: vref 0.7992, 0.8397 and 0.7556 V at tt, slow and fast, the amplifier's offset as a follower within 1.6 mV, and the start-up's current after release under 0.1 nA. The leaves take 17,585 um2.

Cout is 50.4 pF of cap_cmim, 33,620 um2.

A Verilog-A model (`model/regulator.va`, compiled by OpenVAF) is fitted at each corner from runs of the blocks alone by the model bench (`scripts/model.py`) and held to the transistors, as described in `doc/model.rst`. It carries the records too long for CI, which `make records` writes to `doc/records.rst` with a 300-sample mismatch run on the schematic. `make plots` draws the datasheet's curves.

## Ports

| port | direction | function |
|---|---|---|
| vin | supply in | rectified input, 1.5 to 3.0 V |
| vout | supply out | regulated rail, 1.20 V, 0 to 8 uA |
| gnd | ground | |

## Commands

    make typical    # the regulator's benches at typical, printing each figure
    make test       # the core's layout, pytest, then signoff run on signoff/core.toml and signoff/regulator.toml

Longer runs, not in CI: `make records` (doc/records.rst), `make plots` (the datasheet's curves) and `make layout-png` (the leaf pictures in doc/layout.rst).

The IP has no logic, so the sign-off's logic rows (bench, reset test, flow, logic fault) do not apply.

## Tools

ngspice (45 was used), Magic (8.3), netgen, KLayout, OpenVAF for the Verilog-A model, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with numpy, matplotlib and pytest, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
