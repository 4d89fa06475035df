.subckt limiter vin gnd

* diode stack, each n-well on its own source
xp1 vin n1 n1 vin sg13_hv_pmos w=0.5u l=10u
xp2 n1 n2 n2 n1 sg13_hv_pmos w=0.5u l=10u
xp3 n2 n3 n3 n2 sg13_hv_pmos w=0.5u l=10u
xp4 n3 g g n3 sg13_hv_pmos w=0.5u l=10u

* an lv device at zero gate drive, whose leakage tracks the diodes' drop over process and heat
* g stays near 1.1 V at 1 mA of clamp current, inside the lv rating
xpd g gnd gnd gnd sg13_lv_nmos w=1u l=4u

* sink
xs vin g gnd gnd sg13_hv_nmos w=40u l=0.5u ng=4

* n-well junctions, estimated
* Each well is 14.76 x 4.58 um. LVS takes no plain capacitor and the kit's extraction has no n-well
* junction, so scripts/wells.py adds these lines to the extracted netlist.
*well: cw2 n1 gnd 26f
*well: cw3 n2 gnd 26f
*well: cw4 n3 gnd 26f

.ends
