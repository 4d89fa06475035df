.subckt startup vin vout vref gate isense kick gnd

* enable, lifted with vin by a capacitor and held by an off pmos, so it follows any ramp
* 1 pF, because with 0.5 pF en rose too little on a ramp to 1.5 V to start the rail at fast
xcen en vin cap_cmim w=25.8u l=25.8u
xmlk en vin vin vin sg13_hv_pmos w=0.3u l=1u
* a DC lift from vin while the rail is low, through xmus while ks is high (before the reference runs)
* and through xmu2 while the pass gate is pulled down, so en rises and stays up on an input ramp of any
* length until the release; both are off once the reference runs and the amplifier holds the gate
xmu1 eu vout vin vin sg13_hv_pmos w=0.15u l=25u
xmu2 en gate eu vin sg13_hv_pmos w=0.15u l=25u
xmus eu ks en gnd sg13_hv_nmos w=1u l=1u

* bias from vin while en is high
xmb1 nb1 gnd vin vin sg13_hv_pmos w=0.15u l=10u
xmb2 nb2 gnd nb1 vin sg13_hv_pmos w=0.15u l=10u
xmb3 nb3 gnd nb2 vin sg13_hv_pmos w=0.15u l=10u
xmb4 nb4 gnd nb3 vin sg13_hv_pmos w=0.15u l=10u
xmb5 nb5 gnd nb4 vin sg13_hv_pmos w=0.15u l=10u
xmsw nbs en nb5 gnd sg13_hv_nmos w=1u l=1u
xmbd nbs nbs gnd gnd sg13_hv_nmos w=4u l=2u

* release
* en falls only when the reference sources isense and vout is above two gate-source drops,
* because a release near 0.5 V let the reference fall back to its zero state
xmis isense isense gnd gnd sg13_hv_nmos w=1u l=10u
xmv en vout ed gnd sg13_hv_nmos w=80u l=1u ng=8
xmvd ed ed ev gnd sg13_hv_nmos w=80u l=1u ng=8
* 400 times isense, so en is emptied within microseconds of the condition at any input
xms2 ev isense gnd gnd sg13_hv_nmos w=40u l=1u ng=8

* hold
* While the reference runs and the chain is off, en is held at ground, so an input edge coupled through
* xcen cannot re-arm the start-up. xmh2 has its gate on vref rather than isense, because at slow and
* 0.8 uA isense sagged with the rail in a gap, and 800 times isense let en rise to 0.50 V on the return.
xmrp run nbs vout vout sg13_hv_pmos w=1u l=10u
xmrn run nbs gnd gnd sg13_hv_nmos w=1u l=2u
xmh1 en run eh gnd sg13_hv_nmos w=10u l=1u ng=2
xmh2 eh vref gnd gnd sg13_hv_nmos w=10u l=1u ng=2

* gate pull-down
* 1u wide, so the amplifier, biased by the pass replica before the reference runs, cannot hold the gate up
* against it; after release the chain carries no current
xms1 gate nbs gnd gnd sg13_hv_nmos w=1u l=2u

* kick
* Its switch ks is lifted with vin like en and pulled down by vref, so the kick stops once vref nears
* its level rather than at the release, and a kicked reference cannot hold vref above it. The limit
* has its gate on the rail, so the kick follows vout and not the input.
xcks ks vin cap_cmim w=6u l=6u
xmlks ks vin vin vin sg13_hv_pmos w=0.3u l=1u
xmik ks vref gnd gnd sg13_hv_nmos w=1u l=10u
xmk kick ks kx gnd sg13_hv_nmos w=1u l=1u
xmkl kx vout gnd gnd sg13_hv_nmos w=1u l=10u

.ends
