# bogtag regulator

A nanopower series regulator for the power-management front end of a passive UHF RFID tag on IHP SG13G2. It takes the rectified antenna voltage (vin, 1.5 to 3.0 V) and holds a 1.20 V rail (vout) for the tag's clock, logic and memory from 0 to 70 C, untrimmed. A Vth0 subthreshold reference fed from the rail sets vref near 0.80 V, a nanoamp sg13_hv error amplifier drives a sg13_hv PMOS pass device, and a PMOS divider of ratio 2/3 closes the loop. The loop is compensated through the amplifier's output cascode with a damped gate, so the pass gate stays referred to vin. A shunt limiter holds vin below 3.3 V.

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

## Results

The table holds the whole regulator on the schematic at typical (tt, 2.0 V, 27 C), from one `signoff run signoff/regulator.toml` in CI. The same run's figures at the slow and fast corners are in its `spec/table.md`. Rows that are still open at some corner stand in `signoff/pending`, which `signoff run` prints.

| figure | value at tt | row |
|---|---|---|
| output over 1.5 to 3.0 V, 0 and 8 uA, 0 and 70 C | 1.190 to 1.196 V | vout_low, vout_high, met |
| output through the life bench (lowest, highest) | 1.117 V, 1.304 V | function_tt_low, function_tt_high, met |
| quiescent current, no load | 163 nA | iq, met |
| PSRR from 10 to 100 Hz, 8 uA | 50.6 dB | psrr_band, met |
| least PSRR up to 10 MHz, 8 uA | 7.3 dB | psrr_wide, open |
| phase margin at 0 and 8 uA | 71.6 and 38.3 degrees | pm, open |
| settling after a 10 us ramp to 2.0 V, 0 and 8 uA | 0.33 and 0.36 ms | settle, met |
| rail's peak over the ramp set | 1.330 V | startup_peak, met at tt, open at slow |
| output sigma, 30 mismatch samples | 44.5 mV | sigma, open |
| output drift, 0 to 70 C | 36 ppm/C | tc (stretch), met |
| limiter current at 2.2 V | 0.21 nA | limiter_leak, met |
| input against a 10 uA source | 2.83 V | clamp, met |
| divider ratio error from power-up | 0.006% | divider_ratio, met |

The reference alone (reference bench, schematic, tt) puts out 0.7996 V and draws 107 nA from the rail. Cout is 34.7 pF of cap_cmim, 23,100 um2.

## Ports

| port | direction | function |
|---|---|---|
| vin | supply in | rectified input, 1.5 to 3.0 V |
| vout | supply out | regulated rail, 1.20 V, 0 to 8 uA |
| gnd | ground | |

## Commands

    make typical    # the regulator's benches at typical, printing each figure
    make test       # pytest, then signoff run signoff/regulator.toml whole

The IP has no logic, so the sign-off's logic rows (bench, reset test, flow, logic fault) do not apply.

## Tools

ngspice (45 was used), the IHP SG13G2 PDK under PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
