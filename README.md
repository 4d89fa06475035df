# bogtag regulator

A nanopower series regulator for the power-management front end of a passive UHF RFID tag on IHP SG13G2. It takes the rectified antenna voltage (vin, 1.5 to 3.0 V) and holds a 1.20 V rail (vout) for the tag's clock, logic and memory from 0 to 70 C, untrimmed. A Vth0 subthreshold reference fed from the rail sets vref near 0.80 V, a nanoamp sg13_hv error amplifier drives a sg13_hv PMOS pass device, and a PMOS divider of ratio 2/3 closes the loop. The loop is compensated through the amplifier's output cascode with a damped gate, so the pass gate stays referred to vin, and a small replica of the pass device raises the amplifier's bias with the load. A shunt limiter holds vin below 3.3 V.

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

The table holds the whole regulator with the core extracted (ref, startup and ea from their layout, the other blocks schematic) at the tt, slow and fast corners (slow: ss, 0 C, 1.5 V; fast: ff, 70 C, 3.0 V, each with its resistor and capacitor corner), from one `signoff run signoff/regulator.toml` in CI, taken from that run's `spec/values.csv` as the worst value at each corner. Rows that are still open stand in `signoff/pending`, which `signoff run` prints.

| figure | tt | slow | fast | row |
|---|---|---|---|---|
| lowest output, 1.5 to 3.0 V, 0 and 8 uA, 0 and 70 C (V) | 1.192 | 1.258 | 1.122 | vout_low, met |
| highest output, same conditions (V) | 1.202 | 1.267 | 1.134 | vout_high, met |
| lowest output through the life bench (V) | 1.132 | 1.194 | 1.064 | function_tt_low, function_low, met |
| highest output through the life bench (V) | 1.245 | 1.300 | 1.190 | function_tt_high, function_high, met |
| PSRR from 10 to 100 Hz, 8 uA (dB) | 69.9 | 66.3 | 68.4 | psrr_band, met |
| least PSRR up to 10 MHz, 8 uA (dB) | 16.5 | 16.4 | 17.2 | psrr_wide, met |
| PSRR change from a 10 ohm to a 10 kohm source, pin at the supply, 8 uA (dB) | 0.0006 | | 0.003 | psrr_source, met |
| least phase margin, 0 and 8 uA (deg) | 59.1 | 61.7 | 64.7 | pm, met |
| settling after a 10 us ramp to 2.0 V, 0 and 8 uA (ms) | 0.23 | 0.28 | 0.23 | settle, met |
| output at the end of the start-up, 2.0 V (V) | 1.198 | 1.258 to 1.259 | 1.133 to 1.134 | startup_final, met |
| output at the end of the start-up, corner's own supply, 0 and 8 uA (V) | 1.198 | 1.258 to 1.259 | 1.133 to 1.134 | startup_corner, met |
| output after start-up, 12 mismatch samples, slow, 1.5 V, 8 uA (V) | | 1.225 to 1.295 | | startup_mismatch, met |
| rail's peak over the ramp set (V) | 1.336 | 1.459 | 1.147 | startup_peak, open at slow |
| rail after a 30 us gap to 1.1 V (V) | 1.197 to 1.198 | 1.258 to 1.259 | 1.133 to 1.134 | pause_final, met |
| rail's peak after the gap, back to 3.0 V (V) | 1.85 | 1.78 | 1.92 | pause_peak, open |
| limiter current at 2.2 V (nA) | 0.21 | 0.014 | 2.93 | limiter_leak, met |
| input against a 10 uA source (V) | 2.83 | 3.20 | 2.64 | clamp, met |
| divider ratio error from power-up (%) | 0.006 | 0.230 | 0.002 | divider_ratio, met |
| vref from the reference bench (V) | 0.7992 | 0.8397 | 0.7556 | vref_range, met |
| quiescent current, no load, 2.0 V (nA) | 219 | | | iq, met |
| quiescent current at 70 C (nA) | | | 318 | iq_hot (stretch), met |
| output drift, 0 to 70 C (ppm/C) | 107 | | | tc (stretch), met |
| output sigma, 30 mismatch samples, 8 uA (mV) | 22.5 | | | sigma, met |
| reference current from the rail (nA) | 110.5 | 86.3 | | ref_current, min_load, met |

The core's own configuration, `signoff/core.toml`, checks the three drawn leaves (DRC, LVS, extraction) and holds each to a row of its own on its extracted netlist: vref 0.7992, 0.8397 and 0.7556 V at tt, slow and fast, the amplifier's offset as a follower within 1.6 mV, and the start-up's current after release under 0.2 nA. The leaves take 15,725 um2.

Cout is 40.3 pF of cap_cmim, 26,900 um2.

## Ports

| port | direction | function |
|---|---|---|
| vin | supply in | rectified input, 1.5 to 3.0 V |
| vout | supply out | regulated rail, 1.20 V, 0 to 8 uA |
| gnd | ground | |

## Commands

    make typical    # the regulator's benches at typical, printing each figure
    make test       # the core's layout, pytest, then signoff run on signoff/core.toml and signoff/regulator.toml

The IP has no logic, so the sign-off's logic rows (bench, reset test, flow, logic fault) do not apply.

## Tools

ngspice (45 was used), Magic (8.3), netgen and KLayout, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
