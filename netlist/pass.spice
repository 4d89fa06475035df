.subckt pass vin gate vout casc gnd

* pass device, 8 uA at about 0.72 V source-gate at the slow corner, so the gate stays above 0.7 V at 1.5 V in
xmp vout gate vin vin sg13_hv_pmos w=80u l=1u ng=8

* output capacitor, five 82u x 82u units, 50.4 pF and 33,620 um2
* Each unit is drawn as two 82u x 41u halves, because the kit allows at most 5,625 um2 of MIM in one device (MIM.g).
* The fifth unit holds the loop gain at 8 uA under 0 dB near 1 MHz with the drawn amplifier, whose
* tracker and brake lifted it over with four (phase margin 38.8 degrees at slow).
xco1_1 vout gnd cap_cmim w=82u l=41u
xco1_2 vout gnd cap_cmim w=82u l=41u
xco2_1 vout gnd cap_cmim w=82u l=41u
xco2_2 vout gnd cap_cmim w=82u l=41u
xco3_1 vout gnd cap_cmim w=82u l=41u
xco3_2 vout gnd cap_cmim w=82u l=41u
xco4_1 vout gnd cap_cmim w=82u l=41u
xco4_2 vout gnd cap_cmim w=82u l=41u
xco5_1 vout gnd cap_cmim w=82u l=41u
xco5_2 vout gnd cap_cmim w=82u l=41u

* compensation capacitor into the ea's cascode source, 5.2 pF
xcc vout casc cap_cmim w=58.9u l=58.9u

* gate damping to vin, 2.5 Mohm and 2 pF
* it damps the pair of poles that the cascode buffer and the load form at 8 uA, and keeps the gate referred to vin
* drawn as 25 straight segments in series
xrd_1 gate gd_1 gnd rhigh w=0.5u l=33.8u
xrd_2 gd_1 gd_2 gnd rhigh w=0.5u l=33.8u
xrd_3 gd_2 gd_3 gnd rhigh w=0.5u l=33.8u
xrd_4 gd_3 gd_4 gnd rhigh w=0.5u l=33.8u
xrd_5 gd_4 gd_5 gnd rhigh w=0.5u l=33.8u
xrd_6 gd_5 gd_6 gnd rhigh w=0.5u l=33.8u
xrd_7 gd_6 gd_7 gnd rhigh w=0.5u l=33.8u
xrd_8 gd_7 gd_8 gnd rhigh w=0.5u l=33.8u
xrd_9 gd_8 gd_9 gnd rhigh w=0.5u l=33.8u
xrd_10 gd_9 gd_10 gnd rhigh w=0.5u l=33.8u
xrd_11 gd_10 gd_11 gnd rhigh w=0.5u l=33.8u
xrd_12 gd_11 gd_12 gnd rhigh w=0.5u l=33.8u
xrd_13 gd_12 gd_13 gnd rhigh w=0.5u l=33.8u
xrd_14 gd_13 gd_14 gnd rhigh w=0.5u l=33.8u
xrd_15 gd_14 gd_15 gnd rhigh w=0.5u l=33.8u
xrd_16 gd_15 gd_16 gnd rhigh w=0.5u l=33.8u
xrd_17 gd_16 gd_17 gnd rhigh w=0.5u l=33.8u
xrd_18 gd_17 gd_18 gnd rhigh w=0.5u l=33.8u
xrd_19 gd_18 gd_19 gnd rhigh w=0.5u l=33.8u
xrd_20 gd_19 gd_20 gnd rhigh w=0.5u l=33.8u
xrd_21 gd_20 gd_21 gnd rhigh w=0.5u l=33.8u
xrd_22 gd_21 gd_22 gnd rhigh w=0.5u l=33.8u
xrd_23 gd_22 gd_23 gnd rhigh w=0.5u l=33.8u
xrd_24 gd_23 gd_24 gnd rhigh w=0.5u l=33.8u
xrd_25 gd_24 gd gnd rhigh w=0.5u l=33.8u
xcd gd vin cap_cmim w=36.5u l=36.5u

* gate to vin, 0.34 pF
* The gate's wiring and junctions to ground would otherwise leave it following vin by only 70% above 1 MHz.
* At 0.15 pF the loop gain at 8 uA stayed near 0 dB from 0.45 to 1.2 MHz, and the drawn core lifted it over.
xcg gate vin cap_cmim w=15u l=15u

.ends
