.subckt pass vin gate vout casc gnd

* pass device, 8 uA at about 0.72 V source-gate at the slow corner, so the gate stays above 0.7 V at 1.5 V in
xmp vout gate vin vin sg13_hv_pmos w=80u l=1u ng=8

* output capacitor, four 76u x 76u units, 34.7 pF and 23,100 um2
xco1 vout gnd cap_cmim w=76u l=76u
xco2 vout gnd cap_cmim w=76u l=76u
xco3 vout gnd cap_cmim w=76u l=76u
xco4 vout gnd cap_cmim w=76u l=76u

* compensation capacitor into the ea's cascode source, 3 pF
xcc vout casc cap_cmim w=44.7u l=44.7u

* gate damping to vin, 2 Mohm and 2 pF
* it damps the pair of poles that the cascode buffer and the load form at 8 uA, and keeps the gate referred to vin
xrd gate gd gnd rhigh w=0.5u l=676u
xcd gd vin cap_cmim w=36.5u l=36.5u

* estimated wire loads
cw1 gate gnd 20f
cw2 vout gnd 50f

.ends
