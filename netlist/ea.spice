.subckt ea vin vout vref fb out casc ibias gnd

* bias diode, unit 1u/10u carries 10 nA at tt
xmb ibias ibias gnd gnd sg13_hv_nmos w=2u l=10u

* tail, the bias current, plus a quarter for the cascode bias diode
xmt tail ibias gnd gnd sg13_hv_nmos w=2u l=10u
xmtc tail ibias gnd gnd sg13_hv_nmos w=0.5u l=10u

* input pair, fb on the mirror-diode side so out rises with fb
* 10u/5u keeps the pair in weak inversion and its offset near 1 mV
xm1 d1 fb tail gnd sg13_hv_nmos w=10u l=5u
xm2 casc vref tail gnd sg13_hv_nmos w=10u l=5u

* cascodes at the same low density on both sides, wide so that the bias diode can sit near 80 times their density
* 1u long, since at 2u the margin at 8 uA was about 4 degrees lower
xm1c dm ncas d1 gnd sg13_hv_nmos w=4u l=1u
xm2c out ncas casc gnd sg13_hv_nmos w=20u l=1u ng=2

* mirror load from vin, long for matching and output resistance
xmp1 dm dm vin vin sg13_hv_pmos w=2u l=10u
xmp2 out dm vin vin sg13_hv_pmos w=2u l=10u

* current buffer for the compensation capacitor, three branch shares through the output cascode
* The sink at casc is mirrored from the PMOS side, so when the PMOS copies run out of headroom in
* dropout the sink starves with them, and the pull-down cannot hold the gate at ground after an input gap.
* Every copy is built of 1u fingers, because the narrow-width shift of a 1u device against a 3u one
* unbalanced the buffer by a third.
xmnp np ibias gnd gnd sg13_hv_nmos w=3u l=10u
xmpd np np vin vin sg13_hv_pmos w=3u l=10u ng=3
xmps out np vin vin sg13_hv_pmos w=3u l=10u ng=3
xmpn nn np vin vin sg13_hv_pmos w=1u l=10u
xmnd nn nn gnd gnd sg13_hv_nmos w=1u l=10u
xmn casc nn gnd gnd sg13_hv_nmos w=3u l=10u ng=3

* cascode bias
* The diode hangs from the tail, so casc sits a few UT above the tail at every corner and tracks vref less
* the pair's gate-source voltage. The 1u/40u diode is four 10 um devices in series.
xmcb ncas np vin vin sg13_hv_pmos w=0.5u l=10u
xmcd1 ncas ncas nc1 gnd sg13_hv_nmos w=1u l=10u
xmcd2 nc1 ncas nc2 gnd sg13_hv_nmos w=1u l=10u
xmcd3 nc2 ncas nc3 gnd sg13_hv_nmos w=1u l=10u
xmcd4 nc3 ncas tail gnd sg13_hv_nmos w=1u l=10u

* adaptive bias
* A 1/120 replica of the pass device adds its current to the bias, so at 8 uA the buffer can lift the gate
* against the damping resistor within a microsecond. At no load it adds about 1 nA.
xmr ibias out vin vin sg13_hv_pmos w=0.67u l=1u

* dropout tracker
* xtm compares vout with a diode below vin and, once vout comes within a few UT of vin, feeds casc
* through the diode xtk, so in dropout the cascode's sinks and Cc draw from the rail instead of the gate
xtd y y vin vin sg13_hv_pmos w=0.3u l=0.5u
xts y ibias gnd gnd sg13_hv_nmos w=2u l=10u
* y follows fast input edges through this capacitor rather than through its sink
xcy y vin cap_cmim w=10u l=10u
xtm d3 y vout vout sg13_hv_pmos w=2u l=0.5u
* xto takes the first 5 nA, so the exponential tail of xtm at the slow corner's 0.24 V of headroom
* never reaches casc, where a nanoamp cost 40 dB of supply rejection
xto d3 ibias gnd gnd sg13_hv_nmos w=0.5u l=10u
* a diode, so that xto pulling d3 low cannot draw on casc; casc can rise only to a diode below d3
xtk d3 d3 casc gnd sg13_hv_nmos w=20u l=0.5u ng=4

* overshoot brake
* vout rising through xcf lifts q above its bias, and once xkm outruns the source at p the
* pull-up xkpu lifts the gate; at rest p sits at vin and xkpu is off
xkb pb ibias gnd gnd sg13_hv_nmos w=0.5u l=10u
xkd pb pb vin vin sg13_hv_pmos w=1u l=10u
xkq q pb vin vin sg13_hv_pmos w=0.5u l=10u
xkt p pb vin vin sg13_hv_pmos w=1u l=10u
xcf vout q cap_cmim w=25.8u l=25.8u
xkqd q q gnd gnd sg13_hv_nmos w=1u l=2u
xkm p q gnd gnd sg13_hv_nmos w=1u l=2u
xkpd p p vin vin sg13_hv_pmos w=1u l=0.5u
xkpu out p vin vin sg13_hv_pmos w=5u l=0.5u

.ends
