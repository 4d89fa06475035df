.subckt pass vin gate vout casc gnd

* pass device, 8 uA at about 0.72 V source-gate at the slow corner, so the gate stays above 0.7 V at 1.5 V in
xmp vout gate vin vin sg13_hv_pmos w=80u l=1u ng=8

* output capacitor, ten 82u x 82u units, 100.8 pF and 67,240 um2
* Each unit is drawn as two 82u x 41u halves, because the kit allows at most 5,625 um2 of MIM in one device (MIM.g).
* At a given phase margin the load step's droop fell with Cout and with no other change tried, hence ten units.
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
xco6_1 vout gnd cap_cmim w=82u l=41u
xco6_2 vout gnd cap_cmim w=82u l=41u
xco7_1 vout gnd cap_cmim w=82u l=41u
xco7_2 vout gnd cap_cmim w=82u l=41u
xco8_1 vout gnd cap_cmim w=82u l=41u
xco8_2 vout gnd cap_cmim w=82u l=41u
xco9_1 vout gnd cap_cmim w=82u l=41u
xco9_2 vout gnd cap_cmim w=82u l=41u
xco10_1 vout gnd cap_cmim w=82u l=41u
xco10_2 vout gnd cap_cmim w=82u l=41u

* compensation capacitor into the ea's cascode source, 3.2 pF
* kept small, to hold the inner loop's crossing at 8 uA under the amplifier's own poles
xcc vout casc cap_cmim w=46.2u l=46.2u

* gate damping to vin, 10 Mohm and 2 pF
* it sets the margin at no load, and keeps the gate referred to vin
* drawn as 25 straight segments in series in an n-well on vin, so that their capacitance to the body ties
* the gate to vin rather than to ground on the input's dips and ramps
xrd_1 gate gd_1 vin rhigh w=0.5u l=135.2u
xrd_2 gd_1 gd_2 vin rhigh w=0.5u l=135.2u
xrd_3 gd_2 gd_3 vin rhigh w=0.5u l=135.2u
xrd_4 gd_3 gd_4 vin rhigh w=0.5u l=135.2u
xrd_5 gd_4 gd_5 vin rhigh w=0.5u l=135.2u
xrd_6 gd_5 gd_6 vin rhigh w=0.5u l=135.2u
xrd_7 gd_6 gd_7 vin rhigh w=0.5u l=135.2u
xrd_8 gd_7 gd_8 vin rhigh w=0.5u l=135.2u
xrd_9 gd_8 gd_9 vin rhigh w=0.5u l=135.2u
xrd_10 gd_9 gd_10 vin rhigh w=0.5u l=135.2u
xrd_11 gd_10 gd_11 vin rhigh w=0.5u l=135.2u
xrd_12 gd_11 gd_12 vin rhigh w=0.5u l=135.2u
xrd_13 gd_12 gd_13 vin rhigh w=0.5u l=135.2u
xrd_14 gd_13 gd_14 vin rhigh w=0.5u l=135.2u
xrd_15 gd_14 gd_15 vin rhigh w=0.5u l=135.2u
xrd_16 gd_15 gd_16 vin rhigh w=0.5u l=135.2u
xrd_17 gd_16 gd_17 vin rhigh w=0.5u l=135.2u
xrd_18 gd_17 gd_18 vin rhigh w=0.5u l=135.2u
xrd_19 gd_18 gd_19 vin rhigh w=0.5u l=135.2u
xrd_20 gd_19 gd_20 vin rhigh w=0.5u l=135.2u
xrd_21 gd_20 gd_21 vin rhigh w=0.5u l=135.2u
xrd_22 gd_21 gd_22 vin rhigh w=0.5u l=135.2u
xrd_23 gd_22 gd_23 vin rhigh w=0.5u l=135.2u
xrd_24 gd_23 gd_24 vin rhigh w=0.5u l=135.2u
xrd_25 gd_24 gd vin rhigh w=0.5u l=135.2u
xcd gd vin cap_cmim w=36.5u l=36.5u

* gate to vin, 0.34 pF
* The gate's wiring and junctions to ground would otherwise leave it following vin by only 70% above 1 MHz.
* At 0.15 pF the loop gain at 8 uA stayed near 0 dB from 0.45 to 1.2 MHz, and the drawn core lifted it over.
xcg gate vin cap_cmim w=15u l=15u

.ends
