.subckt ea vin vref fb out casc ibias gnd

* bias diode, unit 1u/10u carries 10 nA at tt
xmb ibias ibias gnd gnd sg13_hv_nmos w=2u l=10u

* tail, half the bias current
xmt tail ibias gnd gnd sg13_hv_nmos w=1u l=10u

* input pair, fb on the mirror-diode side so out rises with fb
* 10u/5u keeps the pair in weak inversion and its offset near 1 mV
xm1 d1 fb tail gnd sg13_hv_nmos w=10u l=5u
xm2 casc vref tail gnd sg13_hv_nmos w=10u l=5u

* cascodes, the output side five times wider for its five times larger current
xm1c dm ncas d1 gnd sg13_hv_nmos w=2u l=2u
xm2c out ncas casc gnd sg13_hv_nmos w=10u l=2u

* mirror load from vin, long for matching and output resistance
xmp1 dm dm vin vin sg13_hv_pmos w=2u l=10u
xmp2 out dm vin vin sg13_hv_pmos w=2u l=10u

* current buffer for the compensation capacitor, four extra half-tail shares through the output cascode
xmn casc ibias gnd gnd sg13_hv_nmos w=2u l=10u
xmnp np ibias gnd gnd sg13_hv_nmos w=2u l=10u
xmpd np np vin vin sg13_hv_pmos w=2u l=10u
xmps out np vin vin sg13_hv_pmos w=2u l=10u

* cascode bias, two wide diodes put ncas near 1 V and casc near 0.5 V
xmcb ncas np vin vin sg13_hv_pmos w=0.5u l=10u
xmd2 ncas ncas nd gnd sg13_hv_nmos w=4u l=1u
xmd1 nd nd gnd gnd sg13_hv_nmos w=4u l=1u

* estimated wire loads
cw1 out gnd 10f
cw2 casc gnd 5f
cw3 dm gnd 5f
cw4 tail gnd 5f

.ends
