.subckt startup vin vout gate isense kick gnd

* enable, lifted with vin by a capacitor and held by an off pmos, so it follows any ramp
xcen en vin cap_cmim w=25.8u l=25.8u
xmlk en vin vin vin sg13_hv_pmos w=0.3u l=1u

* release, the reference's own current copy pulls en low
xmis isense isense gnd gnd sg13_hv_nmos w=1u l=10u
xms2 en isense gnd gnd sg13_hv_nmos w=4u l=10u

* bias from vin while en is high, long weak pmos of 0.15u/100u
xmb1 nb1 gnd vin vin sg13_hv_pmos w=0.15u l=10u
xmb2 nb2 gnd nb1 vin sg13_hv_pmos w=0.15u l=10u
xmb3 nb3 gnd nb2 vin sg13_hv_pmos w=0.15u l=10u
xmb4 nb4 gnd nb3 vin sg13_hv_pmos w=0.15u l=10u
xmb5 nb5 gnd nb4 vin sg13_hv_pmos w=0.15u l=10u
xmsw nbs en nb5 gnd sg13_hv_nmos w=1u l=1u
xmbd nbs nbs gnd gnd sg13_hv_nmos w=4u l=2u

* gate pull-down, a twentieth of the bias, below the ea's 25 nA of pull-up so the loop wins once biased
xms1 gate nbs gnd gnd sg13_hv_nmos w=0.2u l=2u

* kick, pulls the reference's mirror gates low until release
xmk kick en gnd gnd sg13_hv_nmos w=1u l=1u

* estimated wire loads
cw1 en gnd 5f
cw2 nbs gnd 5f

.ends
