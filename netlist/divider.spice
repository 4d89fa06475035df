.subckt divider top fb gnd

* diode stack
* 0.4 V each, deep subthreshold, 10u/1u gives 1.8 nA at tt, 0.1 nA at ss 0 C and 40 nA at ff 70 C
* each element is two 5u/1u units in parallel, for the common centroid row
xm3_0 fb fb top top sg13_hv_pmos w=5u l=1u ng=1
xm3_1 fb fb top top sg13_hv_pmos w=5u l=1u ng=1
* same as xm3, bulk on its own source so every element sees the same bias
xm2_0 n1 n1 fb fb sg13_hv_pmos w=5u l=1u ng=1
xm2_1 n1 n1 fb fb sg13_hv_pmos w=5u l=1u ng=1
* same as xm3, fb is two elements above gnd
xm1_0 gnd gnd n1 n1 sg13_hv_pmos w=5u l=1u ng=1
xm1_1 gnd gnd n1 n1 sg13_hv_pmos w=5u l=1u ng=1

* n-well junctions, estimated
* Each unit's well is 5.16 x 8.48 um, two on each net. LVS takes no plain capacitor and the kit's
* extraction has no n-well junction, so scripts/wells.py adds these lines to the extracted netlist.
*well: cw3 top gnd 36f
*well: cw2 fb gnd 36f
*well: cw1 n1 gnd 36f

* capacitive divider
* 2.65 pF elements, three of them just under 8 pF, as large as allowed so the fixed strays at fb matter least
* each element is two 29.7u units in parallel, for the common centroid array
xc3_0 fb top cap_cmim w=29.7u l=29.7u
xc3_1 fb top cap_cmim w=29.7u l=29.7u
* bottom plate (about 18 fF to substrate) on n1, where a stray counts a quarter as much as on fb
xc2_0 fb n1 cap_cmim w=29.7u l=29.7u
xc2_1 fb n1 cap_cmim w=29.7u l=29.7u
* bottom plate on gnd
xc1_0 n1 gnd cap_cmim w=29.7u l=29.7u
xc1_1 n1 gnd cap_cmim w=29.7u l=29.7u

* stray compensation
* 250 fF from top supplies the charge of the amplifier gate (64 fF equivalent), the well and the wiring at fb,
* tuned on the extracted leaf
xcf fb top cap_cmim w=12.9u l=12.9u
* 20 fF from top supplies the charge of the well, the wiring and the bottom plate of xc2 at n1
xcn n1 top cap_cmim w=3.6u l=3.6u

.ends
