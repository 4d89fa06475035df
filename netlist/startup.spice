.subckt startup vin vout gate isense kick gnd

* enable, lifted with vin by a capacitor and held by an off pmos, so it follows any ramp
xcen en vin cap_cmim w=25.8u l=25.8u
xmlk en vin vin vin sg13_hv_pmos w=0.3u l=1u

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
xms2 ev isense gnd gnd sg13_hv_nmos w=4u l=2u

* gate pull-down
* 1u wide, so the amplifier, biased by the pass replica before the reference runs, cannot hold the gate up
* against it; after release the chain carries no current
xms1 gate nbs gnd gnd sg13_hv_nmos w=1u l=2u

* kick
* limited to about the reference's own current, so the amplifier regulates near vref while kicked
xmk kick en kx gnd sg13_hv_nmos w=1u l=1u
xmkl kx nbs gnd gnd sg13_hv_nmos w=2u l=2u

.ends
