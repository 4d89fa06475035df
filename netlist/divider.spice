.subckt divider top fb gnd

* diode stack
* 0.4 V each, deep subthreshold, 10u/1u gives 1.8 nA at tt, 0.1 nA at ss 0 C and 40 nA at ff 70 C
xm3 fb fb top top sg13_hv_pmos w=10u l=1u ng=2
* same as xm3, bulk on its own source so every element sees the same bias
xm2 n1 n1 fb fb sg13_hv_pmos w=10u l=1u ng=2
* same as xm3, fb is two elements above gnd
xm1 gnd gnd n1 n1 sg13_hv_pmos w=10u l=1u ng=2

* n-well to substrate junctions
* the kit has no model of a plain n-well junction, so each 8u x 5u well is an estimated 20 fF
cw3 top gnd 20f
* well of xm2, tied to fb
cw2 fb gnd 20f
* well of xm1, tied to n1
cw1 n1 gnd 20f

* capacitive divider
* 2.65 pF units, three of them just under 8 pF, as large as allowed so the fixed strays at fb matter least
xc3 fb top cap_cmim w=42u l=42u
* bottom plate (about 18 fF to substrate) on n1, where a stray counts a quarter as much as on fb
xc2 fb n1 cap_cmim w=42u l=42u
* bottom plate on gnd
xc1 n1 gnd cap_cmim w=42u l=42u

* stray compensation
* 187 fF from top supplies the charge of the amplifier gate (64 fF equivalent), cw2 and cwf at fb
xcf fb top cap_cmim w=11.15u l=11.15u
* 20 fF from top supplies the charge of cw1 and cwn (wiring and the bottom plate of xc2) at n1
xcn n1 top cap_cmim w=3.6u l=3.6u

* estimated wire load
cwf fb gnd 10f
* estimated wire load
cwn n1 gnd 20f

.ends
