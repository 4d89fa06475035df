.subckt limiter vin gnd

* four narrow long diodes put the onset near 2.4 v
* each n-well is tied to its own source to avoid body effect
xp1 vin n1 n1 vin sg13_hv_pmos w=0.5u l=10u
xp2 n1 n2 n2 n1 sg13_hv_pmos w=0.5u l=10u
xp3 n2 n3 n3 n2 sg13_hv_pmos w=0.5u l=10u
xp4 n3 g g n3 sg13_hv_pmos w=0.5u l=10u

* long pull-down keeps the sink off below the stack's onset
* a core device at zero gate drive is used because its leakage rises with heat and fast process
* about as much as the diodes' drop falls, which holds the onset in place
* g stays near 1.1 v at 1 ma of clamp current, within the core device rating
xpd g gnd gnd gnd sg13_lv_nmos w=1u l=4u

* short channel for low gate charge against overshoot, wide for 1 ma below 3.2 v
xs vin g gnd gnd sg13_hv_nmos w=40u l=0.5u ng=4

* estimated wire load
c1 n1 gnd 2f
c2 n2 gnd 2f
c3 n3 gnd 2f
cg g gnd 5f

.ends
