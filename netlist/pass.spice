.subckt pass vin gate vout casc gnd

* pass device, 8 uA at about 0.72 V source-gate at the slow corner, so the gate stays above 0.7 V at 1.5 V in
xmp vout gate vin vin sg13_hv_pmos w=80u l=1u ng=8

* output capacitor, five 82u x 82u units, 50.4 pF and 33,620 um2
* The fifth unit holds the loop gain at 8 uA under 0 dB near 1 MHz with the drawn amplifier, whose
* tracker and brake lifted it over with four (phase margin 38.8 degrees at slow).
xco1 vout gnd cap_cmim w=82u l=82u
xco2 vout gnd cap_cmim w=82u l=82u
xco3 vout gnd cap_cmim w=82u l=82u
xco4 vout gnd cap_cmim w=82u l=82u
xco5 vout gnd cap_cmim w=82u l=82u

* compensation capacitor into the ea's cascode source, 5.2 pF
xcc vout casc cap_cmim w=58.9u l=58.9u

* gate damping to vin, 2.5 Mohm and 2 pF
* it damps the pair of poles that the cascode buffer and the load form at 8 uA, and keeps the gate referred to vin
xrd gate gd gnd rhigh w=0.5u l=845u
xcd gd vin cap_cmim w=36.5u l=36.5u

* gate to vin, 0.34 pF
* The gate's wiring and junctions to ground would otherwise leave it following vin by only 70% above 1 MHz.
* At 0.15 pF the loop gain at 8 uA stayed near 0 dB from 0.45 to 1.2 MHz, and the drawn core lifted it over.
xcg gate vin cap_cmim w=15u l=15u

* estimated wire loads
cw1 gate gnd 20f
cw2 vout gnd 50f

.ends
