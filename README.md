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

No figure of the whole regulator exists yet, because the reference block (`netlist/ref.spice`) is still an empty placeholder and every bench of the whole circuit needs it. The table holds what was run on the schematic, block by block (`signoff sim signoff/regulator.toml BENCH --corner tt`) and from the linear compensation deck (`make compensation`), which is a model of the loop and not the circuit.

| figure | value | source |
|---|---|---|
| divider ratio error from power-up | 0.006% (0.23% slow, 0.002% fast) | schematic, divider bench |
| limiter current at 2.2 V | 0.21 nA (0.014 nA slow, 2.9 nA fast) | schematic, limleak bench |
| limiter clamp at 10 uA, from the corner's supply | 2.74 V (2.79 V slow; 3.00 V fast, where the start at 3.0 V is the highest point) | schematic, clamp bench in signoff run |
| phase margin, 0 and 8 uA | 67 degrees or more over tt, slow and fast | linear compensation deck |
| PSRR minimum at 8 uA | 19.5 dB or more | linear compensation deck |
| Cout | 34.7 pF, 23,100 um2 | schematic |

What is still open is listed in `signoff/pending`, which `signoff run` prints.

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
