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

* estimated wire load
c1 n1 gnd 2f
c2 n2 gnd 2f
c3 n3 gnd 2f
cg g gnd 5f

.ends
